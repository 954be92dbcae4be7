SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO := build/demo

.PHONY: all stim test check demo tolerance sigma clean

all: build/rtl/arrimap_cosim.vvp

include rtl/Makefile.inc

# Regenerate the committed code patterns of the ramp, tone and nyquist benches
stim:
	$(PYTHON) scripts/stimulus.py

test: all
	$(PYTHON) -m pytest -q tests

# Tests, then every configuration through the sign-off command. OPEN and PASS pass.
check: test
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF OPEN") ;; *) status=1 ;; esac; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Main job at the typical corner: the whole DAC converting a 40 MHz tone
demo: all
	signoff sim signoff/arrimap.toml nyquist --corner tt --out $(DEMO)
	$(PYTHON) scripts/plot_spectrum.py $(DEMO)/spec/nyquist/tt/nyquist.dat benches/stim/nyquist.par $(DEMO)/nyquist_spectrum.png
	@echo "spectrum: $(DEMO)/nyquist_spectrum.png"

# Ramp bench at reltol 1e-5 against the configured 1e-4, recorded in doc/tolerance.txt
tolerance: all
	signoff sim signoff/arrimap.toml ramp --corner tt --out build/tolerance_1e-4 | tee build/tolerance_1e-4.log
	signoff sim signoff/arrimap.toml ramp --corner tt -D reltol=1e-5 --out build/tolerance_1e-5 | tee build/tolerance_1e-5.log
	$(PYTHON) scripts/record_tolerance.py build/tolerance_1e-4.log build/tolerance_1e-5.log > doc/tolerance.txt
	cat doc/tolerance.txt

# Mismatch run of the array at tt, recorded in doc/array_sigma.txt
sigma:
	$(PYTHON) scripts/array_sigma.py | tee doc/array_sigma.txt

clean:
	rm -rf build
