Arrimap full-scale current, codes 255 and 0
.include ../cells/arrimap_bias.spice
.include ../cells/arrimap_latch.spice
.include ../cells/arrimap_array.spice

* SUPPLIES
* The bias block has its own VDDA source so that its current can be read alone.
Vdda vdda 0 {vdd}
Vdda_bias vdda_bias 0 {vdd}
Vddd vddd 0 {vddd}

* REFERENCE CURRENT
* The same bench source as every other testbench: 62.75 uA with 5 MOhm and 1 pF of its own
Iref vdda iref 62.75u
Rref vdda iref 5Meg
Cref iref 0 1p
Xbias iref vbn vbc vbo vbt vbf vbr vcm vrst vdda_bias 0 arrimap_bias

* CLOCK AND CODE
* The code holds 255 for the edges at 2 and 12 ns, falls to 0 in mid-period at 17 ns, and is
* captured at 22 ns. The reference cell keeps D high and SEL high throughout.
Vclk clk_src 0 pulse(0 {vddd} 2n 100p 100p 4.9n 10n)
Vcode code_src 0 pwl(0 {vddd} 17n {vddd} 17.1n 0)
Rclk0 clk_src clk0 1k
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
Rdata0 code_src data0 1k
Rdata1 code_src data1 1k
Rdata2 code_src data2 1k
Rdata3 code_src data3 1k
Rdata4 code_src data4 1k
Rdata5 code_src data5 1k
Rdata6 code_src data6 1k
Rdata7 code_src data7 1k
Rdata8 code_src data8 1k
Rdata9 code_src data9 1k
Rdata10 code_src data10 1k
Rdata11 code_src data11 1k
Rdata12 code_src data12 1k
Rdata13 code_src data13 1k
Rdata14 code_src data14 1k
Rdata15 vddd data15 1k
Rdata16 code_src data16 1k
Rdata17 code_src data17 1k
Rdata18 code_src data18 1k
Rdata19 code_src data19 1k

* LATCHES
Xlatch0 data0 clk0 g0 gb0 vddd 0 arrimap_latch
Xlatch1 data1 clk1 g1 gb1 vddd 0 arrimap_latch
Xlatch2 data2 clk2 g2 gb2 vddd 0 arrimap_latch
Xlatch3 data3 clk3 g3 gb3 vddd 0 arrimap_latch
Xlatch4 data4 clk4 g4 gb4 vddd 0 arrimap_latch
Xlatch5 data5 clk5 g5 gb5 vddd 0 arrimap_latch
Xlatch6 data6 clk6 g6 gb6 vddd 0 arrimap_latch
Xlatch7 data7 clk7 g7 gb7 vddd 0 arrimap_latch
Xlatch8 data8 clk8 g8 gb8 vddd 0 arrimap_latch
Xlatch9 data9 clk9 g9 gb9 vddd 0 arrimap_latch
Xlatch10 data10 clk10 g10 gb10 vddd 0 arrimap_latch
Xlatch11 data11 clk11 g11 gb11 vddd 0 arrimap_latch
Xlatch12 data12 clk12 g12 gb12 vddd 0 arrimap_latch
Xlatch13 data13 clk13 g13 gb13 vddd 0 arrimap_latch
Xlatch14 data14 clk14 g14 gb14 vddd 0 arrimap_latch
Xlatch15 data15 clk15 g15 gb15 vddd 0 arrimap_latch
Xlatch16 data16 clk16 g16 gb16 vddd 0 arrimap_latch
Xlatch17 data17 clk17 g17 gb17 vddd 0 arrimap_latch
Xlatch18 data18 clk18 g18 gb18 vddd 0 arrimap_latch
Xlatch19 data19 clk19 g19 gb19 vddd 0 arrimap_latch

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
Xarray outp outn measp measn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gb16 gb17 gb18 gb19 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 vddd 0 0 0 0 vbn vbc vbo vddd 0 arrimap_array

* LOADS
* 14 parallel 704 ohm segments make each 50 ohm output load, and the 2 pF MIM stands for the pad.
Vsense_p vdda load_p 0
XRload_p load_p outp 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n vdda outn 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XCpad_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCpad_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRmeas_p vdda measp 0 sky130_fd_pr__res_high_po w=1 l=4.98
XRmeas_n vdda measn 0 sky130_fd_pr__res_high_po w=1 l=4.98

.option klu
.tran 10p 32n

* MEASUREMENTS
.meas tran i_code255 avg i(Vsense_p) from=8n to=12n
.meas tran i_code0 avg i(Vsense_p) from=28n to=32n
.meas tran ifs_ma param='(i_code255-i_code0)*1e3'
.meas tran ibias_ua avg par('-i(Vdda_bias)*1e6') from=8n to=12n
.end
