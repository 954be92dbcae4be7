# Real-number model, compiled with Verilator into one binary
MODEL_SOURCES := model/arrimap_model_pkg.sv model/arrimap_model.sv
VERILATOR ?= verilator

build/model/arrimap_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary -O3 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM \
	  --top-module arrimap_model -Mdir build/model/obj -o arrimap_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -n 30 build/model/verilator.log; exit 1; }
	cp build/model/obj/arrimap_model $@
