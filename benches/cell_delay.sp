Arrimap unary cell delays from the differential output current, after short and long off and on times
.include ../cells/arrimap_bias.spice
.include ../cells/arrimap_latch.spice
.include ../cells/arrimap_array.spice

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 62.75u
Rref vdda iref 5Meg
Cref iref 0 1p
Xbias iref vbn vbc vbo vbt vbf vbr vcm vrst vdda 0 arrimap_bias

* CLOCKS AND DATA
* Every latch takes one edge at 2 ns, which sets cell 0 and the other unary and binary cells off and
* the reference on. Only cell 0's latch is clocked after that, because an edge on every latch costs
* about 200 timesteps. Cell 0 turns on after about 18 ns off (not timed), off after 10 ns on, on after
* 10 ns off, off after 10 ns on, on after 320 ns off and off after 320 ns on. D moves half way
* through each high clock phase, while the master is closed.
Vclk0 clk0_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 20n 0 20.1n {vddd} 25n {vddd} 25.1n 0 30n 0 30.1n {vddd} 35n {vddd} 35.1n 0 40n 0 40.1n {vddd} 45n {vddd} 45.1n 0 50n 0 50.1n {vddd} 55n {vddd} 55.1n 0 370n 0 370.1n {vddd} 375n {vddd} 375.1n 0 690n 0 690.1n {vddd} 695n {vddd} 695.1n 0)
Vclk clk_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0)
Vdata0 data0_src 0 pwl(0n 0 12.5n 0 12.6n {vddd} 22.5n {vddd} 22.6n 0 32.5n 0 32.6n {vddd} 42.5n {vddd} 42.6n 0 362.5n 0 362.6n {vddd} 682.5n {vddd} 682.6n 0)
Rclk0 clk0_src clk0 1k
Rdata0 data0_src data0 1k
Xlatch0 data0 clk0 g0 gb0 vddd 0 arrimap_latch
Rclk1 clk_src clk1 1k
Rclk2 clk_src clk2 1k
Rclk3 clk_src clk3 1k
Rclk4 clk_src clk4 1k
Rclk5 clk_src clk5 1k
Rclk6 clk_src clk6 1k
Rclk7 clk_src clk7 1k
Rclk8 clk_src clk8 1k
Rclk9 clk_src clk9 1k
Rclk10 clk_src clk10 1k
Rclk11 clk_src clk11 1k
Rclk12 clk_src clk12 1k
Rclk13 clk_src clk13 1k
Rclk14 clk_src clk14 1k
Rclk15 clk_src clk15 1k
Rclk16 clk_src clk16 1k
Rclk17 clk_src clk17 1k
Rclk18 clk_src clk18 1k
Rclk19 clk_src clk19 1k
Rlow 0 data_low 1k
Rhigh vddd data_high 1k
Xlatch1 data_low clk1 g1 gb1 vddd 0 arrimap_latch
Xlatch2 data_low clk2 g2 gb2 vddd 0 arrimap_latch
Xlatch3 data_low clk3 g3 gb3 vddd 0 arrimap_latch
Xlatch4 data_low clk4 g4 gb4 vddd 0 arrimap_latch
Xlatch5 data_low clk5 g5 gb5 vddd 0 arrimap_latch
Xlatch6 data_low clk6 g6 gb6 vddd 0 arrimap_latch
Xlatch7 data_low clk7 g7 gb7 vddd 0 arrimap_latch
Xlatch8 data_low clk8 g8 gb8 vddd 0 arrimap_latch
Xlatch9 data_low clk9 g9 gb9 vddd 0 arrimap_latch
Xlatch10 data_low clk10 g10 gb10 vddd 0 arrimap_latch
Xlatch11 data_low clk11 g11 gb11 vddd 0 arrimap_latch
Xlatch12 data_low clk12 g12 gb12 vddd 0 arrimap_latch
Xlatch13 data_low clk13 g13 gb13 vddd 0 arrimap_latch
Xlatch14 data_low clk14 g14 gb14 vddd 0 arrimap_latch
Xlatch15 data_high clk15 g15 gb15 vddd 0 arrimap_latch
Xlatch16 data_low clk16 g16 gb16 vddd 0 arrimap_latch
Xlatch17 data_low clk17 g17 gb17 vddd 0 arrimap_latch
Xlatch18 data_low clk18 g18 gb18 vddd 0 arrimap_latch
Xlatch19 data_low clk19 g19 gb19 vddd 0 arrimap_latch

* GATE WIRING
Cwire_g0 g0 0 10f
Cwire_gb0 gb0 0 10f
Cwire_g1 g1 0 10f
Cwire_gb1 gb1 0 10f
Cwire_g2 g2 0 10f
Cwire_gb2 gb2 0 10f
Cwire_g3 g3 0 10f
Cwire_gb3 gb3 0 10f
Cwire_g4 g4 0 10f
Cwire_gb4 gb4 0 10f
Cwire_g5 g5 0 10f
Cwire_gb5 gb5 0 10f
Cwire_g6 g6 0 10f
Cwire_gb6 gb6 0 10f
Cwire_g7 g7 0 10f
Cwire_gb7 gb7 0 10f
Cwire_g8 g8 0 10f
Cwire_gb8 gb8 0 10f
Cwire_g9 g9 0 10f
Cwire_gb9 gb9 0 10f
Cwire_g10 g10 0 10f
Cwire_gb10 gb10 0 10f
Cwire_g11 g11 0 10f
Cwire_gb11 gb11 0 10f
Cwire_g12 g12 0 10f
Cwire_gb12 gb12 0 10f
Cwire_g13 g13 0 10f
Cwire_gb13 gb13 0 10f
Cwire_g14 g14 0 10f
Cwire_gb14 gb14 0 10f
Cwire_g15 g15 0 10f
Cwire_gb15 gb15 0 10f
Cwire_g16 g16 0 10f
Cwire_gb16 gb16 0 10f
Cwire_g17 g17 0 10f
Cwire_gb17 gb17 0 10f
Cwire_g18 g18 0 10f
Cwire_gb18 gb18 0 10f
Cwire_g19 g19 0 10f
Cwire_gb19 gb19 0 10f

* ARRAY
* The reference steers into MEAS, every other SEL is low.
Xarray outp outn measp measn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gb16 gb17 gb18 gb19
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddd 0 0 0 0 vbn vbc vbo vddd 0 arrimap_array

* LOADS
* As in the fullscale testbench, each side through its own sense source
Vsense_p vdda load_p 0
Vsense_n vdda load_n 0
XRload_p load_p outp 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n load_n outn 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XCpad_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCpad_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRmeas_p vdda measp 0 sky130_fd_pr__res_high_po w=1 l=4.98
XRmeas_n vdda measn 0 sky130_fd_pr__res_high_po w=1 l=4.98

.option klu
.tran 0.5n 700n

* DELAYS
* Each edge is timed from the clock source's edge to where the differential output current crosses
* half way between its settled levels before and after the edge, so the cell's own amplitude and the
* static current of the other cells move no crossing. The step's centroid is timed too: the instant
* of an ideal step that carries the same charge, which is what the spectrum sees when turn-on and
* turn-off differ in shape. The 10 to 90% time of the same step is printed beside them.
.control
set num_threads=1
save i(vsense_p) i(vsense_n)
run
let diff = i(vsense_p) - i(vsense_n)
let edge = 30e-9
let before = edge - 4e-9
let settled = edge + 6e-9
let after = edge + 9.9e-9
meas tran level_before avg diff from=$&before to=$&edge
meas tran level_after avg diff from=$&settled to=$&after
meas tran area integ diff from=$&edge to=$&after
let half = (level_before + level_after) / 2
let low10 = level_before + 0.1 * (level_after - level_before)
let high90 = level_before + 0.9 * (level_after - level_before)
meas tran crossing when diff=$&half cross=1 from=$&edge to=$&settled
meas tran at10 when diff=$&low10 cross=1 from=$&edge to=$&settled
meas tran at90 when diff=$&high90 cross=1 from=$&edge to=$&settled
let fall_short_s = crossing - edge - 50e-12
let fall_short_step_s = at90 - at10
let fall_short_a = abs(level_after - level_before)
let fall_short_centroid_s = after - edge - 50e-12 - (area - level_before * (after - edge)) / (level_after - level_before)
print fall_short_s fall_short_centroid_s fall_short_step_s fall_short_a
let edge = 40e-9
let before = edge - 4e-9
let settled = edge + 6e-9
let after = edge + 9.9e-9
meas tran level_before avg diff from=$&before to=$&edge
meas tran level_after avg diff from=$&settled to=$&after
meas tran area integ diff from=$&edge to=$&after
let half = (level_before + level_after) / 2
let low10 = level_before + 0.1 * (level_after - level_before)
let high90 = level_before + 0.9 * (level_after - level_before)
meas tran crossing when diff=$&half cross=1 from=$&edge to=$&settled
meas tran at10 when diff=$&low10 cross=1 from=$&edge to=$&settled
meas tran at90 when diff=$&high90 cross=1 from=$&edge to=$&settled
let rise_short_s = crossing - edge - 50e-12
let rise_short_step_s = at90 - at10
let rise_short_a = abs(level_after - level_before)
let rise_short_centroid_s = after - edge - 50e-12 - (area - level_before * (after - edge)) / (level_after - level_before)
print rise_short_s rise_short_centroid_s rise_short_step_s rise_short_a
let edge = 50e-9
let before = edge - 4e-9
let settled = edge + 6e-9
let after = edge + 9.9e-9
meas tran level_before avg diff from=$&before to=$&edge
meas tran level_after avg diff from=$&settled to=$&after
meas tran area integ diff from=$&edge to=$&after
let half = (level_before + level_after) / 2
let low10 = level_before + 0.1 * (level_after - level_before)
let high90 = level_before + 0.9 * (level_after - level_before)
meas tran crossing when diff=$&half cross=1 from=$&edge to=$&settled
meas tran at10 when diff=$&low10 cross=1 from=$&edge to=$&settled
meas tran at90 when diff=$&high90 cross=1 from=$&edge to=$&settled
let fall_short_b_s = crossing - edge - 50e-12
let fall_short_b_step_s = at90 - at10
let fall_short_b_a = abs(level_after - level_before)
let fall_short_b_centroid_s = after - edge - 50e-12 - (area - level_before * (after - edge)) / (level_after - level_before)
print fall_short_b_s fall_short_b_centroid_s fall_short_b_step_s fall_short_b_a
let edge = 370e-9
let before = edge - 4e-9
let settled = edge + 6e-9
let after = edge + 9.9e-9
meas tran level_before avg diff from=$&before to=$&edge
meas tran level_after avg diff from=$&settled to=$&after
meas tran area integ diff from=$&edge to=$&after
let half = (level_before + level_after) / 2
let low10 = level_before + 0.1 * (level_after - level_before)
let high90 = level_before + 0.9 * (level_after - level_before)
meas tran crossing when diff=$&half cross=1 from=$&edge to=$&settled
meas tran at10 when diff=$&low10 cross=1 from=$&edge to=$&settled
meas tran at90 when diff=$&high90 cross=1 from=$&edge to=$&settled
let rise_long_s = crossing - edge - 50e-12
let rise_long_step_s = at90 - at10
let rise_long_a = abs(level_after - level_before)
let rise_long_centroid_s = after - edge - 50e-12 - (area - level_before * (after - edge)) / (level_after - level_before)
print rise_long_s rise_long_centroid_s rise_long_step_s rise_long_a
let edge = 690e-9
let before = edge - 4e-9
let settled = edge + 6e-9
let after = edge + 9.9e-9
meas tran level_before avg diff from=$&before to=$&edge
meas tran level_after avg diff from=$&settled to=$&after
meas tran area integ diff from=$&edge to=$&after
let half = (level_before + level_after) / 2
let low10 = level_before + 0.1 * (level_after - level_before)
let high90 = level_before + 0.9 * (level_after - level_before)
meas tran crossing when diff=$&half cross=1 from=$&edge to=$&settled
meas tran at10 when diff=$&low10 cross=1 from=$&edge to=$&settled
meas tran at90 when diff=$&high90 cross=1 from=$&edge to=$&settled
let fall_long_s = crossing - edge - 50e-12
let fall_long_step_s = at90 - at10
let fall_long_a = abs(level_after - level_before)
let fall_long_centroid_s = after - edge - 50e-12 - (area - level_before * (after - edge)) / (level_after - level_before)
print fall_long_s fall_long_centroid_s fall_long_step_s fall_long_a
.endc
.end
