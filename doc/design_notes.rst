Design notes
============

These notes keep the design choices of each block and every design failure met so far, with its
cause and fix. Figures are from the schematic unless a line says otherwise, and each names the run
that made it.

Bias
----

IREF (62.75 uA, 8 LSB) enters a cascoded diode of 8 unit devices (nfet_01v8 W=0.45 L=0.7) through
a res_high_po resistor (Rcas). The diode gate is VBN and the top of Rcas is the source-cascode gate
VBC, about 0.37 V above VBN. The diode's cascodes are the array's own cascode units, so the diode and
every array source sit at the same drain voltage (about 0.42 V at tt). Every other bias is mirrored
from this branch, so the block needs no start-up circuit.

- A 2 LSB cascoded sink feeds a pfet_01v8_lvt diode (W=8 L=2 per LSB). It gives 16 LSB to the
  VCM string and 2 LSB to the sensor branch, which makes VBT and VBF with its own cascoded diode.
- VBR is the gate of 8 ramp devices (pfet_01v8 W=1 L=4) fed by one unit sink, with no cascode
  because VBR is only 0.35 V at ss_cold.
- VBO is VDDA through an on PMOS, because the output cascode's source sets the switch headroom.
- VCM is 0.6 V and VRST sits 217 mV below it on the same res_high_po string. Both follow the
  resistor corner (about +9% at ss_cold and -9% at ff_hot), because the string current comes from
  IREF. The drop is set so that it stays above 192 mV at ff_hot (196 mV), and the ramp reaches 192 mV
  above VCM at ss_cold, where the drop is largest (237 mV).
- MIM decoupling is 50 pF on VRST (the ramp reset dumps about 2.5 pC there), 20 pF on VCM and 0.8 pF
  on each of VBN, VBC and VBO.

Array
-----

Each cell is a source, a source cascode, a differential switch pair, an output cascode pair to
OUTP/OUTN and a measurement cascode pair to MEASP/MEASN. A gate mux per cell, supplied from VBO, puts
VBO on one cascode pair and ground on the other (SEL high selects MEAS). Every device in a cell is a
count of one unit, so the switches and cascodes scale with the weight and the delays match.

============================  ===================  ==========================
Device (per LSB unit)         Size (um)            Reason
============================  ===================  ==========================
Source, nfet_01v8             W=0.45 L=0.7         unit, sigma(I)/I target
Source cascode, nfet_01v8     W=0.9 L=0.5          low Vdsat under the tail
Switch, nfet_01v8_lvt         W=0.9 L=0.15         stays in triode at ss_cold
Output and measurement        W=0.9 L=0.15         lvt lifts the switch drains
cascode, nfet_01v8_lvt
============================  ===================  ==========================

The cell is written once, as ``arrimap_array_cell`` with its unit count as the parameter ``units``,
and ``arrimap_array`` places it twenty times: unary cells 0 to 14 and the reference 15 with 16 units,
binary cells 16 to 19 with 1, 2, 4 and 8. Each device of a cell is one instance with m and mult equal
to ``units``. The kit divides the threshold mismatch by sqrt(w*l*mult), and mult is a subcircuit
parameter apart from m, while copies made with m share one draw. The units of a cell therefore share
a draw and every cell instance draws its own. The mismatch probes move with the hierarchy, from
``@m.xarray0.xmsrc0...`` to ``@m.xarray0.xcell0.xmsrc...``.

ngspice and the LVS of signoff both take the parameterised subcircuit as written. The fullscale
testbench at tt gives ifs_ma = 2.0128 on it, the same as with twenty written-out cells
(``signoff sim signoff/arrimap.toml fullscale --corner tt``, schematic, before the layout key).

Saturation margins (Vds minus the model's vdsat, smallest over the 20 cells, DC operating point with
the gates driven from sources) are the same at code 255 and code 0.

=========  ========  ==============  ======================  =========
Corner     Source    Source cascode  Output cascode (on)     Tail
=========  ========  ==============  ======================  =========
tt         128 mV    353 mV          438 mV                  0.95 V
ss_cold    173 mV    180 mV          501 mV                  0.79 V
ff_hot     71 mV     532 mV          not run                 1.12 V
=========  ========  ==============  ======================  =========

The first mismatch run (tt_mm, seed 20240, four arrays, 64 unary cells) gave sigma(I)/I = 1.13%. The
row array_sigma_amp now measures it at every corner with two seeds (see Mismatch).

Layout
------

``layout/arrimap_array.tcl`` draws the array in Magic from the kit's device generators
(``sky130::*_draw``) and writes ``build/layout/arrimap_array.gds`` (``make layout``). It places
devices and paints straight wires at computed positions, with no router, and writes no schematic.
Every device is one finger with its own guard ring, so a cell of k units holds k parallel devices of
each kind, and every source in the extracted netlist keeps the unit's W=0.45 L=0.7 and its bin.

.. image:: arrimap_array_layout.png

The picture comes from ``make layout-png`` (``scripts/plot_layout.py``) and shows wells, diffusion,
poly and metal 1 to 4.

Cell
~~~~

A cell is a stack of nine device rows, bottom to top: sources, source cascodes, P switches, N
switches, P output cascodes, P measurement cascodes, N output cascodes, N measurement cascodes, and a
row with the SEL inverter and both gate muxes. Below each row runs a channel of horizontal m3 tracks,
one per net. Each device terminal reaches the track of its net through a via1, a vertical m2 jumper
and a via2, on the far side of the row from the gate contact for source and drain. The rows alternate
the side of their gate contact and are shifted by half a slot, so the jumpers of the two rows that
share a channel never line up. In a shared channel the tracks of the lower row come first, then the
net that both rows use, then the tracks of the upper row.

- A VSS track shields VBC from G in the channel between the source cascodes and the P switches.
- Nets that appear in more than one channel (tail, sw_p, sw_n, gate_out, gate_meas, sel_b) are joined
  by m2 straps in the left margin of the cell.
- VBN, VBC, VBO, VDDD and VSS tracks run to the cell edges, so abutted cells join them. Five m2 spines
  on the left edge of the array tie every row of them together and carry the port labels.
- The source guard rings are tied to the VSS track, which puts the substrate on VSS.
- The inverter's PMOS sits in its own well on VDDD and the two mux PMOS in wells on VBO, 1.5 um
  apart.
- G, GB and SEL of every cell are labelled on their tracks in the top cell.

=============================  ==================
Dimension                      Value
=============================  ==================
Slot pitch (one unit)          3.0 um
Unary cell (16 units)          55.6 x 55.5 um
Binary cells 1, 2, 4, 8 LSB    27.0, 27.0, 27.0, 31.6 um wide
Gap between cell rows          9.0 um (row pitch 64.5 um)
Array with dummy ring          236.1 x 321.9 um
Area (signoff figure)          75,924 um2
=============================  ==================

Floorplan and centroid order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 16 unary cells fill a 4x4 grid and the binary cells sit in a middle row of the same height,
centred. Consecutive cells form pairs that are point-symmetric about the array centre, so a linear
gradient cancels after every even count of switched cells. The reference cell pairs with cell 14.

=========  ========  ========  ========  ========
Row        Col 0     Col 1     Col 2     Col 3
=========  ========  ========  ========  ========
top        15        8         5         13
           6         3         1         11
middle     16        17        18        19
           10        0         2         7
bottom     12        4         9         14
=========  ========  ========  ========  ========

A ring of 260 dummy source units surrounds the grid, one per slot along the top and bottom and one
per two slots along the sides. Gate, source, drain and guard ring of each dummy are joined on m2, so
they sit on VSS and LVS drops them as shorted dummies.

Bus balancing
~~~~~~~~~~~~~

OUTP, OUTN, MEASP and MEASN each run as an H-tree from the array centre to a tap track in the
channel above the P output cascodes of every unary cell: an m3 bar through the middle row, m4
trunks, m3 bars in the gaps between cell rows and m4 leaves. The four trees are copies shifted by
1.5 or 3 um. The cells on either side of a gap are not mirrored, which works because every tap lies
within 2.1 um of the cell's mid-height. Every unary cell therefore sees the same 157 um of tree wire
to each port, and the OUTN and MEASN taps reach their own tracks through the same strap in every
cell. The binary cells sit on the centre bar of each tree, so their wire is shorter. The port labels
of the four nets lie at the centre of their trees.

Extraction and checks
~~~~~~~~~~~~~~~~~~~~~

Magic extracts every finger as its own device, so the extracted array is about nine times the
schematic's 280 device lines. Counts are from ``signoff extract signoff/arrimap_array.toml
arrimap_array`` (capacitance only).

======================================  =======
Extracted element                       Count
======================================  =======
nfet_01v8 W=0.45 L=0.7 (271 sources,    531
260 dummies)
nfet_01v8 W=0.9 L=0.5 (source cascode)  271
nfet_01v8_lvt W=0.9 L=0.15              1626
nfet_01v8 W=0.42 L=0.15                 60
pfet_01v8 W=0.84 and W=1 L=0.15         60
All devices                             2548
Wire capacitors                         2127
======================================  =======

``signoff run signoff/arrimap_array.toml`` passes as a whole: DRC in the kit's KLayout deck and in
Magic, LVS against ``cells/arrimap_array.spice``, extraction (6,459 fF of wiring) and the full-scale
row on the extracted array, with the bias block and latches on their schematics. The planted fault
``meas_drain_on_outp`` (the P measurement cascode drains on OUTP) is caught by LVS.

=========  =============================  =======================  ============
Corner     ifs_ma, extracted array        ifs_ma, schematic        CPU (min)
=========  =============================  =======================  ============
tt         2.0088                         2.0128                   8.1
ss_cold    2.0031                         2.006                    8.8
ff_hot     2.0147                         2.020                    7.7
=========  =============================  =======================  ============

The schematic figure at tt is from the same testbench before the layout key was added, and those
at ss_cold and ff_hot are from the project's results table. The CPU column is ngspice's analysis time of each
extracted run. The fullscale testbench takes 2.2 CPU minutes at tt on the schematic array and 9.0 on
the extracted one (``signoff sim signoff/arrimap.toml fullscale --corner tt``, whole command), about
four times as long, because the extracted array holds nine times as many devices.

At code 0 the extracted array leaves 7.2 uA on OUTP 6 to 10 ns after the cells turn off, against
2.6 uA on the schematic (fullscale testbench at tt, i_code0). The switch drain tracks add capacitance
to the nodes that the off cascodes' subthreshold current must charge, which is the likely cause. It
was not checked by a separate run.

The whole-DAC testbenches paid the same price at first. The ramp testbench at tt on the extracted
array, as one ngspice process, had not finished when its 60-minute limit stopped it, after 59.9 CPU
minutes. The same testbench on the schematic array took 45.5 CPU minutes (settle_lsb = 0.0156,
inl_lsb = 0.0245, ``--schematic``, tt).

Every simulation of the array therefore takes signoff's extraction with the parallel units of each
cell merged (``scripts/merge_parallel.py``, run by ``make``). Transistors that share gate, bulk,
model and size, and drain and source in either order, become one instance with m = mult = N and the
mean of their junction areas. m sets the current and junctions, and mult divides the kit's threshold
mismatch by sqrt(N), as N separate units would. The 2548 transistors become 281 instances (20 cells
of 14 and the 260 dummies), and all 2127 wire capacitors stay. Both configurations name the merged
netlist as the array's extraction (``extracted``), while the array's own configuration keeps
signoff's extraction, from which the merged netlist is made. The fullscale testbench on the merged
netlist reads the same 2.0088 mA at tt as on the unmerged one, in 2.2 CPU minutes against 9.0, and
``signoff run signoff/arrimap_array.toml`` passed on it once (2.0031 to 2.0147 mA over the corners,
DRC, LVS and the layout fault caught, 8 CPU minutes in all) before the configuration went back to
signoff's own extraction. The ramp testbench at tt on the merged
netlist gives settle_lsb = 0.0169 at the mid-scale carry and inl_lsb = 0.0200, in four parts of about
12 CPU minutes each (``signoff sim signoff/arrimap.toml ramp --corner tt``, extracted array).

Failures met in the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Full scale 7% high on the extracted array. The first layout gave ifs_ma = 2.1509 at tt against
  2.0128 on the schematic (fullscale testbench). The VBC and G tracks shared a channel, and 83 fF of
  coupling against about 1.1 pF on VBC gives an estimated 0.1 V kick of the cascode bias at every
  switching edge. A VSS track now runs between them, the coupling is under 1.5 fF, and the
  extracted array gives 2.0088 mA at tt.
- Every port shorted to every other in LVS after the second layout run. Magic's ``load`` read the
  previous run's ``arrimap_array.mag`` from the output folder, so the new drawing was painted over
  the old one, shifted by one track. The script now deletes the old ``.mag`` files first.
- Magic moved the G, GB and SEL labels from m3 onto via2, where a label sat over a jumper contact.
  The labels now sit at the left end of their tracks, clear of every contact.

Latch
-----

The latch is a static master-slave flip-flop with local clock phases, followed by two cross-coupled
NANDs that drive G and GB. The NAND pull-ups are strong (W=4), so the falling gate starts only once
the rising one is well up, and G and GB cross near 88% of VDDD at every corner. Both switches then
conduct at the crossover. At ss_cold this needs a crossing above about 80% of VDDD, the tail (about
0.64 V) plus the switch threshold.

The cells' timing spread sets most sizes. A stage's delay moves by its edge time times sigma(I)/I of
the device that drives it, so every device between CLK and the switch gates is wider than minimum.
The data input, the master's pass gate and both keepers stay small, because they settle long before
the clock edge or only hold a state.

The kit multiplies the NMOS threshold mismatch by geometry factors on top of 1/sqrt(WL), about 2.6
at 0.84/0.15 and 1.5 at 1.68/0.3. The first has a threshold sigma of 24 mV and the second, with
about the same drive, 7 mV. The PMOS mismatch follows the area alone. The slave NMOS and the Q
inverter's NMOS, which time an edge inside the latch, are therefore drawn at L = 0.3 um with twice
the width.

================================  ======================  ======================================
Device                            W/L (um)                Reason
================================  ======================  ======================================
Clock phase inverters             1.68/0.15, 3.36/0.15    phase spread
Master output inverter            2/0.15, 4/0.15          writes the slave at the clock edge
Slave pass gate                   2/0.15 each             steep slave edge
Slave inverter NMOS               1.68/0.3                largest rising share at 0.84/0.15
Slave inverter PMOS               2.52/0.15               matches turn-off to turn-on
Q inverter                        2.52/0.3, 2.52/0.15     falling share of the NMOS
Driver pull-ups                   4/0.15                  16-unit switch pair plus wire
Driver pull-downs, two stacked    1.2/0.15                sets the crossing
================================  ======================  ======================================

The pull-downs set the crossing. At 0.6 um they crossed at 94% of VDDD but made a slow fall whose
timing followed their threshold spread, and at 3 um the crossing fell to 80% at tt.

Without mismatch, the slave comes up low from a cold supply ramp with CLK low, so G is low at
power-up. The state comes from a race of small currents in the slave loop, and the gate load on the
slave node and on q_bar decides it. A wider slave inverter brought the slave up high in an earlier
revision (1.26/2.52 at ss_cold, 1.68/3.36 at tt and ss_cold), and so did the long Q NMOS on q_bar
before the slave pass gates were widened (see Attempt 4). With mismatch the race is decided by the
draw. In a scratch testbench of 64 latches with 30 fF on each gate, ramped with CLK and D low
(seeds 1 and 2), the number that came up high was:

=========  ==================  ==================
Corner     Attempt 4 (kept)    Attempt 2
=========  ==================  ==================
tt         2, 5                9, 15
ss_cold    25, 27              26, 25
ff_hot     0, 0                2, 3
=========  ==================  ==================

The first clock edge sets every cell, so the sizing only keeps the no-mismatch start that the
earlier revisions had. A defined state before the first edge would need a reset in the latch.

One latch driving unary cell 0 of the extracted array, 10 fF on each gate, CLK and D through
1 kOhm with 100 ps edges, the kit's load resistors and VDDD ramped from 0 in 100 ns with CLK low
(scratch testbench, run with signoff's model header of each corner and no mismatch). The turn-on
follows 10 ns off, as in the timing testbench. Delay is from CLK at half VDDD to the G/GB
crossing, with the latch of attempt 2 in brackets:

=========  ==================================  ===================  ==============
Corner     Delay (turn-on, turn-off)           Crossing             G after ramp
=========  ==================================  ===================  ==============
tt         316 ps, 321 ps (310, 324)           1.58 V, 88% (88%)    0 V
ss_cold    392 ps, 402 ps (395, 410)           1.51 V, 88% (88%)    0 V
ff_hot     271 ps, 275 ps (258, 273)           1.65 V, 87% (87%)    0 V
=========  ==================================  ===================  ==============

Turn-on leads turn-off by 4 to 10 ps against 14 to 16 ps with the latch of attempt 2.

The DAC rows hold with this latch (extracted array, ``signoff sim`` of each bench at tt):

====================  ==========  ============
Row                   Limit       tt
====================  ==========  ============
full_scale_current    1.8-2.2 mA  2.009
nyquist_sfdr          >= 55 dBc   57.84 (period means)
power                 <= 12 mW    4.76
ramp_settling         <= 0.5 LSB  0.0141
ramp_inl              <= 0.5 LSB  0.0318
====================  ==========  ============

The other corners of these benches were not run with this latch. The SFDR figures of this section
were read from the mean of each clock period, the definition used then. The largest spur of the
nyquist bench is bin 23 (57.84 dBc), and the second harmonic (bin 50) sits at 65.6 dBc. The latch
of attempt 2 gave 57.85 dBc and 4.71 mW, and that of attempt 3 52.47 dBc with the second harmonic
largest. The ramp's worst step is at the mid-scale carry (code 128). From the continuous output over
the same record, the kept latch reads 56.51 dBc with bin 23 largest (nyquist bench at tt of a later
revision, see Cell delays for the model). Attempts 2 and 3 were not rerun that way.

Attempts at the timing spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row array_sigma_t, at most 6.7 ps at every corner with seeds 1 and 2 (see Spread at the row):

- Attempt 1. The first testbench gave the cells unequal histories, 41.2 and 38.3 ps at tt.
- Attempt 2. Equal histories with the latch of the previous revision, 6.94 and 6.20 ps at ss_cold,
  missed with seed 1.
- Attempt 3. A wider latch, 4.91 ps at worst, but the nyquist SFDR fell to 52.47 dBc. Not kept.
- Attempt 4. Long NMOS devices in the slave and the Q inverter, 5.04 ps at worst. Kept.

Attempt 3, a wider latch, not kept
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A wider latch was tried against array_sigma_t: master output inverter 2/4, slave pass gate 2 um,
slave NMOS 1.26 um and driver pull-ups 6 um. On a scratch testbench with one latch driving unary
cell 0 of the extracted array (no mismatch) it gave the delays below, with the latch of attempt 2
in brackets:

=========  ===============================  ========================
Corner     Delay (rise, fall)               Crossing
=========  ===============================  ========================
tt         245 ps, 305 ps (311, 325)        1.64 V, 91% (88%)
ss_cold    305 ps, 384 ps (396, 411)        1.57 V, 92% (88%)
ff_hot     208 ps, 260 ps (258, 273)        1.72 V, 91% (88%)
=========  ===============================  ========================

It met the timing spread at every corner (4.09/3.69, 4.91/4.87 and 3.96/3.27 ps at tt, ss_cold and
ff_hot in the clean-clone CI run of 2026-12-20, extracted array) and every other row of that run but
one. The nyquist bench at tt read 52.47 dBc (period means) against at least 55, with the largest spur
the second harmonic (bin 50 of 256 for the tone in bin 103). The latch of attempt 2 gives 57.85 dBc and
4.71 mW in the same bench (``signoff sim signoff/arrimap.toml nyquist --corner tt``, extracted
array). The rising and falling delays moved 60 ps apart at tt against 14 ps, and a cell whose
turn-on and turn-off differ in delay adds an error at every change of code whose sign follows the
direction of the change, which appears at even harmonics. The wider latch is therefore not used.
The first step of attempt 4 showed that the gap comes from the faster slave write and slave NMOS,
not from the pull-ups.

Attempt 4, long NMOS devices, kept
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The driver stays as it was, with its pull-ups at 4 um. Each step was screened at ss_cold on the
single-latch scratch testbench above, here with the delay taken from the start of the clock
source's edge, about 55 ps before CLK reaches half VDDD. The steps with a row figure were also run
on ``signoff sim signoff/arrimap.toml array_timing --corner ss_cold --samples 2`` (extracted array).

======  =====================================  ====================  ==================
Step    Change from the latch of attempt 2     Turn-on, turn-off     sigma_t_ps, seeds
                                               (ps)                  1 and 2 (ps)
======  =====================================  ====================  ==================
(2)     none                                   450, 466              6.94, 6.20
a       master 2/4, slave pass 2, slave        397, 464              5.19, 5.03
        NMOS 1.26/0.15
b       master 2/4, slave pass 2               418, 459              not run
c       b, slave NMOS 1.68/0.3                 421, 476              not run
d       slave NMOS 1.68/0.3                    466, 492              5.69, 5.07
e       d, all four pull-downs 2.4/0.3         492, 533              not run
f       d, slave PMOS 2.52                     480, 466              not run
g       f, Q NMOS 2.52/0.3                     498, 476              not run
h       g, slave pass 2                        473, 473              not run
i       h, master 2/4 (kept)                   447, 458              5.04, 4.34
======  =====================================  ====================  ==================

- Step a is attempt 3 without its wider pull-ups. Its turn-on still led by 67 ps, as in attempt 3.
  The wider master inverter and slave pass gate alone (b) speed the turn-on by 32 ps and the
  turn-off by 7 ps.
- The long slave NMOS alone (d) meets the row at ss_cold, but the turn-on leads by 26 ps against
  16 ps.
- Longer pull-downs (e) slowed both edges and lowered the crossing to 1.47 V (86%), so the driver
  was left alone.
- The wider slave PMOS speeds the turn-off (f), the long Q NMOS cuts its falling share (g), and the
  wider slave write (h, i) brings both edges back near the delays of attempt 2, with turn-on 11 ps
  ahead.

A second scratch testbench gives each device's share of the spread. It puts 41 latches on the
unary cells of three extracted arrays, all clocked together with no mismatch: one nominal latch and,
for every device, one latch with its gate shifted by three threshold sigmas (the kit's formula for
that device) each way through a series source. The share is the difference of the two G/GB crossing
times over six. For the latch of attempt 2 it gives 4.30 ps on turn-on and 3.57 ps on turn-off
against 4.61 and 3.17 ps from the single-latch runs (see Latch sensitivity). Devices above 0.5 ps
at ss_cold:

==========================  ====================  ====================
Device                      Turn-on (ps)          Turn-off (ps)
==========================  ====================  ====================
Slave NMOS                  0.68 (3.20)           0.26 (0.29)
Slave PMOS                  0.01 (0.08)           1.44 (1.93)
Slave pass NMOS             0.35 (0.77)           0.60 (0.98)
Slave pass PMOS             1.09 (1.41)           0.04 (0.08)
Q inverter NMOS             0.06 (0.06)           0.48 (1.55)
G pull-up                   1.55 (1.55)           0.42 (0.48)
GB pull-up                  0.23 (0.23)           1.55 (1.58)
G upper pull-down           0.19 (0.17)           0.55 (0.58)
G lower pull-down           0.10 (0.10)           1.28 (1.31)
GB lower pull-down          1.50 (1.49)           0.09 (0.10)
CLK inverter NMOS           0.64 (0.67)           0.68 (0.73)
Latch, all devices          2.72 (4.30)           2.84 (3.57)
==========================  ====================  ====================

The figures are for the kept latch, with the latch of attempt 2 in brackets. The driver now carries
most of what is left. Its PMOS spread falls only with area, and a larger pull-up or pull-down moves
the crossing and the balance of the two edges.

Failures met in attempt 4:

- Slave up high at power-up (step g). The long Q NMOS added gate load on q_bar, and the slave came
  up high from the cold ramp at ss_cold without mismatch. The wider slave pass gates of step h
  brought it back low, and the kept latch comes up low at every corner.

Power
~~~~~

One latch with its cell and 10 fF on each gate, clocked at 100 MHz with D toggling at every edge
(the scratch testbench above, extracted array), draws 33.1 uW from VDDD at tt and 39.8 uW at ff_hot.
Twenty latches switching at every clock edge would take about 0.66 mW at tt and 0.8 mW at ff_hot,
inside the 1.5 mW of the power budget for latches, drivers and clock. The latch of attempt 2 drew
29.3 and 34.5 uW, and that of attempt 3 32.7 and 39.4 uW. The nyquist bench reads 4.76 mW at tt
against 4.71 mW with the latch of attempt 2.

Timing spread
~~~~~~~~~~~~~

The first timing testbench clocked every cell off at 2 ns and cell k on at 20 + 20k ns, so the off
time before each measured rising edge grew with k. While a cell is off, its switch drain sw_p creeps
up through the off output cascode's subthreshold current, and at turn-on the tail current must first
pull it down before the OUTP current rises. The rising delay therefore grew with the cell index, and
in the extracted array, whose switch drain tracks add about 60 fF to sw_p, the spread reached 41.2
and 38.3 ps at tt. The testbench now gives every cell the same history (see Mismatch), and the
history is measured on its own below.

History dependence
^^^^^^^^^^^^^^^^^^

Unary cell 0 of the extracted array with its latch, no mismatch, turned on after off times of 10 ns
to 2.56 us and off after on times of the same lengths (scratch testbench, signoff's model header of
each corner). Delay is from the clock edge to the half-way crossing of the OUTP current, and sw_p is
read just before the rising edge:

=========  ======================  ======================  ==============  ==================
Corner     Rise after 10 ns off    Rise after 2.56 us off  Per doubling    sw_p, 10 ns/2.56 us
=========  ======================  ======================  ==============  ==================
tt         606 ps                  713 ps                  13.4 ps         1.27 V / 1.47 V
ss_cold    674 ps                  770 ps                  12.0 ps         1.07 V / 1.23 V
ff_hot     570 ps                  698 ps                  16.0 ps         1.48 V / 1.72 V
=========  ======================  ======================  ==============  ==================

The table is for the latch of attempt 2. With the latch of attempt 3 the run at tt gives 552 ps
and 658 ps, the same growth of 106 ps, because the latch does not touch sw_p.

The rising delay grows with the logarithm of the off time, as the subthreshold charging of sw_p
does, by about 25 mV and 13.4 ps per doubling at tt. The falling delay stays within 1 ps of 459 ps
(tt) for every on time, because the testbench reads the OUTP current. The N side's drain sw_n creeps
up the same way while the cell is on (1.26 V after 10 ns, 1.46 V after 2.56 us at tt), so the OUTN
current should rise late after a long on time as well. That was not measured.

This is a code-dependent dynamic error of the DAC, not a mismatch. A unary cell that turns on after a
long idle time (2.56 us) switches 96 ps (ss_cold) to 128 ps (ff_hot) later than one that was off
for one sample. With I_u = 125.5 uA, 107 ps is 13 fC, or 1.7 LSB ns, so a cell's step after a long idle
carries about 0.17 LSB less charge in its first 10 ns sample than after a short one. The sensor reads
each cell's delay under the history of its measurement pattern, and this error moves with the data.
A keep-alive current in each switch half that holds sw_p at its on level would remove it, but that is
a change of the drawn array and was not simulated.

Latch sensitivity
^^^^^^^^^^^^^^^^^

With equal histories, the row still missed at ss_cold with the latch of attempt 2 (6.94 ps, seed 1).
The same deck with the latch's mismatch removed (mult of every latch device at 1e6, run directly in
ngspice) gave 3.39 ps rising and 2.12 ps falling, so the latch carried most of the rising spread.

A scratch testbench (one latch on cell 0 of the extracted array, the testbench's equal history,
ss_cold, no mismatch) shifts the gate of one latch device at a time by three times its kit threshold
sigma through a series source and takes the change of both delays, divided by three, as that
device's share. The shares add in quadrature to the latch's own sigma. With one-sigma shifts the
changes were buried in the timestep noise (about 1 ps, and not monotonic with the shift), so the
final runs use three sigma and trtol=1.

==========================  ====================  ====================
Device                      Rising (ps)           Falling (ps)
==========================  ====================  ====================
Slave NMOS                  3.55 (1.61)           0.09 (0.05)
Slave PMOS                  0.16 (0.11)           1.83 (2.24)
Slave pass PMOS             1.57 (1.01)           0.14 (0.10)
G pull-up                   1.56 (0.88)           0.14 (0.13)
GB lower pull-down          1.56 (0.96)           0.04 (0.04)
GB pull-up                  0.03 (0.04)           1.64 (0.99)
Q inverter NMOS             0.05 (0.02)           1.42 (1.67)
CLK inverter NMOS           0.89 (0.84)           0.65 (0.83)
Latch, all devices          4.61 (2.47)           3.17 (3.20)
==========================  ====================  ====================

The figures are for the latch of attempt 2, with the latch of attempt 3 in brackets. The rising edge
depends on the slave NMOS (0.84/0.15, 24 mV sigma with the kit's scale factor), which pulls q_bar down, on the slave
write, and on the G pull-up and the GB pull-down that follows it. A larger master inverter and slave
pass gate alone (2/4 and 2/2) took the rising share to 3.92 ps. Widening the slave NMOS to 1.26 and
the driver pull-ups to 6 um as well took it to 2.47 ps. Four other variants (a buffer between q_bar
and the G driver, a wider master keeper, a separate inverter to write the slave, wider pull-downs)
were screened only with one-sigma shifts, inside the timestep noise, and are not used.

Spread at the row
^^^^^^^^^^^^^^^^^

array_timing with two samples on the extracted array, latch and bias on their schematics,
``signoff sim signoff/arrimap.toml array_timing --corner C --samples 2``:

==================================  ==============  ==============  ==============
Figure (seed 1, seed 2)             tt              ss_cold         ff_hot
==================================  ==============  ==============  ==============
First testbench, attempt 1          41.2, 38.3      25.5, 24.4      5.7, 37.6
Equal history, attempt 2            5.38, 5.12      6.94, 6.20      4.47, 4.17
Rising / falling                    5.38 / 3.05,    6.94 / 4.12,    4.47 / 2.81,
                                    5.12 / 3.72     6.20 / 4.95     4.17 / 3.06
Mean delay rise/fall (ps)           600/457         669/529         566/420
Equal history, attempt 3            4.09, 3.69      4.91, 4.87      3.96, 3.27
Rising / falling                    4.09 / 2.99,    4.91 / 4.07,    3.96 / 2.88,
                                    3.69 / 3.41     4.31 / 4.87     3.27 / 3.21
Mean delay rise/fall (ps)           547/442         593/506         526/410
Equal history, attempt 4            4.18, 3.79      5.04, 4.34      3.77, 3.09
Rising / falling                    4.18 / 2.73,    5.04 / 3.13,    3.77 / 2.49,
                                    3.79 / 3.37     4.15 / 4.34     3.09 / 2.89
Mean delay rise/fall (ps)           607/455         667/521         580/422
==================================  ==============  ==============  ==============

The row's bound is 6.7 ps. The first line is from the project's results table (clean-clone CI run).
The attempt 3 rows are from the clean-clone CI run, and the attempt 2 and attempt 4 rows from
``signoff sim`` at each corner. The latch of attempt 2 missed at ss_cold with seed 1 (6.94 ps), and
the kept latch of attempt 4 meets the row at every corner, 5.04 ps at worst (ss_cold, seed 1).

The one to six cells per run that stood 20 to 42 ps from their array's median in the first
testbench are gone with equal histories. The largest deviation from a median is now 15 ps with the
latch of attempt 4, 21 ps with that of attempt 2 and 13 ps with that of attempt 3 (ss_cold, seed 1),
about three sigma. Which draw set the
outliers under unequal histories was not isolated.

Mixer
-----

- Loads are 2 kOhm res_high_po from MEASP and MEASN to VDDA, with 25 pF MIM coupling caps to the
  plates.
- Each commutating switch is nfet_01v8_lvt 40/0.35, about 60 Ohm at every corner with the plates at
  0.6 V. The TIA input is a gate, so this is the whole series resistance.
- Each LO is buffered by two inverters from VDDD.
- While SENSE_EN is low, nfet_01v8_lvt 4/0.35 switches hold both plates at VCM.
- The LO harmonics of the commutated current return through a 10 pF capacitor across each TIA's
  inputs (see TIA), not through the TIA's loop.
- The 25 pF coupling capacitors against the 2 kOhm loads cost about 8% of the ideal conversion gain
  and give about 7 degrees of rotation, even behind an ideal virtual ground (see Sensor chain).

TIA common mode and input pair
------------------------------

The TIA input common mode equals its output common mode and the mixer plate level, all set by VCM.
We fixed the input pair and VCM with a DC sweep at ss_cold (``benches/tia_sweep.sp``). The sweep holds
each candidate pair at its TIA bias (94 uA over 12 fingers) above its own tail, and one mixer switch
finger with both ends at VCM and its gate at VDDD. It needs at least 0.15 V of tail margin and 0.25 V
of switch overdrive.

=====================================  ==============  ==============
Figure at ss_cold (schematic)          VCM = 1.00 V    VCM = 0.60 V
=====================================  ==============  ==============
nfet_01v8_lvt pair, tail margin        245 mV          -72 mV
pfet_01v8_lvt pair, tail margin        -73 mV          287 mV
Mixer switch overdrive                 -33 mV          415 mV
Mixer switch Ron (40/0.35)             1.7 kOhm        61 Ohm
=====================================  ==============  ==============

An NMOS pair at 1.0 V has tail margin, but the mixer switch does not turn on at ss_cold, because its
threshold with the source at 1.0 V is 0.74 V against 0.71 V of gate drive. Both limits hold at ss_cold
only for VCM between 0.40 V and 0.75 V with an lvt PMOS pair in its own well. We chose VCM = 0.6 V.
The ramp window (VRST to VRST + 440 mV at least) then sits at about 0.38 V to 0.82 V, so the
comparators have a PMOS input pair.

TIA
---

The TIA is a two-stage Miller amplifier: a folded cascode followed by a common-source stage on each
side. The feedback current through Rf comes from the second stage, so the input impedance is no
longer the input pair's 2/gm but Rf and the second stage's output resistance over the open-loop
gain, one or two ohms.

- First stage: pfet_01v8_lvt input pair (8 fingers of 8/0.5 per side, well tied to the tail) on a
  PMOS tail of 14 units (110 uA). Each fold node sinks ten units of nfet_01v8 3/2, two fixed and
  eight steered by the common-mode loop, and the cascode branch carries three PMOS source units
  (23 uA).
- Second stage: an nfet_01v8 driver (four fingers of 5/1) per side with eight PMOS source units
  (63 uA) as its load. The first stage sits at the drivers' gate level, 0.7 to 0.8 V, well inside
  its output range.
- Miller compensation from each first-stage output to the output that it drives: 1.4 pF MIM in
  series with about 5 kOhm of res_high_po (0.69/10), which moves the zero into the left half
  plane. The single stage's 1 pF output capacitors are gone.
- All currents are mirrored from VBT/VBF in counts of one pfet_01v8 8/1 unit. Each bias sink has an
  enable switch in series, and the bias nodes are parked at VDDA or VSS while SENSE_EN is low, so
  the TIA draws nothing when idle.
- Rf = 50 kOhm res_high_po (0.69/105) and Cf = 2 pF MIM on each side, and a 10 pF MIM capacitor
  (five 31.47 x 31.47 um plates) across the inputs. The capacitor takes the LO harmonics of the
  commutated current, which lowers the feedback factor at high frequency to Cf/(Cf + 2·C_bb) and
  leaves Rf·Cf and the DC offset gain as they were.
- Common mode: two 250 kOhm res_high_po resistors (0.69/525) from OUTP and OUTN to a sense node,
  each bypassed by 0.8 pF of MIM (20 x 20 um), average the outputs. A pfet_01v8_lvt pair (6/2, nine
  fingers on the sense node and eight on VCM, 63 uA) compares the average with VCM. Its diode of
  four units drives the eight steered sink units on each side, so the loop runs through both stages
  and sets the first stage's level as well. An output common mode above VCM lowers vcmfb, which
  raises the first stage and lowers the outputs.
- Nine fingers against eight on the sense side cancel the loop's systematic offset, which put the
  outputs 10 to 12 mV below VCM with eight against eight. The outputs sit 0.2 to 6.5 mV above VCM
  over the corners.

Output common-mode sensing
~~~~~~~~~~~~~~~~~~~~~~~~~~

The common mode is sensed at the outputs so that each TIA's inputs can follow the mixer plates. The
I and Q TIAs share the plates through the commutated 25 pF capacitors, which pass DC current between
the two TIAs' inputs. The previous cell sensed its common mode at its inputs and held them at VCM
plus its own offset. A difference between the I and Q loops' offsets then drove DC current through
the plates, and Rf turned it into an output common-mode shift about 13 times larger, up to 80 mV
above VCM in one draw (see Design failures). With output sensing the same current only moves the
inputs, and the outputs stay within 11.2 mV of VCM in every draw of the window testbench (see
Mismatch).

The sense resistors load each output by 250 kOhm beside Rf, which costs about 4 dB of DC gain
(vg_ohm 1.57 against 1.35 Ohm at tt) and nothing that the chain gain shows. They carry no supply
current, so the TIA still draws nothing while SENSE_EN is low (see Results). The bypass capacitors
keep the sense node on the outputs above about 1 MHz, where the resistors alone would form a pole
with the pair's gates inside the common-mode loop's crossover. Resistors give an average that
stays exact at full differential swing, where a differential difference pair at the outputs would,
by a square-law estimate, shift the sensed level by tens of mV at 0.2 V per side.

Only two sink units per side are fixed, fewer than the three source units, so that the amplifier
has no latched state. With the pair cut off (inputs near VDDA) the fixed sinks alone then pull less
than the sources give, the first stage rises and the outputs fall. With nine fixed units, as in the
single stage, the operating point came out latched with the inputs and outputs at VDDA.

The sinks dominate the noise of a folded cascode. At L = 1 um and eleven units per side they gave
about three quarters of the output noise at ff_hot, thermal and flicker alike, so the sink unit is
now 3/2 and the cascode branch carries three units instead of five.

Testbench
~~~~~~~~~

The tia testbench measures the loop gain by Tian's double injection at the outputs, differential
and common mode, with LO0 held high (mixer conducting) and with every LO low (mixer open). Rf, Cf
and the sense network sit inside the cell, so the testbench opens them with ``alter`` and closes
the loop through copies of the same devices behind the injection sources. The sense copies drive
the sense pair's gate inside the cell by its node name. The copies must be kept equal to the cell.
Every common-mode path crosses the outputs, so the common-mode loop is measured there.

A break at the sense pair's gate alone does not measure the loop. It leaves a second common-mode
path closed, from the outputs through Rf to the inputs and through the input pair's tail to the
first stage, and that path is regenerative, because a higher input common mode takes current from
the pair. With the sense node frozen the amplifier latches with its outputs at VDDA, and in a
scratch copy of the tia testbench at tt the return ratio at the gate read -119 at 10 Hz (phase
-180 degrees), an open loop with a right-half-plane pole. The loop as a whole is stable, as the
break at the outputs shows.

The noise figure is the differential output noise from .noise referred to the input through the
1 kHz transimpedance. It is an estimate, because ngspice has no periodic noise analysis, and it
leaves out the load noise near the LO harmonics that the commutation folds to baseband. vg_ohm is
the differential input voltage per unit of DC input current, and the swing figures repeat it with
4 uA, which moves each output about 0.2 V, together with the saturation margins of the driver on
the low output and the load on the high output. out_cm_mv is the output common mode minus VCM at
the operating point.

Results
~~~~~~~

tia testbench, schematic (``signoff sim signoff/arrimap.toml tia --corner C``). The phase margins
are given with the mixer conducting and open. The output sense rows are the cell of this revision.
The input sense rows are the two-stage cell before it, which sensed the common mode at its inputs,
and the single-stage rows the cell before that.

==================================  ============  ============  ============
Figure                              tt            ss_cold       ff_hot
==================================  ============  ============  ============
pm_deg, output sense                90.6 / 77.5   97.0 / 82.7   82.0 / 71.7
cm_pm_deg, output sense             73.7 / 83.2   79.6 / 81.7   65.1 / 75.1
dc_gain_db, output sense            105.2         107.9         101.1
vg_ohm, output sense                1.57          1.21          2.32
vg_swing_ohm, output sense          1.58          1.22          2.35
Output margin low / high (mV)       258 / 834     311 / 691     198 / 984
out_cm_mv, output sense             +4.0          +0.2          +6.5
Tail margin (mV)                    535           248           840
idd_ua, output sense                370           350           385
noise_in_na, output sense           5.33          4.27          6.88
pm_deg, input sense                 92.4 / 80.2   99.0 / 85.6   83.6 / 74.2
cm_pm_deg, input sense              95.6 / 83.6   112.7 / 80.8  80.3 / 75.0
dc_gain_db, input sense             109.4         111.7         105.8
vg_ohm, input sense                 1.35          1.05          1.97
Output margin low / high, input     281 / 813     329 / 675     225 / 958
Output CM minus VCM, input          +25.7         +16.9         +32.7
idd_ua, input sense                 370           350           384
noise_in_na, input sense            5.60          4.54          7.13
pm_deg, single stage                90.4 / 80.2   93.1 / 81.3   88.3 / 79.1
cm_pm_deg, single stage             90.0 / 86.2   90.6 / 86.6   89.6 / 86.1
vg_ohm, single stage                4094          3688          4610
Output CM minus VCM, single         +40.9         +35.0         +49.0
Tail margin, single stage           490           206           789
idd_ua, single stage                232           219           241
noise_in_na, single stage           4.62          3.82          5.70
==================================  ============  ============  ============

In scratch copies of the same runs with added measures (ngspice run directly on the testbench's
decks), the differential loop crosses at 3.9 to 6.2 MHz, its phase stays above -155 degrees below
the crossover and its gain margin is at least 31 dB. The common-mode loop crosses at 19.6 to
29.8 MHz with the mixer conducting and at 22.7 to 44.4 MHz with it open. Its gain margin is smallest
with the mixer open, 4.4 dB at ss_cold (7.1 dB at tt, 10.0 dB at ff_hot), as with input sensing,
and 7.5 to 12.1 dB with the mixer conducting. Its lowest phase margin, 65.1 degrees at ff_hot with
the mixer conducting, is 15 degrees below that of input sensing, whose loop crossed at only 2.5 to
3.1 MHz behind the plates' capacitance. With SENSE_EN low the TIA draws 82 pA at tt, 73 pA at
ss_cold and 312 pA at ff_hot (scratch copies of the tia testbench, average over the last 0.5 us of
a 2 us transient).

The cell in the sensor testbenches, one bench at one corner at a time (``signoff sim
signoff/arrimap.toml BENCH --corner C``). sensor_offsets and kick simulate the schematic, and chain
and sense the extracted array with the other cells as schematics.

==============================  ==============  ==========  ============  ============  ============
Figure                          Bench           Limit       tt            ss_cold       ff_hot
==============================  ==============  ==========  ============  ============  ============
sigma_room_pct, seeds 1, 2 (%)  sensor_offsets  >= 1.65     2.55, 2.43    2.23, 2.11    2.82, 2.96
Q gain (mV/uA)                  chain                       40.77         45.01         35.82
Rotation (deg)                  chain                       7.08          5.71          8.96
kick_mv (mV)                    kick            <= 0.5      0.176         0.199         0.067
vcm_above_vrst_mv               kick            >= 192      217.5         237.0         196.2
reach_above_vcm_mv              kick            >= 192      319.2         219.1         432.7
skew_ps                         sense           15 to 25    19.86         21.92         17.78
dvq_mv                          sense           >= 3        11.26         12.43         10.08
code_dq (counts)                sense           >= 4        8             8             8
ramp_span_mv                    sense           >= 440      536.8         456.2         629.1
saturated                       sense                       0             0             0
==============================  ==============  ==========  ============  ============  ============

Every row is met. code_dq fell from 10 and 16 counts at tt and ss_cold with input sensing (CI run
of the previous revision) to 8, while dvq_mv stayed within 1.3%. The counts move on a grid of two,
set by the comparators deciding at the LO edges, and not by the TIA's gain (see Sensor chain).

Design attempts for the two-stage TIA, schematic, each in copies of the tia testbench's runs at the
three corners with the cell replaced:

- Attempt 1: the first stage kept, nine fixed and two steered sink units, the sense pair's diode
  swapped to match the extra inversion. The operating point latched with inputs and outputs at VDDA
  at every corner (see above).
- Attempt 2: four fixed and seven steered units, Cc 1.4 pF, 6 fingers in the pair. vg_ohm 1.8 to
  3.5, phase margins at least 65 and 74 degrees, but noise_in_na 9.39 at ff_hot against 10, with the
  sinks first.
- Attempt 3: Cc 2.7 pF to narrow the noise bandwidth. Noise fell to 6.95 nA at ff_hot, but pm_deg
  fell to 56 degrees there, because the crossover moved into the dip of the feedback factor between
  its pole at 1/(2π·Rf·(Cf + Cin)), about 0.14 MHz, and its zero at 1/(2π·Rf·Cf), 1.6 MHz.
- Attempt 4: sinks at L = 2, three source units, 8 fingers in the pair, tail of 14 units. Noise
  6.9 nA at ff_hot, but cm_pm_deg 58.8 with the mixer open, since eight steered units from a diode
  of two raise the common-mode loop gain and load vcmfb.
- Attempt 5: a sense pair of 63 uA into a diode of four units, single 6/1 fingers, Rz about 5 kOhm.
  Every margin at least 72.8 degrees and noise at most 7.1 nA. Its common-mode offset moved the
  sensor window at ss_cold (see Design failures), so the sense pair was widened to four fingers of
  6/2 per input and eight on VCM.
- Attempt 6: that cell put the outputs 10 to 12 mV below VCM. The sense testbench at ff_hot then
  converted only to count 75 to 80, so its ramp span measure (counts 5 to 85) failed and no sense
  row was measured there. The VCM side went to six fingers. A diode of three or two units instead
  gave +54 or +122 mV at tt but cm_pm_deg down to 55 and 41 degrees. Six fingers was the input
  sense cell in the table, which missed sensor_window_room (see Mismatch).
- Attempt 7: the common mode sensed at the outputs through two 250 kOhm resistors with 0.8 pF
  bypass, a balanced pair of eight fingers on each side. The outputs sat 10.3, 12.0 and 10.7 mV
  below VCM (tt, ss_cold, ff_hot), with cm_pm_deg 74.5 / 84.3 degrees at tt, 80.7 / 83.8 at
  ss_cold and 66.0 / 76.1 at ff_hot (the last two from ngspice run directly on the testbench's
  decks).
- Attempt 8, kept: nine fingers on the sense side. The outputs sit +4.0, +0.2 and +6.5 mV from VCM,
  and the phase margins moved by at most 1.2 degrees. This is the output sense cell in the table.
- Attempt 9, not kept: the bypass capacitors varied at ff_hot and ss_cold, with the cell and its
  copies in the testbench changed. cm_pm_deg with the mixer conducting read 38.7 and 60.5 degrees
  (ff_hot, ss_cold) at about 0.05 pF, 65.3 and 84.0 at 0.2 pF, 66.9 and 83.3 at 0.4 pF, 63.7 and
  76.8 at 1.4 pF and 62.9 and 75.2 at 2 pF. Too little bypass leaves the resistors' pole with the
  gates inside the crossover, and more bypass raises the loop's gain above 10 MHz. The 0.8 pF of
  the cell is within 2 degrees of the best.
- Attempt 10, not kept: about 2 kOhm of res_high_po (0.69/4) in each source of the sense pair. The
  common-mode loop's margins rose to 70.6 / 78.9 degrees at ff_hot, 79.4 / 88.4 at tt and
  85.9 / 95.6 at ss_cold, but the outputs moved to -0.9, -5.6 and -23.9 mV from VCM (ff_hot, tt,
  ss_cold), because the lower gain magnifies the loop's systematic current error. With 4 kOhm
  (0.69/8) ss_cold reached -65.8 mV. The margin at ff_hot is met without it, so the cell keeps the
  plain pair.

Sensor chain
------------

The chain testbench (``benches/chain.sp``) holds the bias, the array with cell 0 steered into MEASP
and the reference into MEASN, the mixer, both TIAs and the four comparators idle as their load. A
differential test current of 1 uA amplitude at 25 MHz flows from MEASN to MEASP through 1 MOhm and
10 fF of its own, peaking in the middle of the LO90 window (40.4 ns), and its sign is flipped at
1.02 us. The Q conversion gain is half the change of VQP - VQN between the last five LO periods of
each half, per uA. The ideal, a 25% mixer into a perfect virtual ground, is 2·Rf·sqrt(2)/pi = 45.0
mV/uA.

Q conversion gain, chain testbench on the extracted array (``signoff sim signoff/arrimap.toml chain
--corner C``). The Rf row is one res_high_po 0.69/105 with 0.6 V across it, from an operating point
with each corner's models.

=========================================================  ========  ========  ========
Figure                                                     tt        ss_cold   ff_hot
=========================================================  ========  ========  ========
Q gain, single-stage TIA (mV/uA)                           25.41     29.86     20.59
Change from tt, single stage                                         +17.5%    -19.0%
Q gain, two-stage TIA (mV/uA)                              40.66     44.99     35.76
Change from tt, two-stage                                            +10.6%    -12.1%
Ratio to 45.0 mV/uA, two-stage                             0.903     0.999     0.794
Rf (kOhm)                                                  49.98     54.83     44.74
Change from tt, Rf                                                   +9.7%     -10.5%
Rotation, two-stage (deg)                                  6.95      5.64      8.86
I output, two-stage (mV/uA)                                4.96      4.44      5.57
Q input DC, two-stage (uV per uA)                          0.97      2.17      1.00
Q gain, output sense (mV/uA)                               40.77     45.01     35.82
Change from tt, output sense                                         +10.4%    -12.1%
Ratio to 45.0 mV/uA, output sense                          0.905     1.000     0.796
Rotation, output sense (deg)                               7.08      5.71      8.96
I output, output sense (mV/uA)                             5.07      4.50      5.65
Q input DC, output sense (uV per uA)                       0.56      1.72      0.70
=========================================================  ========  ========  ========

The output sense rows are the TIA of this revision, which senses its common mode at its outputs.
The two-stage rows are the cell before it, which sensed it at its inputs, at tt and ff_hot. At
ss_cold they are from the cell of attempt 5, whose sense pair had a single 6/1 finger on each input
and two on VCM. That cell gave 40.73 mV/uA at tt against 40.66 for the input sense cell.

On the schematic array the single stage gave 26.64, 31.27 and 21.57 mV/uA, and the first circuit,
before the baseband capacitor, 20.59 mV/uA at tt.

Cause of the loss in the single stage. We checked it on the chain testbench at tt on the extracted
array, with the TIA cell replaced in scratch copies of the same run (not kept):

- The Q TIA inputs carried 1.085 mV of differential DC per uA of test current, 0.117 mV at 2fm and
  0.014 mV at 4fm (ngspice fourier over the last LO period). The Q output was 25.41 mV, so the
  baseband current was 0.254 uA and the TIA's DC input impedance 4.27 kOhm differential, about the
  two 2 kOhm loads.
- A behavioural single-stage amplifier of gm = 0.49 mS per side with Rf, Cf and the baseband
  capacitor of the kit gave 25.36 mV/uA, against 25.41 for the transistors.
- An ideal voltage amplifier of gain 1e5 with the same Rf, Cf and capacitor gave 41.42 mV/uA (92%)
  with 7.1 degrees of rotation. This is the ceiling of the present mixer and coupling network. The
  remaining 8% and the rotation come from the 25 pF coupling capacitors and the 2 kOhm loads, not
  from the TIA.

With the two-stage TIA the Q inputs carry under 1 uV of DC per uA and 0.16 mV at 2fm (fourier in
a scratch copy of the tt run with a cell close to attempt 5), which the baseband capacitor takes, and the gain is within 2% of the ideal-amplifier ceiling. It now moves
over the corners nearly as Rf does: the coupling network adds about 1% at ss_cold and 1.6% at
ff_hot. The rotation grew from 2.4 to 7.0 degrees because the coupling network's phase is no longer
masked by the TIA. It is common to every cell and changes no sort.

The absolute Rf spread stays in the analog figure. The test current comes from IREF, a bench
current, so a gain in mV per uA is a resistance and cannot become a ratio of two resistors of the
same kind inside the sensor. It could cancel in counts only if the ramp current were set by a
voltage over a resistor of the same kind, which is a change to the ramp and the bias block and was
not made.

The skew scale is the ideal 4·Rf·I_u·fm = 0.6275 mV/ps scaled by the tt chain gain against its
ideal: S = 0.6275 x 40.765 / 45.0 = 0.5684 mV/ps, from the chain run at tt on the extracted array
with the TIA of this revision, which senses its outputs. The sense run is not used to set it. With
the TIA that sensed its inputs it was 0.6275 x 40.663 / 45.0 = 0.5670 mV/ps, and with the single
stage 0.6275 x 25.405 / 45.0 = 0.3543 mV/ps. The skew figures below were computed with 0.5670,
which reads 0.25% (0.05 ps) higher than S of this revision.

Sense testbench, extracted array (``signoff sim signoff/arrimap.toml sense --corner C``, four
processes, one corner at a time). The output sense columns are the TIA of this revision. The input
sense columns are the cell before it, from the clean-clone CI run before the latch was taken back,
which also had the wider latch of attempt 3 (see Latch).

===================  ============  ==========  ==========  ==========  ==========  ==========  ==========
Figure               Limit         tt          ss_cold     ff_hot      tt          ss_cold     ff_hot
                                   output      output      output      input       input       input
===================  ============  ==========  ==========  ==========  ==========  ==========  ==========
skew_ps              15 to 25      19.86       21.92       17.78       20.1        22.1        17.7
dvq_mv               >= 3          11.26       12.43       10.08       11.41       12.53       10.02
dvq_chopped_mv                     11.26       12.43       10.09
code_dq (counts)     >= 4          8           8           8           10          16          8
ramp_span_mv         >= 440        536.8       456.2       629.1       537         456         629
vq_idle_mv                         -2.57       -2.56       -2.32
vq_chop_offset_mv                  0.010       0.068       0.011
saturated                          0           0           0           0           0           0
CPU minutes                        89.7        91.8        88.0
===================  ============  ==========  ==========  ==========  ==========  ==========  ==========

The CPU minutes are the user time of the ``signoff sim`` command with its four ngspice processes,
about 22 to 23 minutes each, and 23 to 28 minutes of wall time a corner.

The clean-clone CI run of this revision, with device bypass in the sense bench (``.ci/run``,
extracted array), read skew_ps 20.29, 22.10 and 17.80, dvq_mv 11.53, 12.56 and 10.12, code_dq 16,
16 and 8, and ramp_span_mv 534.3, 455.0 and 624.4 (tt, ss_cold, ff_hot). Beside the single runs
above, taken without bypass, dvq_mv is 0.4 to 2.4% higher and the ramp 0.3 to 0.8% lower. code_dq
moved from 8 to 16 at tt and ss_cold for nearly the same voltages, which is the grid of two
described under Open items.

The skew estimate follows the gain over the corners, as expected from Rf. ss_cold reads 21.9 ps and
ff_hot 17.8 ps, inside the 17 to 23 ps aimed at, ff_hot by 0.8 ps. The unskewed run already reads
about -2.5 mV on Q (about 4 ps). It changes sign with the chopped drive, so it is a real difference
between cell 0 and the reference in the extracted array and not an offset, and the
skewed-minus-unskewed figures remove it.

code_dq fell from 10 and 16 counts to 8 at tt and ss_cold with the output sense cell, while dvq_mv
moved by 1.3% at most. We looked at it in scratch copies of the skewed ss_cold run with chop low,
one with each TIA cell, run directly in ngspice with the TIA outputs written out.

- Every LO edge falls on a comparator clock edge. The TIA outputs jump in common mode at each edge,
  and with an edge every 10 ns they carry about ±50 mV of common-mode ripple at 50 MHz. At the
  clock edges the Q outputs sit alternately about 57 mV below and 37 mV above their mean, and the I
  outputs the other way round. VQP - VQN stays within 0.7 mV of its mean throughout.
- Both cells show the same ripple, within about 10 mV, so it is not set by the common-mode sensing.
- A comparator therefore flips only at counts where its output is in the low half of the ripple,
  every other count. Every reading of qp - qn and ip - in in the sense runs is even, and a reading
  is quantised to two counts (3.6 mV at ss_cold).
- Where a reading falls on that grid depends on the outputs' common mode, which moved by about
  13 mV between the two cells. In this revision's ss_cold run all four Q readings rounded towards
  zero (4 and -4 for ±5.5 counts before the conversion, 0 and 0 for ±1.5), which gives 8 against
  about 14 from the voltages before the conversion. The scratch copy of the same run with more
  vectors saved read 6 in place of 4, so a reading moves by two counts with the simulator's steps
  alone.

Ramp
----

The ramp is a 4.6 pF MIM capacitor (cap_mim_m3_1, 48 x 48 um) charged by one pfet_01v8 W=1
L=4 at VBR (0.98 uA). An nfet_01v8 switch (W=4 L=0.15) holds RAMP at VRST while RAMP_RST is high,
and the source current is steered to VSS meanwhile, so it never flows into VRST. At L = 4 um the
source current moves only 0.35% over the window (0.45% at ss_cold), so it has no cascode. The
capacitor follows the cap corner while the current does not, so the slope moves with the corner.
ss_cold sets the size, because the MIM is 11% high there, the VBR current is 3.9% low, and VRST sits
furthest below VCM.

The kick testbench (``benches/kick.sp``) runs its own ramp with the bias block and four comparators
and prints the rise over counts 5 to 85, scaled to 256 counts. It is the shortest testbench of the
ramp and the comparators.

The window must cover VCM +- 192 mV at every corner. The rows window_below_vcm and
window_above_vcm take VCM - VRST and the ramp's reach above VCM from the kick testbench, and the
ramp_window row holds the rise at 440 mV or more, which the window-room figure takes as the window.
Figures from ``signoff sim signoff/arrimap.toml kick --corner C`` (schematic):

=========  ===================  ==============  ==============  ===================
Corner     Span in 256 counts   mV per count    VCM - VRST      Reach above VCM
=========  ===================  ==============  ==============  ===================
tt         537 mV               2.10            217.5 mV        319.3 mV
ss_cold    456 mV               1.78            237.0 mV        219.1 mV
ff_hot     629 mV               2.46            196.2 mV        432.7 mV
=========  ===================  ==============  ==============  ===================

The first ramp (5.4 pF, VRST 192 mV below VCM at tt) spanned 462, 392 and 543 mV. It met the 384 mV
that ramp_window asked then, but VCM sat 212 mV above VRST at ss_cold, so the ramp reached only
176 mV above VCM there, and VRST sat only 175 mV below VCM at ff_hot. The string drop and the
capacitor were changed together, and the two window rows were added with them.

Comparator
----------

The comparator is a StrongARM latch with a pfet_01v8_lvt input pair (W=2 L=0.5, two fingers), a
PMOS tail (W=4) on the inverted clock and four NMOS reset devices, followed by two inverters per
side into a NOR SR latch. The inputs sit between 0.35 V and 0.9 V over the corners, where an NMOS
pair cannot work at ss_cold and a pfet_01v8 pair is off at 0.9 V (a pfet_01v8 pair of the same size
decided only at 0.4 V at ss_cold in a scratch run). A ``.nodeset`` inside the cell starts the SR
latch with OUT low.

Each input device has a neutralising copy of the same size whose source and drain sit on a node
driven from the inverted clock. The input pair's channel forms in every evaluation and vanishes in
reset, so each input gave up about 3 fC at one edge and took it back at the next. The copy has its
channel in reset and not in evaluation, so it moves the opposite charge, and both follow the input
level in the same way (the channel charge of either is set by VDDD minus the input minus the lvt
threshold). The copy's driver has a weak pull-down (0.42/0.6), because the pair's channel fills
only as dp and dn rise. Both inputs carry a copy, so that the ramp and the TIA output see the same
charge and the comparator stays symmetric.

The latch devices are well above minimum size (PMOS W=4, NMOS W=2, L=0.15). At minimum size the
PMOS latch pair gave about 9 mV rms of input offset at tt and the NMOS pair about 10 mV at ff_hot,
more than the input pair. The pair's own share is about 6 to 8 mV rms at 2 um2 a device (the kit's
lvt mismatch is 10.9 mV um).

Decisions at +-1 mV (schematic, scratch testbench, each input through 1 kOhm and 1 pF, 20 ps maximum
step, INP stepped between +1 mV and -1 mV every clock so that every decision changes OUT):

=========  ==========================  ======================  =========================
Corner     Input levels (V)            Decisions correct       Slowest CLK to OUT (ns)
=========  ==========================  ======================  =========================
tt         0.35, 0.6, 0.9              30 of 30                0.99
ss_cold    0.35, 0.4, 0.6, 0.8, 0.9    50 of 50                2.14
ff_hot     0.35, 0.6, 0.9              30 of 30                0.70
=========  ==========================  ======================  =========================

The supply current with the clock stopped is leakage only (0.04 nA at ss_cold, 1.4 nA at tt and
0.23 uA at ff_hot, about as in the first comparator), so the comparator still draws no static
current and needs no enable.

Input offset from a scratch testbench of 16 comparators, each its own draw, bisected to 0.05 mV
against an input held through 1 kOhm and 1 pF (schematic, seeds 11, 12 and 13, 48 comparators at
each corner):

=========  ==================  ==================
Corner     First comparator    This revision
=========  ==================  ==================
tt         20.7 mV rms         7.5 mV rms
ss_cold    17.8 mV rms         8.3 mV rms
ff_hot     29.4 mV rms         7.3 mV rms
=========  ==================  ==================

The four comparators load the ramp more than before, so its rise over 256 counts in the kick
testbench fell from 462 to 456 mV at tt, from 392 to 388 mV at ss_cold and from 543 to 535 mV at
ff_hot. ss_cold then kept 3.6 mV over the 384 mV that the ramp_window row asked at the time, which
is why the pair was not made larger (see the attempts below). The ramp was resized afterwards (see
Ramp). The sense testbench, which carries that row, has not been run
with this comparator. The chain testbench at tt still reads 25.405 mV/uA with it as the TIAs' load
(``signoff sim signoff/arrimap.toml chain --corner tt``, extracted array).

Once the latch regenerates, its growing mode has a time constant of about 30 ps. The trapezoidal
rule reverses such a mode when the step exceeds twice that, so decisions within 1 mV depend on the
simulator step. With a 0.1 ns maximum step a band of wrong decisions up to 0.5 mV wide remained in
the first comparator, and a 20 ps step removes it. The sense testbench does not limit the step, to
keep its run time, so its counts can be off by a fraction of a count. code_dq is a difference of
counts, so a common error cancels.

Kick
~~~~

The kick testbench holds both TIAs at fixed outputs (about 0.9 uA through 1 MOhm into each input,
VQP - VQN near 90 mV) and clocks the four comparators against the ramp. kick_mv is the largest
departure of any TIA output, taken 0.2 ns before each comparator clock edge, from its level over
the 100 ns before the conversion. kick_peak_mv is the largest departure at any time and
kick_dq_mv the largest departure of VQP - VQN. vcm_shift_mv is the largest departure of VCM at the
same instants as kick_mv.

The kick has two causes, and the larger one is not in the comparator.

- While RAMP_RST is high, the ramp's source current (about 1 uA) flows through the reset switch into
  VRST. At the release of the ramp it stops, and VRST and VCM, which come from the same string, fall
  by about 3 mV with a time constant of about 0.3 us. The TIAs follow VCM through their common-mode
  loop. A scratch run at tt with the comparators never clocked gave the same 3.1 mV fall of all
  four outputs, and a run with the comparators clocked but the ramp held gave under 0.2 mV.
- Each comparator's input pair moves about 3 fC at every edge (see above). The TIA output
  recovers slowly, so each output sits about 1 mV below its level at the end of every reset phase,
  which is where the next decision is taken. This is the comparator's own kick.

The testbench measures what the row describes. The settled level is taken with the TIAs settled
and the ramp held, and the instants are those of the decisions, so it was left as it is apart from
the added vcm_shift_mv. The top level joins the ramp, VRST and the TIAs in the same way, so the VCM
fall also moves the TIA outputs in a real conversion. Figures from ``signoff sim signoff/arrimap.toml kick --corner C``
(schematic):

=========  =========================  =============  ===============  =============  ==============
Corner     Comparator                 kick_mv        kick_peak_mv     kick_dq_mv     vcm_shift_mv
=========  =========================  =============  ===============  =============  ==============
tt         first                      4.14           4.38             0.21
ss_cold    first                      3.74           3.85             0.14
ff_hot     first                      4.41           4.81             0.23
tt         this revision              3.10           5.54             0.75           3.11
ss_cold    this revision              3.18           4.56             0.41           3.23
ff_hot     this revision              2.80           4.51             0.90           2.90
=========  =========================  =============  ===============  =============  ==============

What remains is the VCM fall. The comparator's own part was measured in scratch copies of the same
testbench in which the ramp's source current is steered to VSS by an NMOS switch while RAMP_RST is
high and reaches RAMP through a PMOS switch otherwise. These copies change the ramp cell, which this
revision does not change.

=========  =========================  =========================
Corner     First comparator           This revision
=========  =========================  =========================
tt         1.02 mV                    0.08 mV
ss_cold    0.49 mV                    0.12 mV
ff_hot     1.72 mV                    0.11 mV
=========  =========================  =========================

kick_peak_mv and kick_dq_mv rose, because the copies' charge and the pair's do not arrive at
exactly the same time. Each edge leaves a spike of up to 2 mV at tt and 4.4 mV at ff_hot for about
0.5 ns, and the ramp carries nearly the same spike (within 0.6 mV at tt and 1 mV at ff_hot). The
scratch offset testbench gives a mean of 1.0 to 1.3 mV over 48 comparators at each corner, against
7 to 8 mV rms, and the +-1 mV decisions above hold, so the systematic offset stays under about
1 mV.

Attempts at comparator_kick (row figure kick_mv, at most 0.5 mV):

- Attempt 1. Neutralising copies on both inputs, driven from the tail's inverted clock, with the
  first input pair. 0.03 mV at tt with the ramp current steered in scratch. The row itself was not
  run, because the VCM fall of about 3.1 mV is left unchanged.
- Attempt 2. Input pair of 3 um2 a device (W=3 L=0.5, two fingers) for offset, with the copies on
  their own driver with a weak pull-down. 0.07, 0.13 and 0.22 mV at tt, ss_cold and ff_hot with the
  ramp current steered in scratch, but the ramp in the same copies rose only 383.9 mV over 256
  counts at ss_cold (390.8 mV with the first comparator), under the 384 mV of ramp_window. Without
  the copy on the ramp input the ramp kept 389.8 mV, but the comparator then decided -1 mV as +1 at
  ss_cold, because only one input was neutralised.
- Attempt 3, kept. Input pair of 2 um2 a device and the latch above. kick_mv = 3.10, 3.18 and
  2.80 mV at tt, ss_cold and ff_hot, against 3.11, 3.23 and 2.90 mV of VCM fall. The comparator's
  own part is 0.08 to 0.12 mV.

The ramp cell now steers its source current to VSS during reset through an NMOS switch and into
RAMP through an NMOS switch driven from the inverted RAMP_RST, which keeps the switch on over the
whole window at ss_cold. VCM then moves by under 0.05 mV, and the row is met with the comparator's
own kick (``signoff sim signoff/arrimap.toml kick --corner C``, schematic, the TIA before its
two-stage revision):

=========  =============  ===============  =============  ==============
Corner     kick_mv        kick_peak_mv     kick_dq_mv     vcm_shift_mv
=========  =============  ===============  =============  ==============
tt         0.079          2.39             0.74           0.035
ss_cold    0.118          1.43             0.43           0.026
ff_hot     0.111          5.07             1.01           0.046
=========  =============  ===============  =============  ==============

With the two-stage TIA of this revision, which senses its output common mode, the same testbench
gives kick_mv = 0.176, 0.199 and 0.067 mV, kick_peak_mv = 10.0, 6.0 and 18.8 mV, kick_dq_mv = 0.77,
0.48 and 0.99 mV and vcm_shift_mv = 0.037, 0.027 and 0.045 mV at tt, ss_cold and ff_hot.

Logic
-----

arrimap_decoder registers the code. Unary cell j is on when code[7:4] > rank[j], and the binary
cells take code[3:0]. A rank table is accepted when its 15 entries cover every value 0 to 14. Any
other table is refused, the natural order is restored and rank_error is set.

arrimap_sense runs one measurement:

#. On start with a cell from 0 to 14, SENSE_EN and SEL of the cell and the reference are asserted.
#. After 16 clocks it waits for a rising edge of lo_sync, resynchronised by two flops. Without one
   in 64 clocks it stops with error.
#. The edge clears a 2-bit phase counter, so every cell's drive starts at the same LO phase. The
   cell is driven high in phases 1 and 2 and the reference is its complement.
#. After 100 clocks of toggling RAMP_RST falls while the toggling goes on. Each counter latches the
   count at which its comparator first reads 1. The conversion ends once all four have flipped, or
   after 256 counts.
#. A count of 0 or 255 sets saturated. done is held until the next start.

chop is taken at start like harmonic. A chopped reading moves the drive by half a period of the
frequency being read, so the difference of the two readings doubles the signal and cancels every
static offset of the TIAs, comparators and ramp. At fm the drive is swapped (cell high in phases 3
and 0). At 2fm a swap is a whole period and would cancel the signal too, so the drive moves one
clock later (phases 2 and 3). tb_sense checks both patterns, and that chop dropped after the start
does not move the drive.

The logic runs in ngspice through d_cosim with Icarus (``build/rtl/arrimap_cosim.vvp``). The
wrapper has one 22-bit input port and three output ports.

========  ==========================  ========  ====================================
In bits   Signal                      Out bits  Signal
========  ==========================  ========  ====================================
0         clk                         19:0      d (0..14 unary, 15 reference, 16..19)
1         rst_n                       39:20     sel
9:2       code                        40..43    sense_en, ramp_rst, busy, done
10        start                       44, 45    saturated, error
14:11     cell                        53:46     count_ip
15        lo_sync                     61:54     count_in
16        harmonic                    69:62     count_qp
20:17     cmp (VIP, VIN, VQP, VQN)    77:70     count_qn
21        chop                        78        lo_sel
========  ==========================  ========  ====================================

Mismatch
--------

Three short testbenches carry the matching that the mapping depends on. Each is a row of
``signoff/arrimap.toml`` with two samples at tt, ss_cold and ff_hot, so signoff runs it with the
kit's mismatch models at seeds 1 and 2, and every sample must hold. The benches read only port
currents and voltages, so they run unchanged on the extracted array once it has its layout key. The
model takes sigma_amp_pct and sigma_t_ps from the first two at the same corner.

Cell amplitude (``benches/array_sigma.sp``, figure sigma_amp_pct)

- Four arrimap_array instances share one bias block, and each instance is its own draw.
- A DC sweep of one step source steers unary cell k (0 to 15, the reference is 15) of every array
  to OUTP and all other cells to OUTN. Gates are driven through 1 kOhm and every SEL is low.
- The OUTP current is read through a zero-volt source in series with the 50 Ohm kit load.
- ``scripts/array_sigma.py`` removes each array's own mean, because the shared bias scales all cells
  of an array together, and pools the 64 deviations with 60 degrees of freedom.

Cell timing (``benches/array_timing.sp``, figure sigma_t_ps)

- Two arrays with a latch on each unary cell. CLK and D reach every latch through 1 kOhm with
  100 ps edges, and each gate carries 10 fF of wire.
- Every latch is clocked once at 2 ns with D low. Cell k then takes four clock edges 10 ns apart
  from 20 + 40k ns, with D high, low, high and low. The first pair turns the cell on and off, so
  the timed pair follows exactly 10 ns of off time in every cell. A cell's rising delay grows with
  its off time before the edge (see Latch), and the first testbench, which timed a single pair per
  cell after an off time that grew with k, measured that history as spread.
- Each timed edge is read where the OUTP port current crosses half way between its settled levels
  before and after the edge.
- Only the latch under test is clocked, from its own source. Clocking all latches at every edge
  would cost about 200 timesteps per edge. The clock nets have a resistor each, as in the fullscale
  testbench, so they do not interact.
- ``scripts/array_timing.py`` pools each edge's deviations from its array's mean. sigma_t_ps is the
  worse of the rising and falling spreads, and the mean delays are printed beside it.
- Without mismatch (the tt deck of seed 2 run with the kit's mismatch switch off) the first
  testbench gave 0.06 ps rising and 0.11 ps falling, so the timestep adds nothing that matters.
  On the extracted array the equal-history testbench without mismatch (same deck, tt, seed 2, run
  directly in ngspice with signoff's settings) gives 0.86 ps rising and 1.54 ps falling, with the
  same delay for each cell in both arrays. That is the layout's own skew between cells, at most
  3.3 ps from the median (falling edge of cells 2 and 10), and it stays in the row's figure.
- The bench stops at 32 cells a sample. One run takes about 8 to 10 CPU minutes (user time of the
  ``signoff sim`` command per sample), and 64 cells would add about 50 CPU minutes to CI over the
  row's six runs. Two samples give 64 cells per corner, but each sample is judged alone.

Sensor window (``benches/sensor_offsets.sp``, figure sigma_room_pct)

- Bias block, mixer with its loads, both TIAs and four comparators, each instance its own draw. The
  array is left out, because with no cell toggling its current is DC and the coupling caps block it.
  Its cascodes and bus are estimated as 1 pF on each MEAS node.
- The sensor starts idle with the plates held and is enabled at 5 ns. The LO runs at 25 MHz and no
  cell toggles. The TIA outputs are averaged over six LO periods from 760 ns to 1 us, and the
  difference to the six periods before is printed as tia_i_drift_mv and tia_q_drift_mv.
- Each comparator then compares its own TIA output with its own ramp level source (1 kOhm and a
  quarter of the ramp capacitor). A bisection over eleven 5 ns runs, 128 mV either side, finds the
  ramp level at which it flips within 0.125 mV. Its offset is that level minus the TIA output. These
  runs start with the sensor enabled and the LO stopped, so the TIA outputs sit at their operating
  point level, within a few tens of mV of their level with the LO running.
- A copy of the Rf resistor with 0.1 V across it gives this corner's Rf.
- ``scripts/sensor_room.py`` takes each side's trip level (TIA output plus comparator offset) and its
  room to the nearer edge of the window, VRST to VRST + 440 mV. The smallest room is divided by the
  swing per side of a 3 sigma cell-to-reference error at the ideal gain, 12·I_u·Rf/π² per unit of
  sigma(I)/I (99 mV at 1.3% and 50 kOhm). A comparator offset at the edge of the search fails the run.
- The row's bound, 1.65%, sits above the largest sigma_amp_pct of any corner and sample (1.61% at
  ss_cold), because the window must hold every cell error that the array gives with the sensor at its
  full gain.

Results
~~~~~~~

Schematic, ``signoff sim signoff/arrimap.toml BENCH --corner C`` with the cells of this revision,
seeds 1 and 2 at each corner.

==================================  ==========  ============  ============  ============
Figure                              Limit       tt            ss_cold       ff_hot
==================================  ==========  ============  ============  ============
sigma_amp_pct (%)                   >= 0.75     1.30, 1.49    1.41, 1.61    1.19, 1.36
sigma_t_ps, worse edge (ps)         <= 6.7      17.8, 16.9    14.0, 14.7    8.4, 8.5
sigma rising / falling (ps)                     17.8 / 5.6,   14.0 / 8.6,   8.4 / 3.7,
                                                16.9 / 4.7    14.7 / 6.9    8.5 / 3.4
Mean delay rising / falling (ps)                559 / 400     667 / 495     505 / 346
sigma_room_pct (%)                  >= 1.65     -0.97, 1.30   -1.30, 1.53   -0.79, 0.79
sigma_t_ps, widened latch (ps)      <= 6.7      12.8, 9.7     10.1, 9.8     8.0, 7.7
sigma_room_pct, TIA with mult (%)   >= 1.65     1.84, 1.91    1.52, 1.43    1.91, 2.21
sigma_room_pct, new comparator (%)  >= 1.65     1.96, 1.77    1.63, 1.42    2.29, 2.06
Same, ideal comparators (%)                     1.95, 2.03    1.62, 1.65    2.27, 2.16
sigma_room_pct, input sense (%)     >= 1.65     1.90, 1.647   1.56, 1.22    2.37, 1.99
sigma_room_pct, output sense (%)    >= 1.65     2.55, 2.43    2.23, 2.11    2.82, 2.96
==================================  ==========  ============  ============  ============

These rows come from the first timing testbench on the schematic array. On the extracted array with
equal cell histories and the latch of attempt 4, sigma_t_ps reads 4.18 and 3.79 ps at tt, 5.04
and 4.34 ps at ss_cold and 3.77 and 3.09 ps at ff_hot (see Latch, Spread at the row).

The first five rows are from the first latch and from the TIA and mixer transistors without mult.
The next two are from the latch with wider pull-downs and clock path (see Latch) and from the TIA and
mixer with mult equal to m. The last two are from the comparator of this revision (see Comparator),
and the very last is the same runs with every comparator offset taken as zero, worked out from
their figures. These rows are from the single-stage TIA and the first window (VRST to VRST + 384 mV).
The two-stage TIA (see TIA) was checked at ss_cold in copies of the two seeds' decks with the cell
of attempt 6 and the first window, and gave 1.48% and 1.26% (seeds 1 and 2) against 1.52% and 1.43%.
The last two rows are from the two-stage TIA and the window of this revision (VRST to VRST +
440 mV), first with the common mode sensed at the inputs (the cell of the previous revision, run
from a scratch copy of that revision) and then at the outputs (the cell of this revision).

The sensor_offsets runs in detail, in mV unless marked. Seed 1 and seed 2 at each corner, the TIA
figures from the window with the LO running and the comparator offsets from the bisection.

========================  ======  ======  =======  =======  ======  ======
Figure                    tt 1    tt 2    ss 1     ss 2     ff 1    ff 2
========================  ======  ======  =======  =======  ======  ======
VCM                       600.1   661.2   653.6    726.2    541.6   591.2
VCM minus VRST            196.8   209.0   214.4    229.6    177.7   186.9
Rf (kOhm)                 50.3    50.0    55.2     54.9     45.0    44.8
VIP minus VIN             48.7    -7.1    53.5     -6.9     43.7    -7.2
VQP minus VQN             11.6    -30.3   10.8     -31.3    11.5    -28.6
I outputs, mean - VCM     -35.5   -4.7    -55.6    -8.8     -0.2    -3.7
Q outputs, mean - VCM     255.4   -86.7   274.7    -101.0   248.8   -75.2
Comparator on VIP         -15.2   22.3    -6.3     19.2     -25.4   29.4
Comparator on VIN         6.1     -20.8   15.1     -19.2    2.6     -25.1
Comparator on VQP         0.6     -8.1    -1.1     15.3     5.8     -43.3
Comparator on VQN         6.8     -18.6   7.4      -14.8    4.3     -23.9
Least room                -74.6   99.1    -109.4   128.2    -54.0   54.1
========================  ======  ======  =======  =======  ======  ======

The outputs settle within 0.8 mV between the two last windows of six LO periods in every run.

The same runs with the two-stage TIA of this revision, which senses its output common mode, in mV
unless marked:

========================  ======  ======  =======  =======  ======  ======
Figure                    tt 1    tt 2    ss 1     ss 2     ff 1    ff 2
========================  ======  ======  =======  =======  ======  ======
VCM                       600.7   661.5   654.5    726.8    542.0   591.3
VCM minus VRST            220.2   234.5   239.8    257.5    198.7   209.7
Rf (kOhm)                 49.8    50.0    54.6     54.8     44.6    44.7
VIP minus VIN             -17.3   15.0    -15.8    15.2     -18.3   14.5
VQP minus VQN             -33.5   -17.5   -34.8    -18.0    -32.1   -16.9
I outputs, mean - VCM     3.3     5.2     -2.0     -7.4     6.8     9.3
Q outputs, mean - VCM     2.8     -0.4    -2.4     -11.2    6.0     2.9
Comparator on VIP         3.4     -3.7    -3.8     -8.7     10.4    1.3
Comparator on VIN         11.6    6.3     8.3      4.4      16.4    6.4
Comparator on VQP         -0.1    4.1     -5.1     -5.7     3.2     13.6
Comparator on VQN         6.8     11.7    -1.2     8.3      15.3    16.8
Least room                193.5   185.4   186.0    176.4    191.9   202.1
sigma_room_pct (%)        2.55    2.43    2.23     2.11     2.82    2.96
========================  ======  ======  =======  =======  ======  ======

The output common modes stay within 11.2 mV of VCM in every draw. With input sensing the same
seeds put a pair's mean up to 69 mV and a single output up to 82 mV off VCM (ff_hot, seed 1), and
the least room fell to 101 mV (ss_cold, seed 2). The outputs drift by under 0.3 mV between the two
last windows.

The same runs with the TIA and mixer with mult and the comparator of this revision, in mV unless
marked:

========================  ======  ======  =======  =======  ======  ======
Figure                    tt 1    tt 2    ss 1     ss 2     ff 1    ff 2
========================  ======  ======  =======  =======  ======  ======
VCM                       600.1   661.2   653.6    726.2    541.6   591.2
VCM minus VRST            196.8   209.0   214.4    229.6    177.7   186.9
Rf (kOhm)                 50.4    50.0    55.3     54.8     45.1    44.7
VIP minus VIN             20.6    1.9     22.3     2.6      18.7    1.3
VQP minus VQN             -17.2   0.0     -19.0    0.7      -15.1   -0.4
I outputs, mean - VCM     26.6    18.0    21.4     15.4     39.9    22.9
Q outputs, mean - VCM     28.6    -54.0   23.5     -68.0    42.8    -39.6
Comparator on VIP         -0.2    10.7    -0.7     10.4     -0.3    10.3
Comparator on VIN         -14.4   22.8    -16.4    21.9     -12.6   25.2
Comparator on VQP         -6.8    2.8     -8.7     1.9      -6.6    0.6
Comparator on VQN         -12.4   -5.4    -13.2    -3.7     -14.7   -7.2
Least room                150.5   135.1   137.7    118.4    157.4   140.4
Least room, no offsets    150.0   155.0   136.6    137.8    156.0   147.2
========================  ======  ======  =======  =======  ======  ======

CPU minutes per run, one sample at one corner:

==================  ========  ========  ========
Bench               tt        ss_cold   ff_hot
==================  ========  ========  ========
array_sigma         0.8       0.5       0.5
array_timing        8.1       7.5       7.5
sensor_offsets      0.7       0.9       0.6
==================  ========  ========  ========

The array_timing figures are for the equal-history testbench (user time of the ``signoff sim``
command per sample, two samples at once). With the latch of attempt 2 it took 9.1 to 9.8 CPU minutes on
a busier machine, and the first testbench 4.9. The sensor_offsets figures are from the runs of the
output-sensing cell above, measured the same way, against 1.3 CPU minutes in earlier runs. The three rows
add about 70 CPU minutes to CI over their 18 runs, most of it in array_timing.

Findings
~~~~~~~~

- Timing spread over its bound at every corner in the first testbench (array_sigma_t), 7.7 to
  17.8 ps on the schematic array and up to 41.2 ps on the extracted one, with the rising edge of the
  OUTP current the worse. Two causes were found. The testbench turned each cell on after an off time
  that grew with its index, and the rising delay grows with the off time, because the off switch's
  drain creeps up through the output cascode. With equal histories the latch of attempt 2 gave 4.2
  to 6.9 ps on the extracted array, still over the bound at ss_cold. The rest came from the latch,
  mostly its slave NMOS (0.84/0.15) and the driver. The latch of attempt 4, with its slave NMOS and
  Q NMOS at L = 0.3 um, gives 3.09 to 5.04 ps over the corners (see Latch, Attempts at the timing
  spread). The history dependence itself remains as a
  code-dependent delay of up to about 100 ps (see Open items).
- sigma(I)/I reaches 1.61% at ss_cold (seed 2), above the 1.3% of the plan and the 1.36% that the
  second review estimated. Three seeds at tt give 1.13% (the earlier probe run, seed 20240), 1.30%
  and 1.49%. The lower bound holds everywhere, and the window bound was set from these figures.
- The Q TIA output common mode sits 0.25 V to 0.27 V above VCM with seed 1 at every corner (about
  0.17 V already at the operating point with the LO stopped), which puts both Q trip levels outside
  the window and makes sigma_room_pct negative. With seed 2 it sits 75 mV to 101 mV below VCM. The
  CMFB steers two of eleven sink units per side, so its range is small against the draw. The TIA's
  and mixer's devices carried m without mult, so the kit gave each of them the mismatch of one
  finger. With mult equal to m the common mode stays within 20 mV of VCM and sigma_room_pct reads
  1.43% to 2.21%, missed only at ss_cold.
- Comparator offsets reached 43 mV at ff_hot (the VQP comparator, seed 2) against the 15 mV of the
  plan, and 22 mV at tt. With the Q outputs 75 mV below VCM in the same draw this left 54 mV to
  VRST, room for 0.79% only. A scratch testbench of 48 comparators at each corner put the first
  comparator at 18 to 29 mV rms, with the input pair (0.53 um2 a device, lvt mismatch 10.9 mV um)
  and the minimum latch devices both large. The comparator of this revision gives 7 to 8 mV rms
  (see Comparator).
- The window room at ss_cold cannot reach 1.65% through the comparators. With every comparator
  offset taken as zero the two ss_cold runs give 1.62% and 1.65%, because VCM sits 214 and 230 mV
  above VRST against the 192 mV of the window's centre (Rf and the string resistors are at their
  high corner), and the I outputs sit another 15 to 21 mV above VCM. The highest trip level then
  has only about 137 mV to the top of the window against the 138 mV that 1.65% needs. Either VRST
  must sit 192 mV below VCM at this corner, or the TIA output common mode must be closer to the
  window's centre. Neither is in the comparator.
- The eight comparators of the two fixed draws read 0.2 to 25 mV (11.7 mV rms at tt), above the 7.5
  mV rms of the 48-comparator testbench. The worst is the VIN comparator of seed 2 (22 to 25 mV),
  and a scratch copy of that run with every other comparator device made mismatch-free (mult raised)
  gives 15.4 mV from its input pair and 7.4 mV from its latch at tt. Its TIA output replaced by a
  source through 1 kOhm and 1 pF gives the same 22.8 mV, so the offset is the comparator's own draw.

Attempts at sensor_window_room (figure sigma_room_pct, at least 1.65%, seeds 1 and 2,
``signoff sim signoff/arrimap.toml sensor_offsets --corner C``, schematic):

- Before. 1.84 and 1.91% at tt, 1.52 and 1.43% at ss_cold, 1.91 and 2.21% at ff_hot.
- Attempt 1. Input pair of 2 um2 a device with the neutralising copies, latch at minimum size.
  1.95 and 1.69% at tt, 1.63 and 1.38% at ss_cold, 2.30 and 1.90% at ff_hot. The new draws put
  29 mV on the VIN comparator of seed 2, and the latch PMOS pair turned out to give about 9 mV rms.
- Attempt 2, kept. The latch PMOS pair widened to W=4 and the NMOS pair to W=2. 1.96 and 1.77% at
  tt, 1.63 and 1.42% at ss_cold, 2.29 and 2.06% at ff_hot. The row still misses at ss_cold, by less
  than what ideal comparators would leave (1.62 and 1.65%).
- Attempt 3, kept. The window recentred (see Ramp): VRST 217 mV below VCM at tt, the ramp rising at
  least 440 mV over 256 counts, and the ramp current kept out of VRST. The room is now taken in
  VRST to VRST + 440 mV. 2.38 and 2.17% at tt, 2.00 and 1.75% at ss_cold, 2.80 and 2.39% at ff_hot
  (seeds 1 and 2), with the TIA before its two-stage revision. The row is met at every corner.
- Attempt 4. The two-stage TIA (see TIA) with its common mode sensed at the inputs. 1.90 and
  1.647% at tt, 1.56 and 1.22% at ss_cold, 2.37 and 1.99% at ff_hot (the same command in a scratch
  export of the previous revision). An input common-mode difference between the I and Q TIAs
  drives current through the commutated plates, and Rf turns it into an output shift about 13
  times larger, up to 82 mV above VCM on one output.
- Attempt 5, kept. The TIA senses its output common mode. 2.55 and 2.43% at tt, 2.23 and 2.11% at
  ss_cold, 2.82 and 2.96% at ff_hot. The row is met at every corner with at least 0.46% to spare.
- VCM moves by up to 10% between draws (600 and 661 mV at tt), through the mirror that feeds the
  string. VRST and the TIA outputs follow it, so the room is measured from VRST in each run.

Failures met
~~~~~~~~~~~~

- The first sensor_offsets run started from the operating point with SENSE_EN high. The plates
  then solve to about 0.1 V, and their charge leaves through Rf with a time constant of about 1 us,
  so the TIA outputs were still 0.2 V to 0.5 V off VCM at 800 ns. The bench now starts idle with the
  plates held at VCM and enables the sensor at 5 ns, as the macro does.
- The first comparator bisection lost its bounds after one step. ngspice drops the vectors of a plot
  when the next run opens a new one, so the bounds are now kept in control variables.
- The first comparator runs started with the sensor disabled, as the long run does, so the TIA
  outputs parked at 0.13 V (ff_hot) to 0.81 V and the offsets were taken far from the window, up to
  64 mV at ff_hot. The bisection runs now hold SENSE_EN high from their start, and the search covers
  128 mV either side.
- The first timing bench took 6.5 CPU minutes a sample. The data edge of each cell now falls on the
  previous cell's falling clock edge and the clock stays high after the last edge, which removes two
  of five events per cell (4.9 CPU minutes).

Cell delays for the model
-------------------------

The model places each cell's turn-on and turn-off as ideal steps through one output pole. Its delays
come from ``benches/cell_delay.sp``: bias, twenty latches, the extracted array and the kit's loads,
with unary cell 0 clocked alone after every latch has taken one edge. Each edge is timed from the
clock source's edge on the differential output current (OUTP minus OUTN), and the testbench prints
two instants for every edge:

- the crossing, where the current passes half way between its settled levels before and after;
- the centroid, the instant of an ideal step that carries the same charge as the real one.

The cell-delay testbench at tt (extracted array, run inside ``signoff sim signoff/arrimap.toml nyquist
--corner tt`` of this revision, 1.5 CPU minutes):

=====================================  ==========  ==========
Edge (after its off or on time)        Crossing    Centroid
=====================================  ==========  ==========
Turn-on after 10 ns off                585.0 ps    597.5 ps
Turn-off after 10 ns on                543.9 ps    610.5 ps
Turn-on after 320 ns off               626.6 ps    625.7 ps
Turn-off after 320 ns on               577.7 ps    642.3 ps
10 to 90% of the turn-on step          430 ps
Differential step                      250.5 uA
=====================================  ==========  ==========

The crossings put turn-on 41 ps behind turn-off, but the charges put it 13 ps ahead. The turn-off
current falls fast through its middle and then leaves a slow tail, while the turn-on rises more
evenly, so the half-way crossing is not where the charge is. The spectrum follows the charge: fed the
crossings, the model puts the second harmonic of the 40 MHz tone at 53.1 dBc (bin 50) where the
transistors show 56.5 dBc with bin 23 largest. Fed the centroids, it reads 56.56 dBc at bin 23. The
model therefore takes the centroids, and the crossings are printed beside them. The 32-cell timing
run's crossings put turn-on about 51 ps after turn-off, and the first mapping runs, fed those, read
about 50.6 dBc in every order and a median gain of -0.04 and +0.04 dB at tt (both samples).

Both delays grow with the history: the turn-on by 5.6 ps and the turn-off by 6.4 ps per doubling of
the off or on time before the edge (centroids, 10 ns against 320 ns). The model carries both. The
output pole is taken as a single pole with the turn-on step's 10 to 90% time (814 MHz), and the LSB
current as the step over 32 (7.83 uA).

Model against transistors on the two tones at tt, extracted array, no mismatch, SFDR of the
continuous output over the 256-sample record. The transistor runs are ``signoff sim
signoff/arrimap.toml tone`` and ``nyquist`` at tt, and the model ran afterwards on the cell-delay
figures of the same runs, with both delay growths:

=======================  ===================  ===================  =========
Tone                     Transistors          Model                agree_db
=======================  ===================  ===================  =========
5.08 MHz (bin 13)        60.95 dBc, bin 99    61.03 dBc, bin 99    0.08
40.2 MHz (bin 103)       56.51 dBc, bin 23    56.56 dBc, bin 23    0.05
=======================  ===================  ===================  =========

The 40 MHz tone read 57.84 dBc with the period averages used before (see Design failures). The power
in the same nyquist run is 4.81 mW from the supplies, loads, IREF and clock sources.

Model
-----

``model/arrimap_model.sv`` is a real-number SystemVerilog model, compiled with Verilator by ``make``
(``build/model/arrimap_model``) and run by ``scripts/model_run.py``, one mode a call, from a file of
``name = value`` parameters. A missing, repeated or unknown parameter stops it.

- The DAC. Cell j carries I_LSB times its weight times (1 + a_j). The decoder switches unary cell j on
  when the code's MSBs exceed its rank, as the RTL does. The output is the Fourier series of the edge
  train over one coherent record, X_k = sum of dI_e exp(-j 2 pi k t_e / T) / (j 2 pi k / T), times a
  single pole, so a picosecond delay needs no time grid. Each cell's edges are summed once per record
  and multiplied by its delay phasor, and 200 dice of 1024 samples take about 1.3 s. The turn-on
  delay grows by ``dwell_s`` per doubling of the off time before it and the turn-off by
  ``dwell_off_s`` per doubling of the on time. The segmentation is a parameter of the module.
- SFDR. The fundamental over the largest other bin from 1 to N/2, as for the transistors.
- The sensor. ``model/arrimap_model_pkg.sv`` turns a cell's amplitude, rise and fall errors against
  the reference into the four counts of a reading. The cell's drive is the 25 MHz square wave of the
  sensing sequence, and the mixer reads its fundamental (LO at fm) or second harmonic (LO at 2fm)
  through the chain gain and rotation of the corner. An amplitude error gives I at fm, a delay Q at
  fm, and a turn-on later than the turn-off Q at 2fm. The TIA and comparator offsets are drawn per
  die, the noise per reading, and each TIA output becomes a count with the corner's ramp slope, the
  window from VRST and its saturation at 0 and 255. A chopped reading moves the drive by half a
  period of the frequency read, so the chopped difference doubles the signal and cancels the
  offsets.
- The sort. ``sort_ranks`` is the reference of the RTL sorter, bit for bit: the mean of the 15
  vectors is removed without fractions (15 v_j minus the sum), the cell with the largest vector
  comes first, and each next cell is the one that keeps the squared length of the running sum
  smallest, ties to the lowest index (Tang et al., section III.B, with the running sum in place of
  the pair sum). Static-mismatch mapping is the same sort on the amplitude part alone.

The model's tests (``tests/test_model.py``) compare a toggled cell with its analytic Fourier
coefficients, the ideal tone with the codes' DFT times the hold's sinc, the second harmonic of a
rise-fall difference with a direct Fourier sum, both delay growths with their phasors, the sort with
hand-worked vectors in both orders, and the sensor's signs.

Mapping
-------

The mapping bench (``scripts/mapping_bench.py``) runs at each corner and mismatch sample, with the
kit's mismatch models: the DC sigma run (four arrays, 64 unary cells), one 32-cell timing run, the
chain, kick, sensor-offset, cell-delay and TIA runs, one ngspice process at a time, and then the model
over 200 dice of 1024 samples at 39.9 MHz (bin 409). Each die draws its cells from the measured
sigmas (a binary cell of w units gets sigma_amp times the root of 16/w), and its TIA and comparator
offsets from the rms of the sample's own offsets. A die with a saturated count keeps natural order.
The rows array_sigma_amp, array_sigma_t and sensor_window_room take their figures from the same
block runs, which simulate the decks of the array_sigma, array_timing and sensor_offsets benches.

``signoff sim signoff/arrimap.toml mapping --corner ss_cold,ff_hot --samples 2`` of this revision,
and the model of this revision on the tt block runs of the first mapping runs (the same decks, with the
cell-delay run of the nyquist bench at tt in place of the mapping's own):

================  ============  ============  ============  ============  ============  ============
Figure            tt, 1         tt, 2         ss_cold, 1    ss_cold, 2    ff_hot, 1     ff_hot, 2
================  ============  ============  ============  ============  ============  ============
gain_db           5.83          5.43          4.88          5.54          5.58          5.08
natural (dBc)     54.75         55.35         53.44         54.66         55.49         56.04
static (dBc)      60.62         60.72         58.23         60.41         61.08         61.20
mapped (dBc)      60.59         60.79         58.32         60.20         61.07         61.13
sigma_amp_pct     1.424         1.330         1.532         1.436         1.300         1.204
sigma_t_ps        4.18          3.79          5.04          4.33          3.77          3.09
saturated_pct     0             0             0             0             0             0
================  ============  ============  ============  ============  ============  ============

The median gain is 4.9 to 5.8 dB against the 3 dB of the mapping_gain row, and the mapped median 58.3
to 61.2 dBc against the 55 dBc of the stretch row, all from the model. Dynamic-mismatch mapping gains
no more than static-mismatch mapping here: at sigma_t of 3 to 5 ps a cell's timing error at 40 MHz
is 2 pi f sigma_t, about 0.1%, against 1.2% to 1.5% of amplitude error, so the amplitude half of the
vector sets the order. The sensor's window held every die (saturated_pct 0).

The mapping bench at tt with the KLU block decks (``signoff sim signoff/arrimap.toml mapping --corner
tt --samples 2``, commit 0118b77) read gain_db 5.77 and 5.99 and mapped 60.54 to 61.27 dBc, with the
same sigma_amp, sigma_t and window room as the CI run of commit 531ea9e to four digits. Its
cell-delay run of sample 1 gave 595.3 and 608.1 ps, growths of 5.70 and 6.14 ps and a pole of 820.7
MHz, against 594.3 and 611.4 ps, 5.80 and 5.47 ps and 824.6 MHz in that CI run, and the comparator
offsets moved by under 1%. The cause of the change was not isolated; the 32-cell timing deck gave
the same delays with and without KLU.

Logic
-----

``rtl/arrimap_logic.sv`` holds the decoder, the sensing sequence, the calibration sequencer and the
sorter. A calibration (``calibrate``) waits 1.5 us for the LO, needs eight lo_sync periods of exactly
four clocks in a row, takes 15 chopped readings at fm, raises lo_sel once, waits and locks again,
takes 15 chopped readings at 2fm, lowers lo_sel once, sorts, loads the rank table and checks the
decoder's refusal. The sequencer alone drives lo_sel. A saturated count, a sync time-out or a refused
table reloads natural order and sets cal_error. A calibration takes about 76,000 clocks (0.76 ms).

The sorter and the sequencer are bit-serial, one full adder a bit, with a carry-save serial-parallel
multiplier for the squares and the vectors in a rotating store, so that every register path is a few
gates at the slow corner. The first sorter squared with a 36-bit shift-and-add and the first
sequencer stored vectors through an 11-bit subtract with indexed read-back, which a placed estimate at
the slow corner put at 21 ns against 10 ns.

The logic bench (``tests/rtl/tb_logic.sv``, Verilator) wraps the RTL in the sensor model: each
comparator flips when the ramp's count reaches the count that the model gives, and an LO source
settles 1 us after every change of lo_sel before lo_sync runs. It checks whole calibrations of drawn
dice against the reference sort, exactly two lo_sel edges a calibration with no time-out, a bad rank
table, a saturated count and a missing lo_sync (each natural order and error), the sign of a cell's
2fm vector when its turn-on is later than its turn-off, and the one-clock and two-clock chop shifts.
It passes 305 checks (``signoff sim signoff/arrimap.toml logic``). The planted fault
``sorter_largest_sum`` keeps the largest running sum and fails 7 of them.

Flow and the logic's power
--------------------------

``scripts/flow_bench.py`` runs the stock OpenROAD flow on sky130hd on ``arrimap_logic``, with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, a 10 ns clock and a 5% derate in the
constraints, and prints the worst routed setup and hold slack and the routing markers. It runs on two
cores as the flow bench of ``corners/arrimap_long.toml`` (``make flow``), outside CI for time. ``scripts/logic_power.py`` then runs the synthesized netlist on the
kit's cell models in Icarus (zero delay) with the 40 MHz tone's codes, and gives OpenSTA's power at
tt with that activity on the routed netlist and the flow's parasitics.

The nyquist bench's power_mw is the transistor power of its run (supplies, loads, IREF and clock
sources, printed as transistor_power_mw) plus this routed power (logic_power_mw). Since the flow runs
outside CI, ``make flow`` writes its power into ``doc/logic_power.txt``, a generated record with a
SHA-256 digest of the files that the routed logic and its activity come from (the synthesized RTL,
``flow/``, the tone's timing file and the power script). The nyquist bench computes the digest again
and stops with an error when it differs, so the figure cannot stay in the power row after a change of
the logic, the flow or the tone; the record is then made again by ``make flow``.

The sequencer and sorter run on a clock gate that opens only in reset and during a calibration, the
sensing sequence on one that opens in reset and for a reading, and the sorter's 660-flop store on its
own gate, so that its flops need no enable. Each gate is the kit's integrated clock gating cell in
the flow and a latch and an AND in simulation. The decoder takes the sorter's table or natural order
through a select in the sequencer instead of a 60-flop copy. The place runs at 50% utilization and
0.60 density, with one site of padding beside every cell, and the clock tree is built from clkbuf_4
and clkbuf_8.

==========================  ===========  ==========  ==========  =======  ========  ========
Run                         Setup (ns)   Hold (ns)   Markers     CPU min  Wall min  Power mW
==========================  ===========  ==========  ==========  =======  ========  ========
sequence and sorter gated   0.601        0.065       0           35.1     21.2      2.21
sensing sequence gated too  0.358        0.083       0           46.7     27.1      1.77
==========================  ===========  ==========  ==========  =======  ========  ========

Both runs are ``signoff sim signoff/arrimap.toml flow`` in a work tree on two cores. In the second
the flops take 0.68 mW, the logic 0.26 mW and the clock tree 0.83 mW, and the gated clocks do not
toggle while the tone runs. Most of the flops left are the decoder's 157, of which the 135 rank and
table flops change only at a rank load. The worst setup path runs from the sensing state to the
cell outputs at the slow corner, and the worst hold path from the sorter's rank table to the
decoder at the fast corner. Detailed routing takes 26 to 37 of the CPU minutes, in four to seven
iterations, and the rest of the flow about 9.

Failures met on the way:

- Store enable fanout. The store's 660 flops each had an enable mux on one net, and the floorplan's
  repair, which inserts no buffers, stalled at -3.1 ns. With the store behind its own clock gate the
  floorplan stood at -0.43 ns on the sorter's ring enables, which placement's repair buffered.
- Hold after clock-tree synthesis. The latency between the root and the gated trees left 1665 to
  2006 failing hold endpoints, which hold repair fixed with about 85 to 140 buffers.
- Pin access. The router's pin access took 6 to 8 CPU minutes at each of its two calls, on every
  pair of access patterns of abutting cells. One site of padding beside every cell in global and
  detailed placement brought each call under 2 minutes.
- Sparse floorplan. At 25% utilization the die was 504 um square, with 3330 tap cells among 9678
  instances and 164 mm of wire. It now runs at 50% with density 0.60.
- Power from port activity. With a VCD of the RTL ports only, OpenSTA derives each flop's output
  from its D input starting at zero duty, so the sequencer's one-hot idle bit read as busy and both
  gate enables came out at duty 1. The logic read 12.89 mW that way on a routed netlist that reads
  2.21 mW from the gate-level run, which annotates about 92% of the routed pins. The script now
  fails below half.
- Earlier, before the gates: the word-parallel sorter ended repair at -6.72 ns of setup slack on
  its running sum and did not converge in detailed routing (3406 markers after three iterations at
  25% utilization), and after clock-tree synthesis it read 12.48 mW, about 1500 flops clocked at
  100 MHz while no calibration runs.

Sensing at 2fm
--------------

``make sense-2fm`` runs the sense testbench with the LO at 50 MHz (four phases of 25%) and the drive
still at 25 MHz, cell 0 turning on 20 ps late and off on time against the unskewed run, each reading
chopped by one clock. A pulse of half the drive period that turns on dt late loses about
2 I_u fm dt of its second harmonic, twice the estimate of the plan, which gives S dt / 2 = 5.68 mV
at tt. ``doc/sense_2fm.txt`` records the three corners, run side by side at commit 0118b77 (twelve
processes of 36 to 40 CPU minutes each):

=========  ===========  ===========  ==========  ==========  ===============
Corner     dQ (mV)      dI (mV)      dQ counts   dI counts   unskewed Q (mV)
=========  ===========  ===========  ==========  ==========  ===============
tt         5.96         0.17         6           0           -2.52
ss_cold    6.48         0.15         8           1           -5.96
ff_hot     5.23         0.23         5           0           -1.80
=========  ===========  ===========  ==========  ==========  ===============

The Q difference follows the conversion gain over the corners, as the skew estimate at fm does, and
the I difference stays under 0.25 mV. The unskewed Q is the pair's own duty-cycle difference. An
earlier run at tt, on the logic before the sequencer took over lo_sel, read 5.84 mV and 8 counts;
the changes between the two runs were not separated.

Crossed corners
---------------

The locked corners take the slow and fast processes only at their own ends of supply and
temperature. ``corners/arrimap_crossed.toml`` adds the crossings that the specification's ranges
allow, with the same cells, spice settings and decks, and runs outside CI. vddd follows vdd.

==================  =======  =======  =========  ================
Crossing            Process  vdd (V)  Temp (C)   Res and cap
==================  =======  =======  =========  ================
ss_hot_low          ss       1.71     85         typical
ff_cold_high        ff       1.89     -20        typical
ff_hot_low          ff       1.71     85         typical
sf                  sf       1.80     27         typical
fs                  fs       1.80     27         typical
ss_cold_rc_low      ss       1.71     -20        low
ff_hot_rc_high      ff       1.89     85         high
==================  =======  =======  =========  ================

``make crossed`` runs each bench of ``CROSSED_BENCHES`` (fullscale, tia, chain and kick) once at
every crossing, two ngspice at a time, and stops before any run if a listed bench has no deck.
``scripts/record_crossed.py`` then writes ``doc/crossed_corners.txt`` with every figure that each run
printed. A figure whose row in the locked limits holds at every corner is marked met or missed
against it. Rows kept to tt, such as power, are not judged at the crossings.

Results in ``doc/crossed_corners.txt`` (``make crossed`` on commit a92f569):

- ifs_ma lies between 2.000 mA (ss_hot_low) and 2.016 mA (ff_cold_high), within 1.8 to 2.2 mA at
  every crossing.
- The TIA's differential phase margin is at least 73.9 degrees (ss_cold_rc_low, mixer open) and its
  common-mode margin at least 64.3 degrees (ss_cold_rc_low, mixer conducting). Both rows are met at
  every crossing.
- With resistors low at ss_cold, VCM and the TIA output common mode fall to 0.50 V, and the TIA
  keeps 398 mV of tail margin. With them high at ff_hot, VCM rises to 0.72 V.
- The chain gain follows the resistor corner against the transistors: 32.6 mV/uA with resistors low
  at ss_cold and 49.2 mV/uA with them high at ff_hot, against 40.8 at tt. The skew estimate with the
  tt scale would read about 16.0 ps and 24.2 ps there, inside 15 to 25 ps with about 1 ps of margin.
  The sense bench itself is too long for the crossings and was not run there.
- The comparator kick reads 0.13 to 0.26 mV at the crossings, and the ramp spans 488 to 586 mV over
  256 counts. With resistors low at ss_cold, VCM sits 180 mV above VRST, under the 192 mV of row
  window_below_vcm. The record does not judge that row, whose limit is not among the locked limits.

The record holds fullscale, tia, chain and kick at every crossing, on the extracted array. The
fullscale runs take about 2 CPU minutes a crossing, chain about 3.5, kick about 2 and tia a few
seconds.

Simulation time
---------------

A whole-DAC testbench costs about 9 CPU minutes per simulated microsecond, 11 with the sensor
active, because all 20 latches are clocked at 100 MHz and every clock edge costs about 130 time
steps. The long testbenches therefore run as several ngspice processes in one command bench
(``scripts/spice_parts.py``), each process a part of the run with its own stimulus:

- The ramp testbench runs the lower and upper half of the ramp and the lower and upper half of the
  static pass side by side. The upper ramp part starts 16 codes early, and the upper static part
  latches code 127 first. At tt (schematic) the four parts took 2707 CPU seconds in all, the same as
  the single run, in 16 minutes of wall time against 46. Against the single run, every step value of
  the lower half is identical, and the upper half differs by at most 1.3 uV (0.0016 LSB), at code
  128. The static levels differ by up to 24 uV (0.03 LSB) at code 0 and 5 uV at code 128, where a
  part starts after a large code jump or the power-up, and by under 0.1 uV elsewhere. The single
  run's worst step (0.0158 LSB at code 1) and INL (0.026 LSB) came from exactly such codes, and the
  split run reads 0.0035 LSB and 0.0055 LSB.
- The sense testbench runs its four measurements as four processes (see Sense testbench).

- The nyquist and tone testbenches run the two halves of their 256-sample records side by side,
  each with 16 samples of lead-in, and ``scripts/dacmeasure.py`` joins them at sample 128 (tested
  against the record read whole).

CPU minutes and peak memory per process, per bench and corner, extracted array (merged). The CPU
figures are ngspice's, summed over a bench's processes, from the clean-clone CI run of commit
531ea9e, where up to 26 ngspice processes shared the eight cores. They are about a third
higher than the same runs take on a quiet machine (ramp 45, sense 82, nyquist 31, tone 25). The
memory is the largest resident size of one process, sampled every 10 s.

==================  =========  =========  =========  =======  ==========================================
Bench               tt         ss_cold    ff_hot     MB       Note
==================  =========  =========  =========  =======  ==========================================
fullscale           2.8        2.8        2.9        708      code 255 and code 0, static gates
ramp                60.0       61.1       57.4       758      four processes, two at a time from now on
sense               118        136        106        935      four processes at once, bypass
tia                 0.1        0.1        0.1        167      operating points, AC and noise
mapping, sample 1   34         about 33   about 33   1470     seven decks one after the other, 200 dice
mapping, sample 2   33         about 33   about 33   1470     of which the timing deck about 16 (KLU
                                                              since then, about half)
nyquist             about 40                         933      one process here; as two halves, 38 in all
tone                about 33                         758      as two halves since then, make tone
sensor_model        5.3        5.6        5.4        399      the chain run and the model
cell_delay          1.4                              708      inside nyquist, tone and mapping
chain               4.5                              399      inside mapping and sensor_model
sense_2fm           152                              917      make sense-2fm, four processes
flow                35 to 47                         --       OpenROAD on two cores, make flow
==================  =========  =========  =========  =======  ==========================================

The memory sets how many runs can share the machine. In the CI run above, the twelve ramp and twelve
sense processes and two mapping runs held 23.2 GB of the machine's 23.5 GB for about an hour, and the
run came within 0.9 GB of being stopped. The structure since then:

- the ramp bench runs its parts two at a time, and the mapping bench its decks one at a time with
  the 1.3 GB timing deck last;
- the 5 MHz tone runs as two halves of its record, like the 40 MHz tone below, and with the logic's
  flow it runs outside CI (``make tone``, ``make flow``, from ``corners/arrimap_long.toml``), so that
  model_agreement and the flow rows are met outside it and listed as such in ``signoff/pending``;
- the nyquist record runs as two halves, so that the whole-DAC tone, whose row comes after the
  mapping's in the locked order and so starts late, does not end the run as one 40-minute process.
  ``signoff sim signoff/arrimap.toml nyquist --corner tt`` with the halves reads 56.50 dBc (bin 23),
  4.808 mW and agree_db 0.05, against 56.51 dBc and 4.808 mW from the record run whole;
- the array's own configuration runs beside the macro's with one job at a time (``make check``),
  instead of after it.

The configuration of the whole macro took about 870 CPU minutes in the CI run of commit 531ea9e
(sense about 360, ramp 180, mapping 200, the two tones 73), and the array's own configuration about
30 (DRC, LVS and three fullscale runs on signoff's unmerged extraction). That run passed 120 minutes
of wall time while its tones, which started last, were still running, so it would not have landed.
The landing run of the revision before (4152 s) took about 520 CPU minutes.

The in-session clean-clone run of commit 3ab02cf held both tones as halves, the flow bench and the
KLU decks. At 80 minutes of wall time it had used 539 CPU minutes (ngspice and OpenROAD, sampled every
10 s), about 6.9 a minute with about twenty processes on the eight cores, and the sense and ramp runs
were still going: per corner the sense bench took about 100 CPU minutes there against 82 on a quiet
machine, the ramp bench about 50, and the mapping bench 20.6 per sample (timing 8.2, chain 4.4,
kick 3.4, offsets 1.9, DC sigma 1.4, cell delay 1.2). Its spec check passed all 28 items of the
macro, the flow rows and model_agreement among them, after 7963 s, past the 120 minutes after which a
run does not land, so the 5 MHz tone and the flow (about 80 CPU minutes together, both late in the
locked order) run outside CI again. The nyquist record was also tried as four quarters, which took
about 45 CPU minutes against 31 for the halves, and was not kept. That run ended SIGNOFF PASS for
both configurations, with its faults caught, and exit 0 after 8938 s. The landing CI of the next
submission, with the 5 MHz tone and the flow outside CI, passed in 6362 s.

The clean-clone run of commit 1f642a2 (one slot per core, the longest runs first, bypass in the chain
deck, sampled every 10 s) used about 670 CPU minutes in its spec check, which took 5943 s: sense 110,
125 and 98 CPU minutes (tt, ss_cold, ff_hot), ramp about 55 to 58 a corner, a mapping sample about
11 to 14, the two nyquist halves and their cell-delay run about 32, with at most ten ngspice processes
and about 9 GB at once against 23 GB before. The macro ended SIGNOFF OPEN (the four rows outside CI
open, its three faults caught in 478 s), the array SIGNOFF PASS, and the whole run took 6666 s. Its spec check ended on
the last mapping sample, whose seven decks run one after the other at the lowest priority and whose
timing deck started 88 minutes into the simulations. Nothing in this run is nearer the 100 minutes
than the total: about 670 CPU minutes at 7.4 a minute on eight cores are 90 minutes before the
faults, which took 478 s here.
The sense bench cannot be shortened further without dropping a measurement or a latch clock: each
of its four measurements needs the 1 us toggling of the specification and a conversion of about 120
counts. A first clean-clone CI run started every bench and corner at once, about 28 ngspice
processes on eight cores, and the ramp, nyquist and tone runs reached their time-outs (40 and 60
minutes of wall time) before they finished. The time-outs now allow for a third of a core per
process, and the tone testbench, whose only row (model_agreement) waits for the model, is left out
of the configuration until then, which saves 26 CPU minutes.

Where the time goes. The first 500 ns of the unskewed sense run at tt (extracted array, reltol
1e-4, ngspice ``rusage all``) took 248 s of analysis for 10117 timepoints (2120 rejected) and 34896
iterations. 191 s of it is the device load, 27 s the factorisation and 6 s the solve. The load is
about 5.5 ms an iteration for about 1200 transistors, more than half of them in the 20 latches
(32 each). The time therefore follows the number of clocked latches and the timepoints that each
clock edge costs (about 200), not the matrix.

Attempts at the 45-minute aim, each recorded with its figures:

- Attempt 1, parts. The ramp and sense benches run as several processes (above). This moved the
  wall time of a bench, not the CPU total.
- Attempt 2, a looser tolerance for the sense bench alone. The sense bench at tt with reltol = 1e-3
  (``signoff sim signoff/arrimap.toml sense --corner tt -D reltol=1e-3``, extracted array) took 58
  CPU minutes against about 110, but read skew_ps = 18.2 against 19.9, dvq_mv = 6.44 against 7.05
  and code_dq = 6 against 8, with the unskewed Q output at -1.82 mV against -0.04 mV. The error
  changes sign with the chop, so it is a timing error of the integration, not an offset. The
  tolerance stays at 1e-4.
- Attempt 3, Gear integration. The same 500 ns slice with ``method=gear`` took 329 s of analysis
  for 12960 timepoints, against 248 s and 10117 with the trapezoidal rule, so it was not pursued.

- Attempt 4, device bypass in the sense bench (``.option bypass=1``), which skips the load of a
  device whose terminal voltages and currents moved by less than the tolerance since the last
  iteration. On a 600 ns slice of the unskewed and skewed runs at tt (extracted array, chop low, the
  same slice with and without the option) the analysis time fell from 236 to 186 s for the same
  number of timepoints, the unskewed Q output at the end of the slice moved from 3.783 to 3.770 mV
  and the skewed-minus-unskewed difference from 8.886 to 8.852 mV (-0.4%). A looser truncation
  error (``xtrtol=14``) on top of it saved 16% of the timepoints but moved that difference by +1.7%,
  so it was not kept. The whole sense bench at tt with bypass
  (``signoff sim signoff/arrimap.toml sense --corner tt``, this revision's cells) took 20.5 to 20.6
  CPU minutes a process, 82 in all, and read skew_ps = 19.67, dvq_mv = 11.15, code_dq = 8 and
  ramp_span_mv = 534.4. The CI run of the revision before the latch was taken back read 20.12,
  11.41, 10 and 536.8 without bypass, but with the wider latch, so the two differences are not
  separated. Bypass is kept in the sense bench only: the ramp bench judges steps of a hundredth of an
  LSB, and the timing bench picoseconds, and neither was compared.
- Attempt 5, the two configurations side by side. ``make check`` started the array's own run (DRC,
  LVS, extraction and three fullscale runs) beside the macro's, instead of after it. In two
  clean-clone runs two of the array's three fullscale runs were killed by the kernel for want of
  memory after about 22 minutes: on the unmerged extraction each ngspice process holds 1.9 GB, and
  the macro's benches already held most of the machine's 23 GB. The configurations run one after the
  other again.
- Attempt 6, the KLU solver in the block decks. The timing, cell-delay, sensor-offset, DC sigma
  and fullscale decks still used ngspice's default sparse solver, which the whole-DAC decks had
  left long before. The 32-cell timing deck with ``.option klu`` at tt (``signoff sim`` with
  ``--samples 2``, both samples side by side beside other runs) took 7.4 minutes of wall time, and
  without it more than 12.5 CPU minutes, when it was stopped unfinished. Every one of the 128 rise
  and fall delays of both samples was the same to the printed digit as in the CI run of commit
  531ea9e. The option is kept in all five decks.
- Attempt 7, device bypass in the timing and ramp decks. On the same two samples at tt the timing
  deck with bypass moved single delays by up to 6.3 ps and the means by about 1 ps, and sigma_t of
  sample 1 read 5.07 ps against 4.18 ps. The ramp bench at tt with bypass read settle_lsb = 0.0239
  and inl_lsb = 0.0365 against 0.0141 and 0.0318 without it. Both decks judge effects of that size,
  so bypass stays in the sense bench alone.
- Attempt 8, one slot per core for the benches' ngspice processes. signoff runs eight benches at
  once and the whole-DAC benches run two to four processes each, so over twenty processes shared the
  eight cores, and every process took more CPU time than alone (sense about 100 CPU minutes a corner
  against 82). Copies of a 250 ns slice of the unskewed sense run at tt (the deck of a CI run, plain
  ``ngspice -b``, ``/usr/bin/time``) took 143 s alone, 146 to 154 s each as eight at once and 177 s
  each on average as sixteen at once. ``make check`` now sets ``ARRIMAP_SPICE_SLOTS`` to a folder
  and the core count, and ``scripts/spice_parts.py`` takes one lock file of that folder for each
  process it starts and holds it until the process ends, across every bench and the fault runs.
  signoff's own deck benches (fullscale, tia) and the array's configuration run outside the slots;
  they are short. The clean-clone run of commit 6af9f21 with the slots held about ten processes and
  9 GB, but saved little CPU time: a sense process at tt took 28.6 CPU minutes (about 29.5 without
  the slots), a ramp corner about 58, a mapping sample 14.5, and the run had used 498 CPU minutes
  after 66 minutes, 7.4 a minute. The slots went to whichever bench asked first, so three of the
  four ss_cold sense runs, 33 CPU minutes each, started only after 58 to 60 minutes, behind block
  runs of a few minutes, and would have ended the spec check near 97 minutes. The run was stopped
  after 71 minutes. The slots now go to the longest runs first: a bench that waits leaves a mark
  with its priority (sense runs and tone halves 2, ramp parts 1, block runs 0), and no run takes a
  slot while a live bench of a higher priority waits. Kept.
- Attempt 9, shorter halves in the chain testbench, which runs in every mapping sample, in the
  sensor_model bench and in the fault run that CI ends with. With the flip at 0.52, 0.62 and 0.82 us
  in place of 1.02 us (run of the tt chain deck of ``signoff sim signoff/arrimap.toml sensor_model
  --corner tt``, each half as long as the first), the Q gain read 38.33, 39.85 and 40.66 mV/uA
  against 40.765, and the rotation 5.56, 6.40 and 6.97 degrees against 7.08: the TIAs settle after
  the enable and the flip with a time constant of about 0.1 us. The halves stay 1 us.
- Attempt 10, device bypass in the chain testbench, where the array is static. The same tt deck took
  147 CPU seconds against about 285, and read 40.751 mV/uA and 7.095 degrees against 40.765 mV/uA
  and 7.083 degrees. Kept: the sensor-model rows take the gain to 0.04%, well inside their 15 to 25 ps
  and 0.8 to 1.2% windows, and the Rf-halved fault halves it. The crossed-corner record
  (``doc/crossed_corners.txt``) was made before this change and was not run again.
- Attempt 11, a coarser step cap (1 ns and 2 ns in place of 0.5 ns) in the two static parts of the
  ramp bench, whose clocks stop between codes. The four runs at tt were started from the decks of the
  stopped CI run and stopped unfinished after about 7 CPU minutes each, for time; they gave no figure,
  and the cap stays 0.5 ns.

The aim is therefore not met. Under the present circuit the sense bench alone needs about 250 CPU
minutes over three corners, 31 minutes of eight cores, before any other bench runs.

Sense testbench
---------------

The sense testbench is a command bench (``scripts/sense_bench.py``). It runs ``benches/sense.sp``
four times through ``scripts/spice_parts.py``, each an ngspice process of its own with the header and
cells that signoff gives: cell 0's latch clock at the CLK edges or 20 ps later, each with chop low
and high. Each run is one measurement of unary cell 0 against the reference. It starts at 100 ns
from the idle state (plates held, TIAs off), toggles for 1 us, converts, and stops at done
(``stop when``), about 2.6 us at tt. The four runs take the same CPU time as two chopped pairs in
two processes, in half the wall time.

Every latch keeps its clock. CLKT carries 18 copies of the latch itself as one instance with m = 18
(``arrimap_clock_load`` in the top level) and the same 100 fF of wire as CLK, so cell 0 differs from
the others only by the injected skew. The comparators are clocked only while RAMP_RST is low.

=====================  ==========================================================================
Figure                 Definition
=====================  ==========================================================================
dvq_mv                 VQP - VQN before the conversion with chop low, skewed minus unskewed
dvq_chopped_mv         half the difference of the readings with chop low and high, skewed minus
                       unskewed
skew_ps                dvq_mv over S = 0.5684 mV/ps (see Sensor chain)
code_dq                (qp - qn) with chop low minus (qp - qn) with chop high, skewed minus
                       unskewed
ramp_span_mv           rise over counts 5 to 55 of a conversion, scaled to 256 counts, smallest
                       of the four runs
vq_idle_mv             VQP - VQN before the conversion of the unskewed run with chop low
vq_chop_offset_mv      mean of the two unskewed readings, the static offset
saturated              1 if any of the sixteen counts hit 0 or 255
=====================  ==========================================================================

Design failures
---------------

- Lane test racing on one file (test). The test of the part runner's lanes had every stand-in run
  look for one shared marker file before touching it, so runs started in the same instant could
  miss each other, and a clean-clone CI run failed on it. Each run now marks itself with a file of
  its own, waits a second and counts the marks.
- Waiting mark left standing (part runner). A bench that waited once for a machine-wide slot kept its
  priority mark until its last part had started, also while it waited only for its own lane. In the
  clean-clone CI run of commit 1f642a2 the tt ramp bench (priority 1, two lanes) held its mark from
  its start, so the six mapping samples (priority 0) took no slot while only five to seven of the
  eight were in use, from about 60 to 63 minutes into the simulations (before that the longer runs
  held every slot); the mark was removed by hand at 63 minutes and the run went on. The mark now stands only while the bench waits for a slot, and a
  test runs a bench that waited once through its lane and finds no mark while its parts run.
- SFDR read from period means (measurement). The tone benches read SFDR from the mean of each clock
  period, which drops the hold's sinc and folds the images back: the 40 MHz tone read 57.84 dBc that
  way and 56.51 dBc from the spectrum of its continuous output. Every SFDR is now the continuous
  output's spectrum over the coherent record, integrated exactly between the simulator's points.
- Model fed the crossings (mapping). The first mapping runs took the mean delays from the 32-cell
  timing run's differential crossings, which put turn-on about 51 ps after turn-off, and the turn-on
  growth from the single-ended history runs (13.4 ps per doubling). The second harmonic then capped
  every order near 50.6 dBc, and the median gain read -0.04 and +0.04 dB at tt. The model now takes
  the centroids of the differential step and both growths from the cell-delay run (see Cell delays
  for the model), and the gain reads 4.9 to 5.8 dB.
- CLKT's load drifted from the latch (testbench loads). The load still had the latch's earlier
  0.84/1.68 um clock inverters, so cell 0 switched 5.8 ps early at tt. It is now 18 copies of the
  latch itself.
- Sorter and sequencer too slow for the slow corner (logic). A word-parallel sorter and an indexed
  vector store gave register paths of about 21 ns in a placed estimate at the slow corner and ended
  the flow's repair at -6.72 ns. Both are now bit-serial. The rank load of the decoder, whose
  permutation check missed by about 2 ns, takes three clocks.
- Detailed routing of the logic did not converge (flow). At 40% utilization and 0.60 density the
  word-parallel logic stayed above 5000 markers, and at 25% and 0.40 it stood at 3406 after three
  iterations, mostly met1 shorts. The bit-serial logic with its clock gates routes clean at 50% with
  padding beside every cell (see Flow and the logic's power).
- Calibration logic clocked while idle (power). OpenSTA put about 12.5 mW in the flops and clock
  tree of the word-parallel logic with the sensor idle. The sequencer, sorter and sensing sequence
  now run on gated clocks, and the routed logic reads 1.77 mW.
- 2fm estimate off by two (plan). The plan took a duty-cycle error dt as I_u fm dt of second
  harmonic, but a pulse of half the period that turns on dt late loses about 2 I_u fm dt. The 2fm run
  reads 5.84 mV of Q at tt against 5.68 mV from the corrected estimate.
- Switch headroom at ss_cold (array). With nfet_01v8 switches and cascodes the switch threshold was
  0.97 V, the switches dropped 0.15 V and the tail sat at 0.61 V, leaving the source under its vdsat.
  The switches and both cascode pairs became nfet_01v8_lvt, the switch width was doubled and Rcas
  was lengthened.
- Mismatch four times too large (array). The first mismatch run gave 4.7%, because each cell was
  one instance with m=16 and the kit scales mismatch by mult, not m. Adding mult equal to m gave
  1.20%.
- PMOS mirror headroom (bias). pfet_01v8 put the mirror gate at 0.33 V at ss_cold, too low for a
  cascoded sink. The mirror uses pfet_01v8_lvt W=8 L=2 per LSB.
- Sensor copy out of contract (bias). With the sensor cascode source at 0.29 V a test sink sank 7%
  low at ss_cold. Rsens was shortened, and the shortfall is now 4.4%.
- Slow slave (latch). A slave written from both sides through pass gates took 0.71 ns at ss_cold,
  because the pass gates fought the keepers. The clocked-keeper slave was kept, at 0.45 ns.
- Timing spread measured as history (mismatch testbench). The first timing testbench clocked cell k
  on after an off time of 20k ns, and the rising delay grows with the off time, so the spread reached
  41.2 ps at tt on the extracted array. Every cell is now turned on and off once before its timed
  pair, which gives the timed rising edge exactly 10 ns of off time, and the latch of that revision
  read 5.1 to 5.4 ps at tt.
- Sensitivity runs lost in the timestep noise (latch). One-sigma gate shifts of single devices moved
  the delays by no more than the timestep noise of about 1 ps, which with the kit's scale factor on
  small NMOS devices gave shares of up to 5 ps that did not follow the shift. The runs now shift by
  three sigma with trtol=1.
- Timing spread of the cells at ss_cold with equal histories (latch). The slave NMOS (0.84/0.15,
  24 mV sigma) and the driver's G pull-up and GB pull-down set the rising edge. Widening the master
  inverter, slave pass gate, slave NMOS and driver pull-ups gave 4.91 ps at ss_cold but moved turn-on
  60 ps ahead of turn-off, and the nyquist SFDR fell to 52.47 dBc. The slave NMOS and Q NMOS are now
  drawn at 1.68/0.3 and 2.52/0.3, with the slave write and slave PMOS widened so that the two edges
  stay within 11 ps, and the row reads 5.04 and 4.34 ps at ss_cold.
- Timing spread of the cells (latch). sigma_t_ps was 17.8 and 16.9 ps at tt against at most
  6.7 ps. The driver's stacked pull-downs (0.6/0.15) made a slow falling gate whose timing followed
  their threshold spread, and the latch path was minimum size. The pull-downs were widened to 1.2 um
  and the clock phases, master output, slave pass gate and Q inverter were widened. The falling edge
  now spreads 2.4 to 2.7 ps at tt, but the rising edge still misses (see Latch).
- Slow clock to switch with a delayed pull-down (latch). A driver whose pull-downs were enabled by
  the other gate through two inverters crossed at 94% of VDDD, but took 494 ps at ss_cold against
  the 0.5 ns limit (scratch testbench with the kit's library file rather than signoff's header) and
  gave sigma_t_ps of 15.6 and 12.7 ps at tt. It was dropped for the plain NAND with wider
  pull-downs.
- Slave up high at power-up (latch). With the slave inverter at 1.68/3.36 or 1.26/2.52 the slave
  came up high from a cold ramp at tt and ss_cold, so G started high (same scratch testbench). An
  NMOS gate capacitor on the slave node fixed tt but not ss_cold. The slave inverter went back to 0.84/1.68, and the Q inverter
  (1.26/2.52) carries the drive.
- Mixer switch off at ss_cold with VCM = 1.0 V. VCM moved to 0.6 V with an lvt PMOS TIA pair, and the
  bias string was shortened to match.
- TIA tail out of saturation with the lvt PMOS pair's body at VDDA. The pair now sits in its own well
  tied to the tail.
- TIA DC gain of 49 dB with resistive CM sensing, which loaded the outputs. The cascodes are now
  1 um long. The two-stage TIA senses its outputs through 250 kOhm resistors again, which costs it
  about 4 dB of its 109 dB.
- CMFB pair in triode at ss_cold, with an NMOS pair on the tail node. A PMOS differential difference
  pair on the inputs replaced it, and a PMOS pair on the sensed outputs has since replaced that.
- CM phase margin of 38 degrees with the mixer open, when the CMFB drove every top source. Steering
  two sink units per side gives 86 degrees.
- TIA top sources at 0.19 V Vds, with the PMOS cascode bias diode too wide. It is now 1/2.
- First comparator (NMOS input) decided 1 mV wrong, because the NAND SR latch loaded the two
  StrongARM outputs differently depending on its state. Inverters now buffer both outputs into a
  NOR latch.
- Kickback of a W=2 input pair through 2 kOhm reached 37 mV and flipped 1 mV decisions. The pair
  was made smaller, and the checks drive the inputs through 1 kOhm and 1 pF like a TIA output.
- The NMOS-input comparator could not work once VCM moved to 0.6 V. It was rebuilt with a
  pfet_01v8_lvt pair. A W=1 pair there made 1 mV decisions depend on the simulator step, so the pair
  became W=1.5 (since widened to 2 um2 a device for offset).
- The cosim hung with no output. The Icarus shim keeps 32 bits a port, and the 79-bit output
  overran it. ngspice also lower-cases the sim_args path, so a path with capitals is not found. The
  output is split into three ports, and signoff links the image into each run folder.
- The sensing logic ran at twice the clock rate in ngspice, so the first sense run converted 60
  clocks after start instead of 118 and drove the cell at 50 MHz. The adc_bridge had an unknown band
  between its two thresholds, and Verilog counts 0 to x and x to 1 as two rising edges. The bridge
  now has one threshold at half VDDD. The decoder registered the same code on both edges, so the
  ramp and tone results were not affected, and the ramp at tt gave the same figures afterwards.
- The first sense run read its counts at 6 ns, where the count bridges still sat at their unknown
  level, because the done measure found the power-up crossing. Every sense measure now starts its
  search at the start of its own measurement.
- The sense run took 82 minutes at tt. The four StrongARM comparators regenerate at every clock
  edge and force picosecond steps even while nothing is converted, so the testbench clocks them only
  while RAMP_RST is low, as a clock enable from the logic would.
- The sense testbench first had the LO a half period off, which put the cell's rising edge in the
  LO270 window. The LO phases follow from the logic's fixed latency after lo_sync and are written
  beside the sources.
- Simulation time. ``.tran 50p`` caps ngspice's internal step at 50 ps, so the 10 us ramp took more
  than 15 CPU minutes without finishing. The benches use a 0.5 ns step and leave the edges to the
  breakpoints and the truncation error control.
- Simulation time, continued. With XSPICE bridges in the deck ngspice cuts trtol from 7 to 1, which
  nearly doubled the timesteps. ``set xtrtol=7`` restores it. On a 400 ns slice of the ramp testbench
  it cut the steps from 7947 to 4759, and the output agreed within 0.1 uV (0.0001 LSB). The whole
  ramp at tt gave settle_lsb = 0.015808 with it and 0.015809 without it.
- Every clock edge costs about 200 timesteps, because all 20 latches switch. Three clock periods
  per code in the static pass of the ramp testbench would have doubled its run. The static pass now
  latches each code with a single clock edge and holds it 40 ns with the clocks stopped.
- The nyquist testbench simulated twice. A dot ``.meas`` beside a ``run`` in the control block makes
  ngspice run the analysis again after the control block, and a measure with ``param`` failed on the
  second pass. Every measure of a testbench with a control block now sits in that block, with the
  window times passed by ``.csparam``.
- Sensor gain at 44% of the ideal and -21% at ff_hot (chain testbench, 20.6 mV/uA at tt against
  45.0). The LO harmonics of the commutated current returned through the TIA loop, which has little
  gain at 50 MHz and above, so the TIA inputs carried 2.5 mV of ripple per uA and part of the signal
  went back into the 2 kOhm loads. A 10 pF capacitor across each TIA's inputs now carries the
  harmonics (0.28 mV of ripple), and the gain rose to 26.6 mV/uA.
- Sensor gain still at 59% of the ideal and +17% / -19% over the corners after that fix. The
  single-stage TIA leaves about 4.1 kOhm of differential input impedance (2/gm of its input pair),
  so the baseband voltage commutated back onto the plates drives current into the loads. The tia
  testbench's dc_gain_db (64 dB) hid it, because the virtual ground was taken as 2·Rf over the DC
  gain. The testbench now prints vg_ohm. The TIA is now a two-stage amplifier (see TIA), and
  the chain gives 40.74 mV/uA at tt on the extracted array.
- Skew scale fitted to the figure that it judges. S came from the tt sense run, so skew_ps read
  20.0 ps at tt by construction. S is now the ideal 0.6275 mV/ps scaled by the chain gain at tt.
- No count margin (code_dq exactly 4 at tt and ss_cold, 0 at ff_hot). The sensing logic now takes
  a chop input and the sense testbench reads each run as a chopped pair, which doubles the signal
  and cancels the static offsets.
- Cell 0's latch clock lighter than CLK (one latch and 5 fF against nineteen latches and 100 fF), so
  cell 0 switched a few ps early and the unskewed run read -4.3 mV on Q. CLKT now carries the clock
  stages of 18 latches and the same wire as CLK.
- Ramp span of 372 mV at ss_cold against 384 mV. The capacitor went from 5.7 pF to 5.4 pF, and the
  kick testbench reads 392 mV there.
- Comparator kick of 3.7 to 4.4 mV on the TIA outputs (kick testbench). A 4 pF output capacitor in
  place of 1 pF cut it only to 3.5 mV at tt, because about 3 mV of it is VCM falling when the ramp's
  source current stops flowing into VRST at the release of the ramp, and not the comparators at all.
  The comparators' own part (about 1 mV) is now neutralised (see Kick). The VCM fall is open.
- The comparators' input offset was 18 to 29 mV rms. The input pair is now 2 um2 a device and the
  latch devices are wider, which gives 7 to 8 mV rms (see Comparator).
- A larger input pair (3 um2 a device) took the ramp under 384 mV over 256 counts at ss_cold. A
  neutralising copy on the TIA input alone kept the ramp's slope but made the comparator decide -1 mV
  as +1 at ss_cold. The pair stays at 2 um2 with a copy on both inputs.
- The first offset estimates of the new comparator came from one seed of 16 comparators, which gave
  5.4 mV rms at tt where three seeds give 7.5 mV. Every offset figure now pools three seeds.
- The kick testbench first held VQP at VCM + 60 mV, which the ss_cold ramp (1.53 mV per count) did
  not reach inside the run, so a measure failed. The input currents were cut to about 0.9 uA and the
  conversion lengthened to 220 counts.
- The first full sense run at tt (2026-12-20, schematic) failed at its last measures. The run
  stops at the second done, and the counts were read 5 ns after each done, beyond the end of the
  data, so ngspice refused the second reading's counts. The script then exited at once, and the
  skewed run was stopped before it printed anything. The counts are now read 3 ns before done, and
  the script waits for both runs before judging either. The unskewed run had already measured: VQP -
  VQN of -0.046 mV and +0.043 mV before its two conversions (-4.3 mV in the first circuit, so the
  CLKT load removed the early edge of cell 0), qp1 = qn1 = 118 and ip1 = in1 = 117, and a ramp span
  of 462 mV. It has not been rerun.
- The first sense decks written by the command bench left ``$ROOT`` in the included logic file,
  which ngspice does not expand there, so d_cosim found no image (port counts 22/0). The script now
  copies the shared bench includes into each deck.
- Latched operating point in the first two-stage TIA (nine fixed and two steered sink units per
  side). The tia testbench's operating point had the inputs and outputs at VDDA at every corner.
  With the input pair and the sense pair cut off, the fixed sinks pulled the first stage down and
  the second stage drove the outputs up, which kept the pairs off. Two units are now fixed and eight
  steered, fewer fixed than the three source units, so that state pulls the outputs down.
- TIA noise of 9.39 nA at ff_hot against 10 nA with the two-stage TIA (attempt 2). The sinks gave
  about three quarters of it, thermal and flicker. The sink unit went from 3/1 to 3/2 and the
  cascode branch from five units to three, which gave 7.1 nA. A larger Miller capacitor (2.7 pF)
  gave 6.95 nA but only 56 degrees of margin, since the crossover fell into the dip of the feedback
  factor below 1.6 MHz.
- Common-mode margin of 58.8 degrees with the mixer open, with eight steered units from a diode of
  two. The sense pair now carries twice the current into a diode of four units.
- Sensor window at ss_cold of 1.12% and 0.86% (sensor_offsets, seeds 1 and 2) with the first
  two-stage TIA, against 1.52% and 1.43% with the single stage on the same seeds. The sense pair
  was then single 6/1 fingers. A common-mode offset between the I and Q TIA inputs drives a DC
  current through the commutated plates, which act as a switched-capacitor resistor between the two
  TIAs, and Rf turns it into common-mode shifts of the outputs about 13 times as large (8 mV at the
  inputs gave ±53 mV at the outputs). Four and eight fingers of 6/2 in the sense pair gave 1.48% and
  1.26%. With six fingers on VCM and the window of this revision the row still read 1.56% and 1.22%
  at ss_cold and 1.90% and 1.647% at tt, with one output 80 mV above VCM at ss_cold. The cause is
  the sensing point and not the pair, since a loop that holds the inputs turns any offset
  difference between the two TIAs into plate current. The common mode is now sensed at the outputs
  through a bypassed resistor pair (see TIA), the inputs follow the plates, and the row reads 2.11%
  to 2.96%.
- No sense row measured at ff_hot with the two-stage TIA whose outputs sat 10 to 12 mV below VCM.
  The ramp reaches VCM there after about 86 counts, so the conversion ended at count 75 to 80 and
  the run stopped before count 85, where the ramp span is read. The readings before the conversion
  were complete (dvq_mv 10.09, 17.8 ps with the scale of that cell, code_dq 8, from the logs). The
  input sense cell then took six fingers on the VCM side against eight, which set the outputs 17 to
  33 mV above VCM. The sense testbench now reads the ramp span over counts 5 to 55, and the output
  sense cell, 0.2 to 6.5 mV above VCM, converts to about count 82 at ff_hot.

Open items
----------

- The sensor gain is 90% of the ideal at tt on the extracted array and moves +10.4% and -12.1% over
  the corners, against +9.7% and -10.5% for Rf. The rest of the loss and the 7 degrees of rotation
  come from the coupling capacitors against the 2 kOhm loads (see Sensor chain). With S from tt the
  skew estimate moves as the gain does.
- The common-mode loop of the TIA has 4.4 dB of gain margin at ss_cold with the mixer open,
  although its phase margin is 81.7 degrees, and its lowest phase margin is 65.1 degrees at ff_hot
  with the mixer conducting. Degenerating the sense pair raises the phase margins but spreads the
  output common mode over the corners (see TIA, attempt 10).
- The comparators decide at the LO edges, where the TIA outputs carry about ±50 mV of common-mode
  ripple, so the counts move on a grid of two and code_dq can move by several counts with the
  outputs' common mode (8 to 16 at ss_cold between the two TIA cells, see Sensor chain).
  Comparator clock edges placed where the ripple is the same at every count, or less common-mode
  ripple at the TIA outputs, would restore single counts. Neither was tried.
- A unary cell's rising delay grows with its off time before the edge, by about 13.4 ps per doubling
  at tt, from 606 ps after 10 ns to 713 ps after 2.56 us (extracted array, see Latch, History
  dependence). This is a code-dependent dynamic error that the sensor reads as part of each cell's
  delay under its own measurement pattern. A keep-alive current in each switch half of the array
  cell would hold the switch drains near their on level, but that changes the drawn array and has
  not been simulated.
- After a cell turns off, its switch drain charges up through the off cascode's subthreshold
  current. With 19 cells turning off at once, OUTP still carries about 2.6 uA (0.33 LSB) 6 to 10 ns
  later at tt. The ramp bench judges every step against its static level, including this tail.
- The sensor sink is 2.5% to 4.4% low and the ramp current within +5.4% and -3.9% of its nominal
  value. Both are scale errors common to every cell's measurement.
- The ramp bench takes its clocks from the stimulus generator and not from the shared clock
  include. CLKT still gets the same load there, because the load is in the top level.
