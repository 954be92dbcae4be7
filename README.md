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
extraction and its full-scale row). Every bench simulates the extracted array. The decoder and the
sensing logic, with chopping, run with the transistors in ngspice. The real-number model, the sorter
and the calibration sequencer are not built, and so the mapping rows are open. The list of open items
is `signoff/pending`.

![Layout of the drawn array](doc/arrimap_array_layout.png)

The array is 236 x 322 um: 16 unary cells in a 4 x 4 grid in point-symmetric pairs, the binary cells
in the middle row, a ring of 260 dummy units, and H-tree buses to OUTP, OUTN, MEASP and MEASN
(`make layout-png`, from `build/layout/arrimap_array.gds`).

## Results

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Full-scale differential current (mA), extracted array | 1.8 to 2.2 | 2.009 | 2.003 | 2.015 | fullscale |
| Skew estimate for +20 ps (ps) | 15 to 25 | 19.9 | 23.3 | 16.4 | sense |
| TIA quadrature difference for +20 ps (mV) | at least 3 | 7.05 | 8.25 | 5.82 | sense |
| Digitised quadrature difference, chopped (counts) | at least 4 | 8 | 8 | 4 | sense |
| Ramp rise over 256 counts (mV), own row | at least 384 | 462 | 392 | 543 | sense |
| Comparator kick on the TIA outputs (mV), own row | at most 0.5 | 4.14 | 3.74 | 4.41 | kick |
| Sensor Q conversion gain (mV/uA), ideal 45.0 | printed | 25.41 | 29.86 | 20.59 | chain (1) |
| Sensor rotation (deg) | printed | 2.4 | 1.5 | 3.6 | chain (1) |
| TIA differential phase margin (deg), worst of mixer on and open | at least 60 | 80.2 | 81.3 | 79.1 | tia |
| TIA common-mode phase margin (deg) | at least 60 | 86.2 | 86.6 | 86.1 | tia |
| TIA virtual-ground impedance, differential (Ohm) | printed | 4094 | 3688 | 4610 | tia |
| TIA input noise, .noise estimate (nA rms) | printed | 4.6 | 3.8 | 5.7 | tia |
| Unary sigma(I)/I over 64 cells (%), seeds 1, 2, own row | at least 0.75 | 1.42, 1.33 | 1.53, 1.44 | 1.30, 1.20 | array_sigma |
| Cell timing spread sigma_t (ps), seeds 1, 2, own row | at most 6.7 | 41.2, 38.3 | 25.5, 24.4 | 5.7, 37.6 | array_timing |
| sigma(I)/I that the window holds at full gain (%), seeds 1, 2, own row | at least 1.65 | 1.91, 1.84 | 1.52, 1.43 | 2.21, 1.91 | sensor_offsets |

(1) From `signoff sim signoff/arrimap.toml chain --corner tt,ss_cold,ff_hot` on the extracted array
(2026-12-20), because CI runs no bench that no row uses.

Every other figure is from a clean-clone CI run (`.ci/run`, `signoff run`, 2026-12-20) of this
revision before its time-outs were raised, on the extracted array (signoff's extraction with the parallel units merged, see
`doc/design_notes.rst`), with every other block on its schematic. tt is 1.80 V and 27 C, ss_cold 1.71 V
and -20 C with resistors and capacitors high, ff_hot 1.89 V and 85 C with both low. The own rows with
seeds run the kit's mismatch models with two fixed seeds at each corner.

In that CI run the ramp, nyquist and tone benches reached their time-outs, because every bench and
corner started at once on eight cores, so they have no figure on the extracted array yet. The time-outs
have been raised since, and the tone bench, whose only row waits for the model, is out of CI until
the model exists. Their latest figures are from single runs: the ramp at tt on the extracted array (`signoff sim
signoff/arrimap.toml ramp --corner tt`) gave a settling error of 0.017 LSB at the mid-scale carry and
an INL of 0.020 LSB (limit 0.5 LSB each), and the nyquist bench of the first circuit gave 58.0 dBc and
4.54 mW at tt (schematic).

The skew estimate divides the TIA quadrature difference by S = 0.3543 mV/ps, the ideal 0.6275 mV/ps
scaled by the chain bench's Q gain at tt on the extracted array (25.41 mV/uA) against its ideal
45.0 mV/uA. The sensor gain is 56% of the ideal and moves +18% and -19% over the corners, set by the
single-stage TIA's input impedance, so the estimate follows it. The missed rows stand on the pending
list with their causes: the comparator kick, the cells' timing spread (whose rising edge also depends
on how long the cell was off before it, which the extracted array's switch-drain wiring makes worse),
and the window room at ss_cold. The TIA's input noise is an estimate from .noise, because ngspice has
no periodic noise analysis. The power figure holds the supplies, loads, IREF and clock sources, not
the logic, whose share comes from OpenSTA once the logic has its flow.

![Spectrum of the whole DAC at 40.2 MHz](doc/nyquist_spectrum.png)

The spectrum is from the nyquist bench at tt on the schematic of the first circuit (`make demo`).

## Using it

The main job, the whole DAC converting a full-scale 40 MHz tone at the typical corner, with its
spectrum as a PNG (`build/demo/nyquist_spectrum.png`):

    make demo

The test command, run by CI (`.ci/run`), runs the unit tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. It passes on a last line of SIGNOFF PASS
or SIGNOFF OPEN. Its simulations take about 590 CPU minutes, about 75 minutes on eight
cores, over the 45 minutes aimed at, most of it in the sense and ramp benches (CPU table in
`doc/design_notes.rst`):

    make check

Other targets: `make` builds the logic image for the co-simulation, the array's GDS from
`layout/arrimap_array.tcl` and the merged extraction that the benches simulate; `make layout-png`
redraws the layout picture; `make tolerance` reruns the ramp bench at reltol 1e-5 and records the
change in `doc/tolerance.txt`; `make sigma` runs the three mismatch benches at tt; `make crossed` runs
each block's shortest bench at the crossings of process, supply and temperature that the locked
corners leave out and records them in `doc/crossed_corners.txt`; and `make stim` regenerates the code
patterns in `benches/stim/` from `scripts/stimulus.py`.

## Tools

The project needs ngspice with the Icarus bridge of d_cosim (`ivlng.so`), Icarus Verilog, Magic,
Netgen and KLayout, Python 3 with NumPy, pytest and Matplotlib, the sky130A PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command installed on the machine. `signoff` runs the benches at the
corners of the locked limits, checks the drawn array, and holds each figure to the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE. `arrimap.spice` wires them with the estimated wire loads outside the array |
| `layout/` | `arrimap_array.tcl`, the Magic script that draws the array |
| `rtl/` | Decoder, sensing sequence and the d_cosim wrapper, SystemVerilog |
| `benches/` | ngspice testbenches, one per figure group, with shared parts in `benches/common/` |
| `scripts/` | Measurement code, the part runner of the long benches, the extraction merge, stimulus generator, plots |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `corners/` | The configuration of the crossed corners, run by `make crossed` and never by CI |
| `tests/` | Unit tests of the scripts and the RTL, planted faults in `tests/faults/` |
| `doc/` | Design review, design notes, recorded runs and pictures |
