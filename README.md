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

The state of the design: every analog block is a transistor schematic, and the unit-cell array with
its switches is drawn in Magic from the kit's device generators and signed off on its own (DRC, LVS,
extraction and its full-scale row). Every bench simulates the extracted array. The logic (decoder,
sensing sequence, calibration sequencer and sorter) runs with the transistors in ngspice, and a
self-checking bench runs whole calibrations of it in Verilator against the real-number model. The
model (`model/`, SystemVerilog) sums each cell's edge train as a Fourier series, takes its delays from
a cell-delay run and its sigmas from the extracted array's mismatch runs at the same corner, and shows
the mapping's gain over 200 dice. The logic's OpenROAD flow and its power are scripted but not yet in
CI. The list of open items is `signoff/pending`, and the datasheet is `doc/datasheet.md`.

![Layout of the drawn array](doc/arrimap_array_layout.png)

The array is 236 x 322 um: 16 unary cells in a 4 x 4 grid in point-symmetric pairs, the binary cells
in the middle row, a ring of 260 dummy units, and H-tree buses to OUTP, OUTN, MEASP and MEASN
(`make layout-png`, from `build/layout/arrimap_array.gds`).

## Results

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Full-scale differential current (mA), extracted array | 1.8 to 2.2 | 2.009 | 2.003 | 2.015 | fullscale |
| Ramp settling error 8 ns after each step (LSB) | at most 0.5 | 0.014 | 0.018 | 0.021 | ramp |
| Ramp endpoint INL (LSB) | at most 0.5 | 0.032 | 0.019 | 0.023 | ramp |
| SFDR, full-scale tone at 40.2 MHz (dBc) | at least 55 | 57.8 |  |  | nyquist |
| Supply power, same tone, sensor idle (mW) | at most 12 | 4.76 |  |  | nyquist |
| Skew estimate for +20 ps (ps) | 15 to 25 | 20.3 | 22.1 | 17.8 | sense |
| TIA quadrature difference for +20 ps (mV) | at least 3 | 11.53 | 12.56 | 10.12 | sense |
| Digitised quadrature difference, chopped (counts) | at least 4 | 16 | 16 | 8 | sense |
| Ramp rise over 256 counts (mV), own row | at least 440 | 534 | 455 | 624 | sense |
| VCM above VRST (mV), own row | at least 192 | 217.5 | 237.0 | 196.2 | kick |
| Ramp top above VCM (mV), own row | at least 192 | 319.2 | 219.1 | 432.7 | kick |
| Comparator kick on the TIA outputs (mV), own row | at most 0.5 | 0.176 | 0.199 | 0.067 | kick |
| Sensor Q conversion gain (mV/uA), ideal 45.0 | printed | 40.77 | 45.01 | 35.82 | chain (1) |
| Sensor rotation (deg) | printed | 7.08 | 5.71 | 8.96 | chain (1) |
| TIA differential phase margin (deg), mixer on / open | at least 60 | 90.6 / 77.5 | 97.0 / 82.7 | 82.0 / 71.7 | tia |
| TIA common-mode phase margin (deg), mixer on / open | at least 60 | 73.7 / 83.2 | 79.6 / 81.7 | 65.1 / 75.1 | tia |
| TIA virtual-ground impedance, differential (Ohm) | printed | 1.57 | 1.21 | 2.32 | tia |
| TIA DC gain (dB) | printed | 105.2 | 107.9 | 101.1 | tia |
| TIA supply current (uA) | printed | 370 | 350 | 385 | tia |
| TIA output common mode above VCM (mV) | printed | 4.0 | 0.2 | 6.5 | tia |
| TIA input noise, .noise estimate (nA rms) | under 10 | 5.3 | 4.3 | 6.9 | tia |
| Unary sigma(I)/I over 64 cells (%), seeds 1, 2, own row | at least 0.75 | 1.42, 1.33 | 1.53, 1.44 | 1.30, 1.20 | array_sigma |
| Cell timing spread sigma_t (ps), seeds 1, 2, own row | at most 6.7 | 4.18, 3.79 | 5.04, 4.33 | 3.77, 3.09 | array_timing |
| sigma(I)/I that the window holds at full gain (%), seeds 1, 2, own row | at least 1.65 | 2.55, 2.43 | 2.23, 2.11 | 2.82, 2.96 | sensor_offsets |

Every figure not marked is from one clean-clone CI run of this revision (`.ci/run`, `signoff run`,
2026-12-20), on the extracted array (signoff's extraction with the parallel units merged, see
`doc/design_notes.rst`), with every other block on its schematic. tt is 1.80 V and 27 C, ss_cold
1.71 V and -20 C with resistors and capacitors high, ff_hot 1.89 V and 85 C with both low. The own
rows with seeds run the kit's mismatch models with two fixed seeds at each corner. The run took
4324 s on eight cores and ended in SIGNOFF OPEN for the macro, with only the rows of the model, the
logic bench and the flow open, and SIGNOFF PASS for the array's own configuration.

(1) From `signoff sim signoff/arrimap.toml chain --corner C` on this revision, on the extracted array,
because CI runs no bench that no row uses.

The skew estimate divides the TIA quadrature difference by S = 0.5684 mV/ps, the ideal 0.6275 mV/ps
scaled by the chain bench's Q gain at tt on the extracted array (40.77 mV/uA) against its ideal
45.0 mV/uA. The two-stage TIA holds the sensor gain at 91% of the ideal, and it moves +10.4% and
-12.1% over the corners, about as Rf does (+9.7% and -10.5%). Each TIA senses its common mode at its
outputs, so the window holds a 3 sigma cell error beside the idle offsets at every corner. The
digitised difference reads 16, 16 and 8 counts where the voltages and ramps give about 11, 14 and 8:
the comparators sample TIA outputs that carry about 50 mV of common-mode ripple from the commutating
mixer, so the counts move on a grid of two, and single runs without device bypass read 8 at every corner
(listed in `signoff/pending`). The sense bench runs with ngspice's device bypass, which saves a
quarter of its time (see Simulation time in the design notes). The TIA's input noise is an estimate
from .noise, because ngspice has no periodic noise analysis. The power figure holds the supplies,
loads, IREF and clock sources, not the logic, whose share comes from OpenSTA once the logic has its
flow.

Crossed corners (ss at 85 C and 1.71 V, ff at -20 C and 1.89 V, ff at 85 C and 1.71 V, sf, fs, and
the resistor and capacitor corners crossed) run the fullscale, tia, chain and kick benches outside
CI (`make crossed`), and `doc/crossed_corners.txt` records them, with nothing missed.

![Spectrum of the whole DAC at 40.2 MHz](doc/nyquist_spectrum.png)

The spectrum is the continuous output's over the 256-sample record, from the nyquist bench at tt on
the extracted array (`signoff sim signoff/arrimap.toml nyquist --corner tt` of this revision, drawn by
`scripts/plot_spectrum.py`, as `make demo` does).

## Using it

The main job, the whole DAC converting a full-scale 40 MHz tone at the typical corner, with its
spectrum as a PNG (`build/demo/nyquist_spectrum.png`):

    make demo

The test command, run by CI (`.ci/run`), runs the unit tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. It passes on a last line of SIGNOFF PASS
or SIGNOFF OPEN. Its simulations take about 500 CPU minutes, 72 minutes on eight cores,
over the 45 minutes aimed at, most of it in the sense and ramp benches (CPU table in
`doc/design_notes.rst`):

    make check

Other targets: `make` builds the logic image for the co-simulation, the model with Verilator, the
array's GDS from `layout/arrimap_array.tcl` and the merged extraction that the benches simulate;
`make datasheet RUN=FOLDER` redraws the datasheet's curves and writes its table from a `signoff run`
folder; `make tone` runs the 5 MHz tone beside the model at tt, the run of the model_agreement row,
which CI leaves out for time; `make flow` runs the logic through the stock OpenROAD flow on sky130hd and OpenSTA's power
with the 40 MHz tone's activity; `make sense-2fm` runs the sense testbench with the LO at 50 MHz at the
three corners and records it in `doc/sense_2fm.txt`; `make layout-png`
redraws the layout picture; `make tolerance` reruns the ramp bench at reltol 1e-5 and records the
change in `doc/tolerance.txt`; `make sigma` runs the three mismatch benches at tt; `make crossed` runs
each block's shortest bench at the crossings of process, supply and temperature that the locked
corners leave out and records them in `doc/crossed_corners.txt`; and `make stim` regenerates the code
patterns in `benches/stim/` from `scripts/stimulus.py`.

## Tools

The project needs ngspice with the Icarus bridge of d_cosim (`ivlng.so`), Icarus Verilog, Verilator,
Magic, Netgen and KLayout, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`
(for the flow), Python 3 with NumPy, pytest and Matplotlib, the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. `signoff` runs the benches at the
corners of the locked limits, checks the drawn array, and holds each figure to the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE. `arrimap.spice` wires them with the estimated wire loads outside the array |
| `layout/` | `arrimap_array.tcl`, the Magic script that draws the array |
| `rtl/` | Decoder, sensing sequence, calibration sequencer, sorter, the logic top and the d_cosim wrapper, SystemVerilog |
| `model/` | The real-number model of the DAC and the sensor, with the reference sort, SystemVerilog for Verilator |
| `flow/` | The logic's OpenROAD flow settings, constraints, slack and power scripts |
| `benches/` | ngspice testbenches, one per figure group, with shared parts in `benches/common/` |
| `scripts/` | Measurement code, the command benches (tones, mapping, sensor model, sense, 2fm), the part runner, the model's runner, the flow and power scripts, the extraction merge, stimulus generator, plots |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `corners/` | The configuration of the crossed corners, run by `make crossed` and never by CI |
| `tests/` | Unit tests of the scripts and the RTL, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes, recorded runs and pictures |
