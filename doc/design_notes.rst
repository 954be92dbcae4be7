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

Each cell's units are one instance with m=k and mult=k. The kit divides the threshold mismatch by
sqrt(w*l*mult), and mult is a subcircuit parameter apart from m.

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

Latch
-----

The latch is a static master-slave flip-flop with local clock phases, followed by two cross-coupled
NANDs that drive G and GB. The NAND pull-ups are strong (W=4), so the falling gate starts only once
the rising one is well up, and G and GB cross near 89% of VDDD at every corner. Both switches then
conduct at the crossover. At ss_cold this needs a crossing above about 80% of VDDD, the tail (about
0.64 V) plus the switch threshold.

The cells' timing spread sets most sizes. A stage's delay moves by its edge time times sigma(I)/I of
the device that drives it, so every device between CLK and the switch gates is wider than minimum.
The data input, the master's pass gate and both keepers stay small, because they settle long before
the clock edge or only hold a state.

================================  ======================  ======================================
Device                            W/L (um)                Reason
================================  ======================  ======================================
Clock phase inverters             1.68/0.15, 3.36/0.15    phase spread
Master output inverter            1.0/0.15, 2.0/0.15      writes the slave at the clock edge
Slave pass gate                   1.0/0.15 each
Slave inverter                    0.84/0.15, 1.68/0.15    power-up state, see below
Q inverter                        1.26/0.15, 2.52/0.15
Driver pull-ups                   4/0.15                  16-unit switch pair plus wire
Driver pull-downs, two stacked    1.2/0.15                sets the crossing
================================  ======================  ======================================

The pull-downs set the crossing. At 0.6 um they crossed at 94% of VDDD but made a slow fall whose
timing followed their threshold spread, and at 3 um the crossing fell to 80% at tt.

From a cold supply ramp with CLK low the slave comes up low, so G is low at power-up. The state comes
from a race of small currents in the slave loop. A wider slave inverter brought the slave up high
(1.26/2.52 at ss_cold, 1.68/3.36 at tt and ss_cold), so it stays at 0.84/1.68 and the Q inverter
carries the drive.

One latch driving unary cell 0 of an array, 10 fF on each gate, CLK and D through 1 kOhm with 100 ps
edges, the kit's load resistors and VDDD ramped from 0 in 100 ns with CLK low (scratch testbench on
the schematic, run with signoff's model header of each corner and no mismatch). Delay is from CLK at
half VDDD to the G/GB crossing:

=========  ===================  ==============  ================
Corner     Delay (rise, fall)   Crossing        G after ramp
=========  ===================  ==============  ================
tt         272 ps, 286 ps       1.59 V (89%)    0 V
ss_cold    346 ps, 361 ps       1.52 V (89%)    0 V
ff_hot     226 ps, 242 ps       1.67 V (88%)    0 V
=========  ===================  ==============  ================

The DAC rows hold with this latch (schematic, ``signoff sim`` of each bench):

====================  ==========  ============  ============  ============
Row                   Limit       tt            ss_cold       ff_hot
====================  ==========  ============  ============  ============
full_scale_current    1.8-2.2 mA  2.013         2.006         2.020
ramp_settling         <= 0.5 LSB  0.0030        not run       not run
ramp_inl              <= 0.5 LSB  0.0055        not run       not run
====================  ==========  ============  ============  ============

Power
~~~~~

One latch with its cell and 10 fF on each gate, clocked at 100 MHz with D toggling at every edge
(scratch testbench at tt, schematic), draws 25.2 uW from VDDD, CLK and D together. Twenty latches
switching at every clock edge would take 0.50 mW, inside the 1.5 mW of the power budget for latches,
drivers and clock. The previous latch took 0.41 mW on the same testbench. The nyquist testbench was
not rerun with this latch.

Timing spread
~~~~~~~~~~~~~

array_timing with two samples, schematic, ``signoff sim signoff/arrimap.toml array_timing --corner C
--samples 2``:

=========  ==============  =====================  =====================  ==========================
Corner     sigma_t_ps      Rising (ps)            Falling (ps)           Mean delay rise/fall (ps)
=========  ==============  =====================  =====================  ==========================
tt         12.8, 9.7       12.8, 9.7              2.4, 2.7               469/365, 463/365
ss_cold    10.1, 9.8       10.1, 9.8              3.6, 4.1               559/435, 548/435
ff_hot     8.0, 7.7        8.0, 7.7               1.8, 2.2               454/329, 452/329
=========  ==============  =====================  =====================  ==========================

Each pair of figures is seed 1, seed 2. The previous latch gave 17.8 and 16.9 ps at tt, 14.0 and
14.7 ps at ss_cold and 8.4 and 8.5 ps at ff_hot.

The falling edge passes through the same latch stages and the mirror half of the driver, and it now
spreads 1.8 to 4.1 ps. The rising edge still misses the row. Its spread has two parts that we do not
take to be the latch:

- The OUTP current starts to rise only about 100 ps after G and GB cross. While a cell is off, its
  switch drain (sw_p) creeps up through the output cascode, to about 1.56 V at tt, and the tail
  current must first pull it down to about 1.0 V. At tt the rising delay grows by 0.9 to 1.5 ps per
  cell index, that is, with the off time before the edge (20 to 320 ns). The falling edge has no
  such trend.
- In every run one to six of the 32 cells stand 20 to 42 ps from their array's median rising delay,
  late at tt and early at ss_cold and ff_hot. Without them the rising edges spread 6.5 and 7.0 ps at
  tt, 5.7 and 7.4 ps at ss_cold and 3.0 and 3.6 ps at ff_hot (pooled as in the row's script, for
  diagnosis only). The group appeared with both drivers tried, and no falling edge has such cells.
  Its cause is not isolated.

The delays of each cell are read from the run logs of these runs. The sw_p levels come from a
waveform of a copy of the tt deck of seed 1 run directly in ngspice. That copy ran without the kit's
compatibility setting, so its mismatch draw is not the bench's, and it is used for the shape of the
edge only.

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
- Every latch is clocked once at 2 ns with D low. Cell k is then clocked with D high and 10 ns
  later with D low, and each edge is timed where the OUTP port current crosses half way between its
  settled levels before and after the edge.
- Only the latch under test is clocked, from its own source. Clocking all latches at every edge
  would cost about 200 timesteps per edge. The clock nets have a resistor each, as in the fullscale
  testbench, so they do not interact.
- ``scripts/array_timing.py`` pools each edge's deviations from its array's mean. sigma_t_ps is the
  worse of the rising and falling spreads, and the mean delays are printed beside it.
- Without mismatch (the tt deck of seed 2 run with the kit's mismatch switch off) the same bench
  gives 0.06 ps rising and 0.11 ps falling, so the timestep adds nothing that matters.
- The bench stops at 32 cells a sample. One run takes about 5 CPU minutes, and 64 cells would add
  about 30 CPU minutes to CI over the row's six runs. Two samples give 64 cells per corner, but
  each sample is judged alone.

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
  room to the nearer edge of the window, VRST to VRST + 384 mV. The smallest room is divided by the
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
==================================  ==========  ============  ============  ============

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

CPU minutes per run, one sample at one corner:

==================  ========  ========  ========
Bench               tt        ss_cold   ff_hot
==================  ========  ========  ========
array_sigma         0.8       0.5       0.5
array_timing        4.9       4.9       4.9
sensor_offsets      1.3       1.3       1.3
==================  ========  ========  ========

The three rows add about 40 CPU minutes to CI over their 18 runs, three quarters of it in
array_timing.

Findings
~~~~~~~~

- Timing spread over its bound at every corner (array_sigma_t). 3 sigma_t is 25 to 53 ps against
  the 20 ps skew that the sensor is proven to read. The rising edge of the OUTP current spreads 1.6
  to 3.6 times as much as the falling edge, and the rising edge is the one where G is already high
  and the current moves while GB falls slowly from the top rail through the weak stacked pull-down
  of the driver (nfet_01v8 0.6/0.15, two in series). A copy of the tt deck of seed 1 that also
  times G and GB at half VDDD (array 0, 16 cells, run directly in ngspice) gives 7.4 ps on the
  rising G and 14.4 ps on the falling GB against 17.2 ps at the output, but a fit of the output
  crossing on both leaves 16 ps unexplained. Most of the spread probably arises while the switch
  pair splits the current with GB still near the rail, where threshold errors of the switch and
  cascode devices shift the split along a slow edge. Which devices dominate is not isolated yet. A
  faster GB fall near the rail (a stronger pull-down) is the first change to try.
- sigma(I)/I reaches 1.61% at ss_cold (seed 2), above the 1.3% of the plan and the 1.36% that the
  second review estimated. Three seeds at tt give 1.13% (the earlier probe run, seed 20240), 1.30%
  and 1.49%. The lower bound holds everywhere, and the window bound was set from these figures.
- The Q TIA output common mode sits 0.25 V to 0.27 V above VCM with seed 1 at every corner (about
  0.17 V already at the operating point with the LO stopped), which puts both Q trip levels outside
  the window and makes sigma_room_pct negative. With seed 2 it sits 75 mV to 101 mV below VCM. The
  CMFB steers two of eleven sink units per side, so its range is small against the draw. Note that
  the TIA's devices carry m without mult, so the kit gives each of them the mismatch of one finger
  and the spread is larger than the drawn devices will have.
- Comparator offsets reach 43 mV at ff_hot (the VQP comparator, seed 2) against the 15 mV of the
  plan, and 22 mV at tt. With the Q outputs 75 mV below VCM in the same draw this leaves 54 mV to
  VRST, room for 0.79% only. The comparators' latch devices are minimum size, and their offset
  referred to the input grows where the lvt pair runs with little gain at ff_hot. This too is read
  from the figures and the netlist, not isolated by a run.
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

Results today (fullscale and tia, schematic, ``make crossed CROSSED_BENCHES="fullscale tia"``):

- ifs_ma lies between 2.005 mA (ss_hot_low) and 2.018 mA (ff_cold_high), within 1.8 to 2.2 mA at
  every crossing.
- The TIA's differential phase margin is at least 81.9 degrees (ss_cold_rc_low) and its
  common-mode margin at least 85.7 degrees. Both rows are met at every crossing.
- With resistors low at ss_cold, VCM falls to 0.50 V and the TIA output common mode to 0.54 V. With
  them high at ff_hot, VCM rises to 0.72 V. The TIA still keeps 354 mV of tail margin at the first.

The chain and kick benches are not in the record yet. The fullscale runs take about 1.8 CPU minutes
a crossing and the tia runs a few seconds.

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
