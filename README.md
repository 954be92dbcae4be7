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

RESULTS_TABLE

## Using it

The main job, the whole DAC converting a full-scale 40 MHz tone at the typical corner, with its
spectrum as a PNG (`build/demo/nyquist_spectrum.png`):

    make demo

The test command, run by CI (`.ci/run`), runs the unit tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`:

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
