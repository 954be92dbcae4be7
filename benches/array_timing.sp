Arrimap cell timing spread, unary cells toggled one at a time

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 62.75u
Rref vdda iref 5Meg
Cref iref 0 1p
Xbias iref vbn vbc vbo vbt vbf vbr vcm vrst vdda 0 arrimap_bias

* CLOCKS
* Every latch takes one edge at 2 ns with D low, so all cells start on OUTN. Cell k then has a
* slot of four rising clock edges 10 ns apart from 20 + 40k ns, with D high, low, high and low.
* The first pair turns the cell on and off, so every measured pair follows exactly 10 ns of off time
* whatever the cell's place in the sequence. The clock stays high after the last edge.
* Only the latches under test are clocked, because an edge on every latch costs about 200 timesteps.
* Each latch has its own 1 kOhm to its clock source, as in the fullscale testbench, so the clock
* nets do not interact.
Vclk0 clk0_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 20n 0 20.1n {vddd} 25n {vddd} 25.1n 0 30n 0 30.1n {vddd} 35n {vddd} 35.1n 0 40n 0 40.1n {vddd} 45n {vddd} 45.1n 0 50n 0 50.1n {vddd})
Vclk1 clk1_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 60n 0 60.1n {vddd} 65n {vddd} 65.1n 0 70n 0 70.1n {vddd} 75n {vddd} 75.1n 0 80n 0 80.1n {vddd} 85n {vddd} 85.1n 0 90n 0 90.1n {vddd})
Vclk2 clk2_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 100n 0 100.1n {vddd} 105n {vddd} 105.1n 0 110n 0 110.1n {vddd} 115n {vddd} 115.1n 0 120n 0 120.1n {vddd} 125n {vddd} 125.1n 0 130n 0 130.1n {vddd})
Vclk3 clk3_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 140n 0 140.1n {vddd} 145n {vddd} 145.1n 0 150n 0 150.1n {vddd} 155n {vddd} 155.1n 0 160n 0 160.1n {vddd} 165n {vddd} 165.1n 0 170n 0 170.1n {vddd})
Vclk4 clk4_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 180n 0 180.1n {vddd} 185n {vddd} 185.1n 0 190n 0 190.1n {vddd} 195n {vddd} 195.1n 0 200n 0 200.1n {vddd} 205n {vddd} 205.1n 0 210n 0 210.1n {vddd})
Vclk5 clk5_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 220n 0 220.1n {vddd} 225n {vddd} 225.1n 0 230n 0 230.1n {vddd} 235n {vddd} 235.1n 0 240n 0 240.1n {vddd} 245n {vddd} 245.1n 0 250n 0 250.1n {vddd})
Vclk6 clk6_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 260n 0 260.1n {vddd} 265n {vddd} 265.1n 0 270n 0 270.1n {vddd} 275n {vddd} 275.1n 0 280n 0 280.1n {vddd} 285n {vddd} 285.1n 0 290n 0 290.1n {vddd})
Vclk7 clk7_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 300n 0 300.1n {vddd} 305n {vddd} 305.1n 0 310n 0 310.1n {vddd} 315n {vddd} 315.1n 0 320n 0 320.1n {vddd} 325n {vddd} 325.1n 0 330n 0 330.1n {vddd})
Vclk8 clk8_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 340n 0 340.1n {vddd} 345n {vddd} 345.1n 0 350n 0 350.1n {vddd} 355n {vddd} 355.1n 0 360n 0 360.1n {vddd} 365n {vddd} 365.1n 0 370n 0 370.1n {vddd})
Vclk9 clk9_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 380n 0 380.1n {vddd} 385n {vddd} 385.1n 0 390n 0 390.1n {vddd} 395n {vddd} 395.1n 0 400n 0 400.1n {vddd} 405n {vddd} 405.1n 0 410n 0 410.1n {vddd})
Vclk10 clk10_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 420n 0 420.1n {vddd} 425n {vddd} 425.1n 0 430n 0 430.1n {vddd} 435n {vddd} 435.1n 0 440n 0 440.1n {vddd} 445n {vddd} 445.1n 0 450n 0 450.1n {vddd})
Vclk11 clk11_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 460n 0 460.1n {vddd} 465n {vddd} 465.1n 0 470n 0 470.1n {vddd} 475n {vddd} 475.1n 0 480n 0 480.1n {vddd} 485n {vddd} 485.1n 0 490n 0 490.1n {vddd})
Vclk12 clk12_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 500n 0 500.1n {vddd} 505n {vddd} 505.1n 0 510n 0 510.1n {vddd} 515n {vddd} 515.1n 0 520n 0 520.1n {vddd} 525n {vddd} 525.1n 0 530n 0 530.1n {vddd})
Vclk13 clk13_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 540n 0 540.1n {vddd} 545n {vddd} 545.1n 0 550n 0 550.1n {vddd} 555n {vddd} 555.1n 0 560n 0 560.1n {vddd} 565n {vddd} 565.1n 0 570n 0 570.1n {vddd})
Vclk14 clk14_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 580n 0 580.1n {vddd} 585n {vddd} 585.1n 0 590n 0 590.1n {vddd} 595n {vddd} 595.1n 0 600n 0 600.1n {vddd} 605n {vddd} 605.1n 0 610n 0 610.1n {vddd})
Vclk15 clk15_src 0 pwl(0n 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 620n 0 620.1n {vddd} 625n {vddd} 625.1n 0 630n 0 630.1n {vddd} 635n {vddd} 635.1n 0 640n 0 640.1n {vddd} 645n {vddd} 645.1n 0 650n 0 650.1n {vddd})

* DATA
* D of cell k rises with the last edge of cell k-1 and then changes half way through each high
* clock phase of its own, while the master is closed.
Vdata0 data0_src 0 pwl(0n 0 10n 0 10.1n {vddd} 22.5n {vddd} 22.6n 0 32.5n 0 32.6n {vddd} 42.5n {vddd} 42.6n 0)
Vdata1 data1_src 0 pwl(0n 0 50n 0 50.1n {vddd} 62.5n {vddd} 62.6n 0 72.5n 0 72.6n {vddd} 82.5n {vddd} 82.6n 0)
Vdata2 data2_src 0 pwl(0n 0 90n 0 90.1n {vddd} 102.5n {vddd} 102.6n 0 112.5n 0 112.6n {vddd} 122.5n {vddd} 122.6n 0)
Vdata3 data3_src 0 pwl(0n 0 130n 0 130.1n {vddd} 142.5n {vddd} 142.6n 0 152.5n 0 152.6n {vddd} 162.5n {vddd} 162.6n 0)
Vdata4 data4_src 0 pwl(0n 0 170n 0 170.1n {vddd} 182.5n {vddd} 182.6n 0 192.5n 0 192.6n {vddd} 202.5n {vddd} 202.6n 0)
Vdata5 data5_src 0 pwl(0n 0 210n 0 210.1n {vddd} 222.5n {vddd} 222.6n 0 232.5n 0 232.6n {vddd} 242.5n {vddd} 242.6n 0)
Vdata6 data6_src 0 pwl(0n 0 250n 0 250.1n {vddd} 262.5n {vddd} 262.6n 0 272.5n 0 272.6n {vddd} 282.5n {vddd} 282.6n 0)
Vdata7 data7_src 0 pwl(0n 0 290n 0 290.1n {vddd} 302.5n {vddd} 302.6n 0 312.5n 0 312.6n {vddd} 322.5n {vddd} 322.6n 0)
Vdata8 data8_src 0 pwl(0n 0 330n 0 330.1n {vddd} 342.5n {vddd} 342.6n 0 352.5n 0 352.6n {vddd} 362.5n {vddd} 362.6n 0)
Vdata9 data9_src 0 pwl(0n 0 370n 0 370.1n {vddd} 382.5n {vddd} 382.6n 0 392.5n 0 392.6n {vddd} 402.5n {vddd} 402.6n 0)
Vdata10 data10_src 0 pwl(0n 0 410n 0 410.1n {vddd} 422.5n {vddd} 422.6n 0 432.5n 0 432.6n {vddd} 442.5n {vddd} 442.6n 0)
Vdata11 data11_src 0 pwl(0n 0 450n 0 450.1n {vddd} 462.5n {vddd} 462.6n 0 472.5n 0 472.6n {vddd} 482.5n {vddd} 482.6n 0)
Vdata12 data12_src 0 pwl(0n 0 490n 0 490.1n {vddd} 502.5n {vddd} 502.6n 0 512.5n 0 512.6n {vddd} 522.5n {vddd} 522.6n 0)
Vdata13 data13_src 0 pwl(0n 0 530n 0 530.1n {vddd} 542.5n {vddd} 542.6n 0 552.5n 0 552.6n {vddd} 562.5n {vddd} 562.6n 0)
Vdata14 data14_src 0 pwl(0n 0 570n 0 570.1n {vddd} 582.5n {vddd} 582.6n 0 592.5n 0 592.6n {vddd} 602.5n {vddd} 602.6n 0)
Vdata15 data15_src 0 pwl(0n 0 610n 0 610.1n {vddd} 622.5n {vddd} 622.6n 0 632.5n 0 632.6n {vddd} 642.5n {vddd} 642.6n 0)
Rlow 0 gate_low 1k
Rhigh vddd gate_high 1k

* ARRAY 0
* Binary cells stay on OUTN with static gates, and every SEL is low.
Rclk0_0 clk0_src clk0_0 1k
Rdata0_0 data0_src data0_0 1k
Xlatch0_0 data0_0 clk0_0 g0_0 gb0_0 vddd 0 arrimap_latch
Cwire_g0_0 g0_0 0 10f
Cwire_gb0_0 gb0_0 0 10f
Rclk0_1 clk1_src clk0_1 1k
Rdata0_1 data1_src data0_1 1k
Xlatch0_1 data0_1 clk0_1 g0_1 gb0_1 vddd 0 arrimap_latch
Cwire_g0_1 g0_1 0 10f
Cwire_gb0_1 gb0_1 0 10f
Rclk0_2 clk2_src clk0_2 1k
Rdata0_2 data2_src data0_2 1k
Xlatch0_2 data0_2 clk0_2 g0_2 gb0_2 vddd 0 arrimap_latch
Cwire_g0_2 g0_2 0 10f
Cwire_gb0_2 gb0_2 0 10f
Rclk0_3 clk3_src clk0_3 1k
Rdata0_3 data3_src data0_3 1k
Xlatch0_3 data0_3 clk0_3 g0_3 gb0_3 vddd 0 arrimap_latch
Cwire_g0_3 g0_3 0 10f
Cwire_gb0_3 gb0_3 0 10f
Rclk0_4 clk4_src clk0_4 1k
Rdata0_4 data4_src data0_4 1k
Xlatch0_4 data0_4 clk0_4 g0_4 gb0_4 vddd 0 arrimap_latch
Cwire_g0_4 g0_4 0 10f
Cwire_gb0_4 gb0_4 0 10f
Rclk0_5 clk5_src clk0_5 1k
Rdata0_5 data5_src data0_5 1k
Xlatch0_5 data0_5 clk0_5 g0_5 gb0_5 vddd 0 arrimap_latch
Cwire_g0_5 g0_5 0 10f
Cwire_gb0_5 gb0_5 0 10f
Rclk0_6 clk6_src clk0_6 1k
Rdata0_6 data6_src data0_6 1k
Xlatch0_6 data0_6 clk0_6 g0_6 gb0_6 vddd 0 arrimap_latch
Cwire_g0_6 g0_6 0 10f
Cwire_gb0_6 gb0_6 0 10f
Rclk0_7 clk7_src clk0_7 1k
Rdata0_7 data7_src data0_7 1k
Xlatch0_7 data0_7 clk0_7 g0_7 gb0_7 vddd 0 arrimap_latch
Cwire_g0_7 g0_7 0 10f
Cwire_gb0_7 gb0_7 0 10f
Rclk0_8 clk8_src clk0_8 1k
Rdata0_8 data8_src data0_8 1k
Xlatch0_8 data0_8 clk0_8 g0_8 gb0_8 vddd 0 arrimap_latch
Cwire_g0_8 g0_8 0 10f
Cwire_gb0_8 gb0_8 0 10f
Rclk0_9 clk9_src clk0_9 1k
Rdata0_9 data9_src data0_9 1k
Xlatch0_9 data0_9 clk0_9 g0_9 gb0_9 vddd 0 arrimap_latch
Cwire_g0_9 g0_9 0 10f
Cwire_gb0_9 gb0_9 0 10f
Rclk0_10 clk10_src clk0_10 1k
Rdata0_10 data10_src data0_10 1k
Xlatch0_10 data0_10 clk0_10 g0_10 gb0_10 vddd 0 arrimap_latch
Cwire_g0_10 g0_10 0 10f
Cwire_gb0_10 gb0_10 0 10f
Rclk0_11 clk11_src clk0_11 1k
Rdata0_11 data11_src data0_11 1k
Xlatch0_11 data0_11 clk0_11 g0_11 gb0_11 vddd 0 arrimap_latch
Cwire_g0_11 g0_11 0 10f
Cwire_gb0_11 gb0_11 0 10f
Rclk0_12 clk12_src clk0_12 1k
Rdata0_12 data12_src data0_12 1k
Xlatch0_12 data0_12 clk0_12 g0_12 gb0_12 vddd 0 arrimap_latch
Cwire_g0_12 g0_12 0 10f
Cwire_gb0_12 gb0_12 0 10f
Rclk0_13 clk13_src clk0_13 1k
Rdata0_13 data13_src data0_13 1k
Xlatch0_13 data0_13 clk0_13 g0_13 gb0_13 vddd 0 arrimap_latch
Cwire_g0_13 g0_13 0 10f
Cwire_gb0_13 gb0_13 0 10f
Rclk0_14 clk14_src clk0_14 1k
Rdata0_14 data14_src data0_14 1k
Xlatch0_14 data0_14 clk0_14 g0_14 gb0_14 vddd 0 arrimap_latch
Cwire_g0_14 g0_14 0 10f
Cwire_gb0_14 gb0_14 0 10f
Rclk0_15 clk15_src clk0_15 1k
Rdata0_15 data15_src data0_15 1k
Xlatch0_15 data0_15 clk0_15 g0_15 gb0_15 vddd 0 arrimap_latch
Cwire_g0_15 g0_15 0 10f
Cwire_gb0_15 gb0_15 0 10f
Xarray0 port0 portn0 measp0 measn0
+ g0_0 g0_1 g0_2 g0_3 g0_4 g0_5 g0_6 g0_7 g0_8 g0_9 g0_10 g0_11 g0_12 g0_13 g0_14 g0_15 gate_low gate_low gate_low gate_low
+ gb0_0 gb0_1 gb0_2 gb0_3 gb0_4 gb0_5 gb0_6 gb0_7 gb0_8 gb0_9 gb0_10 gb0_11 gb0_12 gb0_13 gb0_14 gb0_15 gate_high gate_high gate_high gate_high
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ vbn vbc vbo vddd 0 arrimap_array
Vport0 outp0 port0 0
Vportn0 outn0 portn0 0
XRload_p0 vdda outp0 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n0 vdda outn0 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XCpad_p0 outp0 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCpad_n0 outn0 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRmeas_p0 vdda measp0 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
XRmeas_n0 vdda measn0 0 sky130_fd_pr__res_high_po w=1.41 l=7.48

* ARRAY 1
* Binary cells stay on OUTN with static gates, and every SEL is low.
Rclk1_0 clk0_src clk1_0 1k
Rdata1_0 data0_src data1_0 1k
Xlatch1_0 data1_0 clk1_0 g1_0 gb1_0 vddd 0 arrimap_latch
Cwire_g1_0 g1_0 0 10f
Cwire_gb1_0 gb1_0 0 10f
Rclk1_1 clk1_src clk1_1 1k
Rdata1_1 data1_src data1_1 1k
Xlatch1_1 data1_1 clk1_1 g1_1 gb1_1 vddd 0 arrimap_latch
Cwire_g1_1 g1_1 0 10f
Cwire_gb1_1 gb1_1 0 10f
Rclk1_2 clk2_src clk1_2 1k
Rdata1_2 data2_src data1_2 1k
Xlatch1_2 data1_2 clk1_2 g1_2 gb1_2 vddd 0 arrimap_latch
Cwire_g1_2 g1_2 0 10f
Cwire_gb1_2 gb1_2 0 10f
Rclk1_3 clk3_src clk1_3 1k
Rdata1_3 data3_src data1_3 1k
Xlatch1_3 data1_3 clk1_3 g1_3 gb1_3 vddd 0 arrimap_latch
Cwire_g1_3 g1_3 0 10f
Cwire_gb1_3 gb1_3 0 10f
Rclk1_4 clk4_src clk1_4 1k
Rdata1_4 data4_src data1_4 1k
Xlatch1_4 data1_4 clk1_4 g1_4 gb1_4 vddd 0 arrimap_latch
Cwire_g1_4 g1_4 0 10f
Cwire_gb1_4 gb1_4 0 10f
Rclk1_5 clk5_src clk1_5 1k
Rdata1_5 data5_src data1_5 1k
Xlatch1_5 data1_5 clk1_5 g1_5 gb1_5 vddd 0 arrimap_latch
Cwire_g1_5 g1_5 0 10f
Cwire_gb1_5 gb1_5 0 10f
Rclk1_6 clk6_src clk1_6 1k
Rdata1_6 data6_src data1_6 1k
Xlatch1_6 data1_6 clk1_6 g1_6 gb1_6 vddd 0 arrimap_latch
Cwire_g1_6 g1_6 0 10f
Cwire_gb1_6 gb1_6 0 10f
Rclk1_7 clk7_src clk1_7 1k
Rdata1_7 data7_src data1_7 1k
Xlatch1_7 data1_7 clk1_7 g1_7 gb1_7 vddd 0 arrimap_latch
Cwire_g1_7 g1_7 0 10f
Cwire_gb1_7 gb1_7 0 10f
Rclk1_8 clk8_src clk1_8 1k
Rdata1_8 data8_src data1_8 1k
Xlatch1_8 data1_8 clk1_8 g1_8 gb1_8 vddd 0 arrimap_latch
Cwire_g1_8 g1_8 0 10f
Cwire_gb1_8 gb1_8 0 10f
Rclk1_9 clk9_src clk1_9 1k
Rdata1_9 data9_src data1_9 1k
Xlatch1_9 data1_9 clk1_9 g1_9 gb1_9 vddd 0 arrimap_latch
Cwire_g1_9 g1_9 0 10f
Cwire_gb1_9 gb1_9 0 10f
Rclk1_10 clk10_src clk1_10 1k
Rdata1_10 data10_src data1_10 1k
Xlatch1_10 data1_10 clk1_10 g1_10 gb1_10 vddd 0 arrimap_latch
Cwire_g1_10 g1_10 0 10f
Cwire_gb1_10 gb1_10 0 10f
Rclk1_11 clk11_src clk1_11 1k
Rdata1_11 data11_src data1_11 1k
Xlatch1_11 data1_11 clk1_11 g1_11 gb1_11 vddd 0 arrimap_latch
Cwire_g1_11 g1_11 0 10f
Cwire_gb1_11 gb1_11 0 10f
Rclk1_12 clk12_src clk1_12 1k
Rdata1_12 data12_src data1_12 1k
Xlatch1_12 data1_12 clk1_12 g1_12 gb1_12 vddd 0 arrimap_latch
Cwire_g1_12 g1_12 0 10f
Cwire_gb1_12 gb1_12 0 10f
Rclk1_13 clk13_src clk1_13 1k
Rdata1_13 data13_src data1_13 1k
Xlatch1_13 data1_13 clk1_13 g1_13 gb1_13 vddd 0 arrimap_latch
Cwire_g1_13 g1_13 0 10f
Cwire_gb1_13 gb1_13 0 10f
Rclk1_14 clk14_src clk1_14 1k
Rdata1_14 data14_src data1_14 1k
Xlatch1_14 data1_14 clk1_14 g1_14 gb1_14 vddd 0 arrimap_latch
Cwire_g1_14 g1_14 0 10f
Cwire_gb1_14 gb1_14 0 10f
Rclk1_15 clk15_src clk1_15 1k
Rdata1_15 data15_src data1_15 1k
Xlatch1_15 data1_15 clk1_15 g1_15 gb1_15 vddd 0 arrimap_latch
Cwire_g1_15 g1_15 0 10f
Cwire_gb1_15 gb1_15 0 10f
Xarray1 port1 portn1 measp1 measn1
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9 g1_10 g1_11 g1_12 g1_13 g1_14 g1_15 gate_low gate_low gate_low gate_low
+ gb1_0 gb1_1 gb1_2 gb1_3 gb1_4 gb1_5 gb1_6 gb1_7 gb1_8 gb1_9 gb1_10 gb1_11 gb1_12 gb1_13 gb1_14 gb1_15 gate_high gate_high gate_high gate_high
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ vbn vbc vbo vddd 0 arrimap_array
Vport1 outp1 port1 0
Vportn1 outn1 portn1 0
XRload_p1 vdda outp1 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n1 vdda outn1 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XCpad_p1 outp1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCpad_n1 outn1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRmeas_p1 vdda measp1 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
XRmeas_n1 vdda measn1 0 sky130_fd_pr__res_high_po w=1.41 l=7.48

.option klu
.tran 0.5n 660n

* CROSSING TIMES
* Each edge is timed where the port current crosses half way between its settled levels before
* and after it, so a cell's own amplitude error does not move its crossing. The OUTP crossings
* (rise_, fall_) are the timing rows' figures. The model takes the cells' spread from the crossings of
* the differential current OUTP minus OUTN (diff_rise_, diff_fall_), because a single side's current
* crosses its half level about 150 ps later on a rising edge than on a falling one; its mean delays
* come from the cell-delay testbench. A failed meas keeps its old value, so the differential
* crossings start from -1 s, which the post script refuses.
.control
set num_threads=1
save i(vport0) i(vportn0) i(vport1) i(vportn1)
run
let idiff0 = i(vport0) - i(vportn0)
let idiff1 = i(vport1) - i(vportn1)
let k = 0
while k < 16
  let rise_edge = 40n + 40n*k
  let fall_edge = rise_edge + 10n
  let before = rise_edge - 3n
  let settled = rise_edge + 6n
  let after = fall_edge + 6n
  let last = fall_edge + 9n
  meas tran off_level avg i(vport0) from=$&before to=$&rise_edge
  meas tran on_level avg i(vport0) from=$&settled to=$&fall_edge
  meas tran end_level avg i(vport0) from=$&after to=$&last
  let rise_level = (off_level + on_level)/2
  let fall_level = (on_level + end_level)/2
  meas tran rise_time when i(vport0)=$&rise_level rise=1 from=$&rise_edge to=$&settled
  meas tran fall_time when i(vport0)=$&fall_level fall=1 from=$&fall_edge to=$&after
  let rise_delay = rise_time - rise_edge
  let fall_delay = fall_time - fall_edge
  echo "rise_0_$&k = $&rise_delay"
  echo "fall_0_$&k = $&fall_delay"
  meas tran off_level avg idiff0 from=$&before to=$&rise_edge
  meas tran on_level avg idiff0 from=$&settled to=$&fall_edge
  meas tran end_level avg idiff0 from=$&after to=$&last
  let rise_level = (off_level + on_level)/2
  let fall_level = (on_level + end_level)/2
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when idiff0=$&rise_level rise=1 from=$&rise_edge to=$&settled
  meas tran fall_time when idiff0=$&fall_level fall=1 from=$&fall_edge to=$&after
  let rise_delay = rise_time - rise_edge
  let fall_delay = fall_time - fall_edge
  echo "diff_rise_0_$&k = $&rise_delay"
  echo "diff_fall_0_$&k = $&fall_delay"
  meas tran off_level avg i(vport1) from=$&before to=$&rise_edge
  meas tran on_level avg i(vport1) from=$&settled to=$&fall_edge
  meas tran end_level avg i(vport1) from=$&after to=$&last
  let rise_level = (off_level + on_level)/2
  let fall_level = (on_level + end_level)/2
  meas tran rise_time when i(vport1)=$&rise_level rise=1 from=$&rise_edge to=$&settled
  meas tran fall_time when i(vport1)=$&fall_level fall=1 from=$&fall_edge to=$&after
  let rise_delay = rise_time - rise_edge
  let fall_delay = fall_time - fall_edge
  echo "rise_1_$&k = $&rise_delay"
  echo "fall_1_$&k = $&fall_delay"
  meas tran off_level avg idiff1 from=$&before to=$&rise_edge
  meas tran on_level avg idiff1 from=$&settled to=$&fall_edge
  meas tran end_level avg idiff1 from=$&after to=$&last
  let rise_level = (off_level + on_level)/2
  let fall_level = (on_level + end_level)/2
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when idiff1=$&rise_level rise=1 from=$&rise_edge to=$&settled
  meas tran fall_time when idiff1=$&fall_level fall=1 from=$&fall_edge to=$&after
  let rise_delay = rise_time - rise_edge
  let fall_delay = fall_time - fall_edge
  echo "diff_rise_1_$&k = $&rise_delay"
  echo "diff_fall_1_$&k = $&fall_delay"
  let k = k + 1
end
.endc
.end
