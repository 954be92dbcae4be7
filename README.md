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

RESULTS_TABLE

RESULTS_NOTES

![Spectrum of the whole DAC at 40.2 MHz](doc/nyquist_spectrum.png)

The spectrum is from the nyquist bench at tt on the schematic of the first circuit (`make demo`).

## Using it

The main job, the whole DAC converting a full-scale 40 MHz tone at the typical corner, with its
spectrum as a PNG (`build/demo/nyquist_spectrum.png`):

    make demo

The test command, run by CI (`.ci/run`), runs the unit tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. It passes on a last line of SIGNOFF PASS
or SIGNOFF OPEN. It took CI_MINUTES minutes on eight cores for this revision, over the 45 minutes
aimed at, most of it in the sense and ramp benches:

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
