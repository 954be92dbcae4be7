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
- VCM is 0.6 V and VRST sits 192 mV below it on the same res_high_po string. Both follow the
  resistor corner (about +9% at ss_cold and -9% at ff_hot), because the string current comes from
  IREF.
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

The mismatch run (``make sigma``, recorded in doc/array_sigma.txt: tt_mm, seed 20240, four arrays,
64 unary cells) gives sigma(I)/I = 1.13%, inside the 0.75% to 1.3% window. It was not run at ss_cold,
where it will be higher.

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

The whole-DAC testbenches pay the same price. The ramp testbench at tt on the extracted array
(``signoff sim signoff/arrimap.toml ramp --corner tt``) had not finished when its 60-minute limit
stopped it, after 59.9 CPU minutes, so ramp_settling and ramp_inl have no figure on the extracted
array yet. The same testbench on the schematic array, without the array's wire loads, took 45.5 CPU
minutes and gave settle_lsb = 0.0156 and inl_lsb = 0.0245 (``--schematic``, tt). A parallel-device merge of the extracted netlist (one line with m and mult per device
kind of a cell, as in the schematic) would bring the device count back near 280, but signoff would
then have to judge that netlist as the array's own extraction, which is not built.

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
NANDs that drive G and GB. The NAND pull-ups are strong (W=4) and the pull-downs weak (W=0.6
stacked), so the falling gate starts only once the rising one is high, and G and GB cross near the
top rail. From a cold supply ramp with CLK low the slave comes up low (G low) at any D.

One latch driving a 16-unit cell with 10 fF on each gate, CLK and D through 1 kOhm with 100 ps edges
(scratch testbench on the schematic), from CLK at half VDDD to the G/GB crossing:

=========  ===================  ==============
Corner     Delay (rise, fall)   Crossing
=========  ===================  ==============
tt         0.34 ns, 0.33 ns     1.69 V (94%)
ss_cold    0.45 ns, 0.43 ns     1.61 V (94%)
ff_hot     0.27 ns, 0.28 ns     1.77 V (93%)
=========  ===================  ==============

Mixer
-----

- Loads are 2 kOhm res_high_po from MEASP and MEASN to VDDA, with 25 pF MIM coupling caps to the
  plates.
- Each commutating switch is nfet_01v8_lvt 40/0.35, about 60 Ohm at every corner with the plates at
  0.6 V. The TIA input is a gate, so this is the whole series resistance.
- Each LO is buffered by two inverters from VDDD.
- While SENSE_EN is low, nfet_01v8_lvt 4/0.35 switches hold both plates at VCM.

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
The ramp window (VRST to VRST + 384 mV) then sits at 0.41 V to 0.79 V, so the comparators have a PMOS
input pair.

TIA
---

- Folded cascode with a pfet_01v8_lvt input pair (6 fingers of 8/0.5 per side, well tied to the
  tail), PMOS tail of 12 units (94 uA), NMOS sinks of 11 units per side and PMOS output sources of 5
  units per side.
- All currents come from VBT/VBF unit sinks and are mirrored in counts of one pfet_01v8 8/1 unit.
  Each sink has an enable switch in series, and the bias nodes are parked at VDDA or VSS while
  SENSE_EN is low.
- Rf = 50 kOhm res_high_po (0.69/105) and Cf = 2 pF MIM on each side, and 1 pF MIM on each output.
- The output common mode is sensed at the inputs, which follow it through Rf, by a differential
  difference pair against VCM. It steers two of the eleven sink units on each side.

The tia testbench measures the loop gain by Tian's double injection at the I outputs, differential
and common mode. Rf and Cf sit inside the cell, so the testbench opens them with ``alter`` and closes
the loop through a copy of the same devices behind the injection sources. The copy must be kept equal
to the cell. The noise figure is the differential output noise from .noise referred to the input
through the 1 kHz transimpedance. It is an estimate, because ngspice has no periodic noise analysis,
and it leaves out the load noise near the LO harmonics that the commutation folds to baseband.

Ramp
----

The ramp is a 5.7 pF MIM capacitor (cap_mim_m3_1, 53.6 x 53.6 um) charged by one pfet_01v8 W=1
L=4 at VBR (0.98 uA). An nfet_01v8 switch (W=4 L=0.15) holds RAMP at VRST while RAMP_RST is high.
At L = 4 um the source current moves only 0.35% over the window (0.45% at ss_cold), so it has no
cascode. The capacitor follows the cap corner while the current does not, so the slope moves with
the corner. The first cut used 6.4 pF and spanned only 341 mV at ss_cold. The capacitor was cut to
5.7 pF so that 256 counts cover the 384 mV window at ss_cold too.

Ramp slope with four comparators on the node (schematic, comparator scratch bench with the 5.7 pF
ramp and an ideal 0.98 uA bias; in the whole macro the sense testbench measures 439 mV at tt, 372 mV
at ss_cold and 515 mV at ff_hot, because the real VBR current moves with the corner):

=========  ============  ====================
Corner     Slope (V/us)  Span in 256 counts
=========  ============  ====================
tt         0.168         430 mV
ss_cold    0.150         384 mV
ff_hot     0.189         484 mV
=========  ============  ====================

Comparator
----------

The comparator is a StrongARM latch with a pfet_01v8_lvt input pair (W=1.5 L=0.35), a PMOS tail
(W=4) on the inverted clock and four NMOS reset devices, followed by two inverters per side into a
NOR SR latch. The inputs sit between 0.35 V and 0.9 V over the corners, where an NMOS pair cannot
work at ss_cold and a pfet_01v8 pair is off at 0.9 V. A ``.nodeset`` inside the cell starts the SR
latch with OUT low.

Decisions at +-1 mV (schematic, scratch bench, each input through 1 kOhm and 1 pF, 0.1 ns maximum
step):

=========  ================================  =========================  ==================
Corner     Decisions at 0.35, 0.6, 0.9 V     Slowest CLK to OUT (ns)    Kick on INN (mV)
=========  ================================  =========================  ==================
tt         30 of 30 correct                  0.75                       -3.0
ss_cold    30 of 30 correct                  1.53                       -2.2
ff_hot     30 of 30 correct                  0.52                       -4.0
=========  ================================  =========================  ==================

Against the ramp with four comparators, every comparator flips at the crossing count or one count
later. At ss_cold the threshold lies between +0.11 and +0.67 mV (ramp above INN), because the
shared ramp node is kicked less than a single TIA output. This is common to every cell's
measurement and cancels in the difference between cells.

Once the latch regenerates, its growing mode has a time constant of about 30 ps. The trapezoidal
rule reverses such a mode when the step exceeds twice that, so decisions within 1 mV depend on the
simulator step. With a 0.1 ns maximum step a band of wrong decisions up to 0.5 mV wide remains, and
a 20 ps step removes it. The sense testbench does not limit the step, to keep its run time, so its
counts can be off by a fraction of a count. code_dq is a difference of counts, so a common error
cancels.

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

The logic runs in ngspice through d_cosim with Icarus (``build/rtl/arrimap_cosim.vvp``). The
wrapper has one 21-bit input port and three output ports.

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
                                      78        lo_sel
========  ==========================  ========  ====================================

Design failures
---------------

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
- Mixer switch off at ss_cold with VCM = 1.0 V. VCM moved to 0.6 V with an lvt PMOS TIA pair, and the
  bias string was shortened to match.
- TIA tail out of saturation with the lvt PMOS pair's body at VDDA. The pair now sits in its own well
  tied to the tail.
- TIA DC gain of 49 dB with resistive CM sensing, which loaded the outputs. The common mode is now
  sensed at the inputs and the cascodes are 1 um long.
- CMFB pair in triode at ss_cold, with an NMOS pair on the tail node. A PMOS differential difference
  pair on the inputs replaced it.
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
  is W=1.5.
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

Open items
----------

- The sensor's gain at ff_hot is 28% below tt (dvq_mv 3.92 against 5.44 for +20 ps), so the skew
  estimate with the tt scale reads 14.4 ps there, under the specification's 15 ps. Rf explains
  only about 9% of it. The mixer, coupling network and cell edges at ff_hot have not been examined.
- At ff_hot the digitizer reads the same count on VQP and VQN in both sense runs, although their
  difference moves by 3.9 mV (about 2 counts). At tt and ss_cold the quadrature difference is exactly
  the 4 counts that the specification asks for. A larger sensor gain or a finer ramp is needed, and
  the comparators' kickback on the TIA outputs (3 to 4 mV at ff_hot) must be checked as the cause of
  the lost counts.
- The ramp rises 372 mV over 256 counts at ss_cold in the whole macro, against the 384 mV window,
  because the real VBR current is 3.9% low there. A 5.4 pF ramp capacitor would give about 392 mV.
- In the unskewed sense run the quadrature output already reads -4.3 mV at tt. Cell 0's latch clock
  comes from its own bench source with a lighter net than CLK, so its edge leads by a few ps. Only the
  difference between the two runs is used.
- The TIA's DC gain is 59.6 dB at ff_hot, just under the 60 dB of the plan (tia testbench).

- After a cell turns off, its switch drain charges up through the off cascode's subthreshold
  current. With 19 cells turning off at once, OUTP still carries about 2.6 uA (0.33 LSB) 6 to 10 ns
  later at tt. The ramp bench judges every step against its static level, including this tail.
- The sensor sink is 2.5% to 4.4% low and the ramp current within +5.4% and -3.9% of its nominal
  value. Both are scale errors common to every cell's measurement.
