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
the mapping's gain over 200 dice. The logic goes through the stock OpenROAD flow on sky130hd, with
its routed slack and OpenSTA's power over the 40 MHz record (`make flow`, outside CI for time). The
list of open items is `signoff/pending`, and the datasheet is `doc/datasheet.md`.

![Layout of the drawn array](doc/arrimap_array_layout.png)

The array is 236 x 322 um: 16 unary cells in a 4 x 4 grid in point-symmetric pairs, the binary cells
in the middle row, a ring of 260 dummy units, and H-tree buses to OUTP, OUTN, MEASP and MEASN
(`make layout-png`, from `build/layout/arrimap_array.gds`).

## Results

The datasheet (`doc/datasheet.md`) holds every row with its source. The main ones:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Full-scale differential current (mA) | 1.8 to 2.2 | 1.997 | 1.996 | 1.999 |
| Ramp settling error 8 ns after each step (LSB) | at most 0.5 | 0.01407 | 0.01816 | 0.02101 |
| Ramp endpoint INL (LSB) | at most 0.5 | 0.03183 | 0.01866 | 0.0228 |
| SFDR, full-scale tone at 40.2 MHz, continuous output (dBc) | at least 55 | 56.5 |  |  |
| Model against transistors at 40.2 MHz (dB), own row | at most 3 | 0.05475 |  |  |
| Power, same tone, sensor idle, transistors and routed logic (mW) | at most 12 | 6.573 |  |  |
| Median mapping gain over 200 dice, samples 1, 2 (dB), model | at least 3 | 5.759, 5.993 | 5, 5.541 | 5.135, 5.291 |
| Median mapped SFDR at 39.9 MHz (dBc), model, stretch (2) | at least 55 | 60.53, 61.27 | 58.38, 60.2 | 60.45, 61.45 |
| Skew estimate for +20 ps (ps) | 15 to 25 | 20.34 | 22.41 | 17.97 |
| TIA quadrature difference for +20 ps (mV) | at least 3 | 11.56 | 12.74 | 10.22 |
| Digitised quadrature difference, chopped (counts) | at least 4 | 10 | 12 | 8 |
| Sensor model, +20 ps cell (ps), own row | 15 to 25 | 20.18 | 22.02 | 18.35 |
| Sensor model, +1% cell (%), own row | 0.8 to 1.2 | 0.9545 | 1.101 | 0.8811 |
| Ramp rise over 256 counts (mV), own row | at least 440 | 535 | 455.2 | 626.3 |
| VCM above VRST (mV), own row | at least 192 | 217.5 | 237 | 196.2 |
| Ramp top above VCM (mV), own row | at least 192 | 319.2 | 219.1 | 432.7 |
| Comparator kick on the TIA outputs (mV), own row | at most 0.5 | 0.1756 | 0.1991 | 0.0668 |
| TIA differential phase margin (deg) | at least 60 | 77.5 | 82.74 | 71.65 |
| TIA common-mode phase margin (deg) | at least 60 | 73.7 | 79.6 | 65.1 |
| Unary sigma(I)/I, samples 1, 2 (%), own row | at least 0.75 | 1.424, 1.33 | 1.532, 1.436 | 1.3, 1.204 |
| Cell timing spread sigma_t, samples 1, 2 (ps), own row | at most 6.7 | 4.181, 3.788 | 5.038, 4.337 | 3.772, 3.291 |
| sigma(I)/I that the window holds (%), samples 1, 2, own row | at least 1.65 | 2.547, 2.433 | 2.231, 2.11 | 2.821, 2.963 |
| Logic bench failures, own RTL and model | at most 0 | 0 |  |  |
| Unknown output bits after reset | at most 0 | 0 |  |  |

Every figure is from the in-session clean-clone CI run of commit 1f642a2 (`.ci/run`, `signoff run`,
2026-12-21), on the extracted array (signoff's extraction with the parallel units merged, see
`doc/design_notes.rst`), with every other block on its schematic, except where a row says model. The
TIA, VCM, ramp top and kick rows come from block testbenches on schematics that hold no array, the
tia testbench with 1 pF for it on each MEAS node. That testbench prints each phase margin with the
mixer conducting (LO0 held high) and open (every LO low), and both TIA rows give the lower of the
two. The common-mode row's figures, with the mixer conducting, are those of the tia testbench in the
design notes (TIA results, `signoff sim signoff/arrimap.toml tia --corner C` on commit 8313383,
whose TIA, mixer, bias and testbench this revision keeps). tt is 1.80 V and 27 C, ss_cold 1.71 V and
-20 C with resistors and capacitors high, ff_hot 1.89 V and 85 C with both low. Samples 1 and 2 are
the kit's mismatch models with two fixed seeds. The macro's spec check ended OPEN with 24 of 28
items passed, the four open ones the rows that run outside CI (`signoff/pending`): the 5 MHz tone
with the model (`make tone`; 60.96 dBc on transistors and 61.03 dBc in the model at tt on commit
0118b77, 0.075 dB) and the three flow rows (`make flow` on this revision's logic: 0.358 ns of setup
slack at the slow corner, against 8 ns of output budget, 0.083 ns of hold slack at the fast corner,
no routing markers, 1.77 mW of logic power). The power row adds that logic power to the transistor
power of the nyquist run (4.81 mW). All three faults were caught, the macro ended SIGNOFF OPEN and
the array's own configuration SIGNOFF PASS. The spec check took 5943 s, and the whole run 6666 s,
over the 100 minutes aimed at (`signoff/pending`, ci_time). Against the CI run of commit 531ea9e,
the sense, ramp, fullscale, tia, kick and sigma(I)/I figures are the same to the printed digit;
sigma_t reads 3.29 ps against 3.09 ps at ff_hot, sample 2, and the mapping gains moved (5.76 and
5.99 dB at tt against 5.26 and 6.04) with the cell-delay run under mismatch, changes whose cause was
not isolated.

(2) The stretch row gives no samples, so signoff runs it without mismatch, where the mapping bench
stops. The figures are those that the sampled runs print.

The model takes each corner's delays from the cell-delay testbench as the centroids of the
differential step, which carry the charge where the transistors put it. It agrees with the 40 MHz
tone within 0.06 dB and with the 5 MHz tone within 0.08 dB. Over 200 dice the mapping gains 5.0 to
6.0 dB of median SFDR at 39.9 MHz. The skew estimate divides the TIA quadrature difference by S =
0.5684 mV/ps, the ideal 0.6275 mV/ps scaled by the chain bench's Q gain at tt against its ideal
45.0 mV/uA. The digitised difference reads 10, 12 and 8 counts, where the voltages and ramps give
about 11, 14 and 8, because the comparators sample TIA outputs that carry common-mode ripple from
the commutating mixer (listed in `signoff/pending`). The TIA's input noise is an estimate from
.noise, because ngspice has no periodic noise analysis. The power figure is the transistor power of
the nyquist run (supplies, loads, IREF and clock sources) plus the routed logic's power from OpenSTA,
which `make flow` records in `doc/logic_power.txt` with a digest of the logic, flow and tone files;
the nyquist bench refuses the record once any of them has changed.

Crossed corners (ss at 85 C and 1.71 V, ff at -20 C and 1.89 V, ff at 85 C and 1.71 V, sf, fs, and
the resistor and capacitor corners crossed) run the fullscale, tia, chain and kick benches outside
CI (`make crossed`), and `doc/crossed_corners.txt` records them. No locked row is missed there. VCM
sits 180 mV above VRST with resistors low at ss_cold, under the 192 mV of the project's own row
window_below_vcm, which the record does not judge.

![Spectrum of the whole DAC at 40.2 MHz](doc/nyquist_spectrum.png)

The spectrum is the continuous output's over the 256-sample record, from the nyquist bench at tt on
the extracted array (`signoff sim signoff/arrimap.toml nyquist --corner tt` of this revision, drawn by
`scripts/plot_spectrum.py`, as `make demo` does).

## Using it

The main job, the whole DAC converting a full-scale 40 MHz tone at the typical corner, with its
spectrum as a PNG (`build/demo/nyquist_spectrum.png`):

    make demo

In a system, the logic runs on CLK delayed by half a period, and the sensor needs lo_sync and the
four LO phases in the timing that the datasheet gives (Clock and LO phases). An LO a quarter of its
period off that timing moves a cell's skew from the Q outputs to the I outputs.

The test command, run by CI (`.ci/run`), runs the unit tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. It passes on a last line of SIGNOFF PASS
or SIGNOFF OPEN. Its simulations take about 700 CPU minutes, and the whole run took 6666 s on
eight cores, over the 30 minutes aimed at and the 100 asked, most of it in the sense, ramp and mapping
benches (CPU table in `doc/design_notes.rst`). `make check` shares the cores among the benches'
ngspice processes, one slot per core, the longest runs first:

    make check

Other targets: `make` builds the logic image for the co-simulation, the model with Verilator, the
array's GDS from `layout/arrimap_array.tcl` and the merged extraction that the benches simulate;
`make datasheet RUN=FOLDER` redraws the datasheet's curves and writes its table from a `signoff run`
folder, with the worst figure where a testbench prints one more than once at a corner; `make tone`
runs the 5 MHz tone beside the model at tt, the run of the model_agreement row,
which CI leaves out for time; `make flow` runs the logic through the stock OpenROAD flow on sky130hd and OpenSTA's power,
outside CI,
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
