# Arrimap

Arrimap is an 8-bit, 100 MS/s segmented current-steering transmit DAC on SKY130 1.8 V devices. Four
thermometer MSBs drive 15 unary cells of 16 LSB and four binary LSBs drive cells of 8, 4, 2 and 1
LSB, into 50 Ω per side returned to VDDA. Its linearity near Nyquist is corrected by dynamic-mismatch
mapping (Tang et al., "A 14 bit 200 MS/s DAC with SFDR > 78 dBc, IM3 < -83 dBc and NSD < -163 dBm/Hz
across the whole Nyquist band enabled by dynamic-mismatch mapping", section III). An on-chip sensor
toggles each unary cell at 25 MHz against a reference cell, brings the difference to DC through a
passive quadrature mixer and two TIAs, and digitizes it with a single-slope converter, so that the
logic can reorder the switching sequence.

```
            IREF                         CLK        D[19:0]   SEL[19:0]
             |                            |            |          |
        +----v-----+   VBN VBC VBO   +----v------------v----+     |
        |   bias   |---------------->| 20 latches + drivers |     |
        +----+-----+                 +----------+-----------+     |
             | VBT VBF VCM VRST VBR             | G/GB            |
             |                       +----------v-----------------v--+
             |                       | array: 16 unary + 4 binary     |---> OUTP, OUTN (50 ohm to VDDA)
             |                       | cells, switches, cascodes,     |
             |                       | measurement cascodes           |---> MEASP, MEASN
             |                       +--------------------------------+        |
             |         LO0 LO90 LO180 LO270 (bench)                            |
             |                  |                                              |
             |          +-------v-------+    +---------+  VIP VIN  +-------+   |
             +--------->| mixer: loads, |--->| TIA I/Q |---------->| 4 cmp |   |
                        | Cc, switches  |<---+---------+  VQP VQN  +---+---+   |
                        +-------^-------+                ramp ---->|   |
                                |________________________________________|    CMP[3:0] -> logic
```

The state of the design: every analog block exists as a first-cut transistor schematic, and the
decoder and sensing logic run with it in ngspice. The array is not drawn yet, the real-number model,
the sorter and the calibration sequencer are not built, and so the mapping rows are open. The list of
open items is `signoff/pending`.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by `signoff sim
signoff/arrimap.toml BENCH --corner C` on 2026-12-19 with the cells of this revision. The same
benches run in CI through `signoff run`. tt is 1.80 V and 27 C, ss_cold 1.71 V and -20 C with
resistors and capacitors high, ff_hot 1.89 V and 85 C with both low.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Full-scale differential current (mA) | 1.8 to 2.2 | 2.013 | 2.006 | 2.020 | fullscale |
| Ramp settling at 8 ns, every step (LSB) | at most 0.5 | 0.016 | 0.015 | 0.017 | ramp |
| Ramp INL, endpoint (LSB) | at most 0.5 | 0.026 | 0.025 | 0.027 | ramp |
| Ramp DNL, endpoint (LSB) | printed | -0.016 | -0.016 | -0.014 | ramp |
| Skew estimate for +20 ps (ps) | 15 to 25 | 20.0 | 23.7 | 14.4 (missed) | sense |
| TIA quadrature difference for +20 ps (mV) | at least 3 | 5.44 | 6.43 | 3.92 | sense |
| Digitised quadrature difference (counts) | at least 4 | 4 | 4 | 0 (missed) | sense |
| Ramp rise over 256 counts (mV), own row | at least 384 | 439 | 372 (missed) | 515 | sense |
| Ramp rise over 256 counts (mV), own ramp | printed | 462 | 392 | 543 | kick |
| Comparator kick on the TIA outputs (mV), own row | at most 0.5 | 4.14 (missed) | 3.74 (missed) | 4.41 (missed) | kick |
| Sensor Q conversion gain (mV/uA), ideal 45.0 | printed | 26.64 | 31.27 | 21.57 | chain |
| Sensor rotation (deg) | printed | 5.3 | 4.4 | 6.5 | chain |
| TIA differential phase margin (deg), worst of mixer on and open | at least 60 | 80.2 | 81.3 | 79.1 | tia |
| TIA common-mode phase margin (deg) | at least 60 | 86.2 | 86.6 | 86.1 | tia |
| TIA virtual-ground impedance, differential (Ohm) | printed | 4094 | 3688 | 4610 | tia |
| TIA input tail margin (mV) | printed | 490 | 206 | 789 | tia |
| Power, full-scale 40 MHz tone, sensor idle (mW) | at most 12 | 4.54 | | | nyquist |
| SFDR, 256-sample full-scale tone at 40.2 MHz (dBc) | at least 55 | 58.0 | | | nyquist |
| SFDR, 256-sample tone at 5.08 MHz (dBc) | printed | 60.5 | | | tone |
| Model against transistor SFDR (dB) | at most 3 | model not built | | | tone |
| Median mapping gain over 200 seeds (dB) | at least 3 | model not built | | | mapping |
| RTL unit testbenches, reset test (failures, unknown bits) | 0 | 0, 0 | | | rtl, reset |

The sense rows above are from the first circuit. The sensor has since changed: a 10 pF capacitor
across each TIA's inputs, a 5.4 pF ramp, CLKT loaded like CLK, and a sense testbench that reads each
run as a chopped pair. The chain, kick and tia rows are from this revision (2026-12-20). The skew
estimate now divides by S = 0.3715 mV/ps, the ideal 0.6275 mV/ps scaled by the chain gain at tt
against its ideal 45.0 mV/uA. The sense testbench has no complete run on this revision: the tt run
failed at its last count measures, which has been fixed but not rerun. The missed figures stand on
the pending list with their causes.

The power figure holds both supplies, the output loads, IREF and the clock sources, but not the
logic, whose share comes from OpenSTA once the logic has its flow. The 256-sample tones sit at the
quantization floor of their own code records (58.9 dBc from the ideal codes). The TIA's input noise
is an estimate from .noise (2.4 nA rms at tt, against a 10 nA budget), because ngspice has no
periodic noise analysis. Two recorded runs: the ramp at reltol 1e-5 changes no figure by more than
4e-6 LSB (`doc/tolerance.txt`), and the array's unary cells have sigma(I)/I = 1.13% over 64 cells at
tt (`doc/array_sigma.txt`).

![Spectrum of the whole DAC at 40.2 MHz](doc/nyquist_spectrum.png)

The spectrum is from the nyquist bench at tt on the schematic (`make demo`).

## Using it

The main job, the whole DAC converting a full-scale 40 MHz tone at the typical corner, with its
spectrum as a PNG (`build/demo/nyquist_spectrum.png`):

    make demo

The test command, run by CI (`.ci/run`), runs the unit tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. It passes on a last line of SIGNOFF PASS
or SIGNOFF OPEN. Most of its time is the sense testbench, about an hour of wall time a corner with
two ngspice processes:

    make check

Other targets: `make` builds the logic image for the co-simulation, `make tolerance` reruns the ramp
bench at reltol 1e-5 and records the change in `doc/tolerance.txt`, `make sigma` runs the array's
mismatch at tt and records sigma(I)/I in `doc/array_sigma.txt`, and `make stim` regenerates the code
patterns in `benches/stim/` from `scripts/stimulus.py`.

## Tools

The project needs ngspice with the Icarus bridge of d_cosim (`ivlng.so`), Icarus Verilog, Python 3
with NumPy, pytest and Matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command installed on the machine. `signoff` runs the benches at the corners of the locked limits and
holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE. `arrimap.spice` wires them with the estimated wire loads |
| `rtl/` | Decoder, sensing sequence and the d_cosim wrapper, SystemVerilog |
| `benches/` | ngspice testbenches, one per figure group, with shared parts in `benches/common/` |
| `scripts/` | Measurement code (settling, linearity, SFDR), stimulus generator, plots |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement code and the RTL, planted faults in `tests/faults/` |
| `doc/` | Design review, design notes and recorded runs |
