Arrimap unary cell mismatch, four arrays at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=20240
.temp 27
.param vdd=1.8 vddd=1.8
.include ../cells/arrimap_bias.spice
.include ../cells/arrimap_array.spice

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 62.75u
Rref vdda iref 1meg
Xbias iref vbn vbc vbo vbt vbf vbr vcm vrst vdda 0 arrimap_bias

* ARRAYS
* Every cell is steered to OUTP with SEL low. Each array instance is its own mismatch draw,
* and the shared bias only scales all 80 cells together.
Xarray0 outp0 outn0 measp0 measn0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbn vbc vbo vddd 0 arrimap_array
XRload_p0 vdda outp0 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n0 vdda outn0 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p0 vdda measp0 0 sky130_fd_pr__res_high_po w=1 l=4.98
XRmeas_n0 vdda measn0 0 sky130_fd_pr__res_high_po w=1 l=4.98
Xarray1 outp1 outn1 measp1 measn1
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbn vbc vbo vddd 0 arrimap_array
XRload_p1 vdda outp1 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n1 vdda outn1 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p1 vdda measp1 0 sky130_fd_pr__res_high_po w=1 l=4.98
XRmeas_n1 vdda measn1 0 sky130_fd_pr__res_high_po w=1 l=4.98
Xarray2 outp2 outn2 measp2 measn2
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbn vbc vbo vddd 0 arrimap_array
XRload_p2 vdda outp2 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n2 vdda outn2 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p2 vdda measp2 0 sky130_fd_pr__res_high_po w=1 l=4.98
XRmeas_n2 vdda measn2 0 sky130_fd_pr__res_high_po w=1 l=4.98
Xarray3 outp3 outn3 measp3 measn3
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbn vbc vbo vddd 0 arrimap_array
XRload_p3 vdda outp3 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n3 vdda outn3 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p3 vdda measp3 0 sky130_fd_pr__res_high_po w=1 l=4.98
XRmeas_n3 vdda measn3 0 sky130_fd_pr__res_high_po w=1 l=4.98

* UNARY CELL CURRENTS
.control
set num_threads=1
op
let cell_0_0 = @m.xarray0.xmsrc0.msky130_fd_pr__nfet_01v8[id]
let cell_0_1 = @m.xarray0.xmsrc1.msky130_fd_pr__nfet_01v8[id]
let cell_0_2 = @m.xarray0.xmsrc2.msky130_fd_pr__nfet_01v8[id]
let cell_0_3 = @m.xarray0.xmsrc3.msky130_fd_pr__nfet_01v8[id]
let cell_0_4 = @m.xarray0.xmsrc4.msky130_fd_pr__nfet_01v8[id]
let cell_0_5 = @m.xarray0.xmsrc5.msky130_fd_pr__nfet_01v8[id]
let cell_0_6 = @m.xarray0.xmsrc6.msky130_fd_pr__nfet_01v8[id]
let cell_0_7 = @m.xarray0.xmsrc7.msky130_fd_pr__nfet_01v8[id]
let cell_0_8 = @m.xarray0.xmsrc8.msky130_fd_pr__nfet_01v8[id]
let cell_0_9 = @m.xarray0.xmsrc9.msky130_fd_pr__nfet_01v8[id]
let cell_0_10 = @m.xarray0.xmsrc10.msky130_fd_pr__nfet_01v8[id]
let cell_0_11 = @m.xarray0.xmsrc11.msky130_fd_pr__nfet_01v8[id]
let cell_0_12 = @m.xarray0.xmsrc12.msky130_fd_pr__nfet_01v8[id]
let cell_0_13 = @m.xarray0.xmsrc13.msky130_fd_pr__nfet_01v8[id]
let cell_0_14 = @m.xarray0.xmsrc14.msky130_fd_pr__nfet_01v8[id]
let cell_0_15 = @m.xarray0.xmsrc15.msky130_fd_pr__nfet_01v8[id]
print cell_0_0 cell_0_1 cell_0_2 cell_0_3 cell_0_4 cell_0_5 cell_0_6 cell_0_7 cell_0_8 cell_0_9 cell_0_10 cell_0_11 cell_0_12 cell_0_13 cell_0_14 cell_0_15
let cell_1_0 = @m.xarray1.xmsrc0.msky130_fd_pr__nfet_01v8[id]
let cell_1_1 = @m.xarray1.xmsrc1.msky130_fd_pr__nfet_01v8[id]
let cell_1_2 = @m.xarray1.xmsrc2.msky130_fd_pr__nfet_01v8[id]
let cell_1_3 = @m.xarray1.xmsrc3.msky130_fd_pr__nfet_01v8[id]
let cell_1_4 = @m.xarray1.xmsrc4.msky130_fd_pr__nfet_01v8[id]
let cell_1_5 = @m.xarray1.xmsrc5.msky130_fd_pr__nfet_01v8[id]
let cell_1_6 = @m.xarray1.xmsrc6.msky130_fd_pr__nfet_01v8[id]
let cell_1_7 = @m.xarray1.xmsrc7.msky130_fd_pr__nfet_01v8[id]
let cell_1_8 = @m.xarray1.xmsrc8.msky130_fd_pr__nfet_01v8[id]
let cell_1_9 = @m.xarray1.xmsrc9.msky130_fd_pr__nfet_01v8[id]
let cell_1_10 = @m.xarray1.xmsrc10.msky130_fd_pr__nfet_01v8[id]
let cell_1_11 = @m.xarray1.xmsrc11.msky130_fd_pr__nfet_01v8[id]
let cell_1_12 = @m.xarray1.xmsrc12.msky130_fd_pr__nfet_01v8[id]
let cell_1_13 = @m.xarray1.xmsrc13.msky130_fd_pr__nfet_01v8[id]
let cell_1_14 = @m.xarray1.xmsrc14.msky130_fd_pr__nfet_01v8[id]
let cell_1_15 = @m.xarray1.xmsrc15.msky130_fd_pr__nfet_01v8[id]
print cell_1_0 cell_1_1 cell_1_2 cell_1_3 cell_1_4 cell_1_5 cell_1_6 cell_1_7 cell_1_8 cell_1_9 cell_1_10 cell_1_11 cell_1_12 cell_1_13 cell_1_14 cell_1_15
let cell_2_0 = @m.xarray2.xmsrc0.msky130_fd_pr__nfet_01v8[id]
let cell_2_1 = @m.xarray2.xmsrc1.msky130_fd_pr__nfet_01v8[id]
let cell_2_2 = @m.xarray2.xmsrc2.msky130_fd_pr__nfet_01v8[id]
let cell_2_3 = @m.xarray2.xmsrc3.msky130_fd_pr__nfet_01v8[id]
let cell_2_4 = @m.xarray2.xmsrc4.msky130_fd_pr__nfet_01v8[id]
let cell_2_5 = @m.xarray2.xmsrc5.msky130_fd_pr__nfet_01v8[id]
let cell_2_6 = @m.xarray2.xmsrc6.msky130_fd_pr__nfet_01v8[id]
let cell_2_7 = @m.xarray2.xmsrc7.msky130_fd_pr__nfet_01v8[id]
let cell_2_8 = @m.xarray2.xmsrc8.msky130_fd_pr__nfet_01v8[id]
let cell_2_9 = @m.xarray2.xmsrc9.msky130_fd_pr__nfet_01v8[id]
let cell_2_10 = @m.xarray2.xmsrc10.msky130_fd_pr__nfet_01v8[id]
let cell_2_11 = @m.xarray2.xmsrc11.msky130_fd_pr__nfet_01v8[id]
let cell_2_12 = @m.xarray2.xmsrc12.msky130_fd_pr__nfet_01v8[id]
let cell_2_13 = @m.xarray2.xmsrc13.msky130_fd_pr__nfet_01v8[id]
let cell_2_14 = @m.xarray2.xmsrc14.msky130_fd_pr__nfet_01v8[id]
let cell_2_15 = @m.xarray2.xmsrc15.msky130_fd_pr__nfet_01v8[id]
print cell_2_0 cell_2_1 cell_2_2 cell_2_3 cell_2_4 cell_2_5 cell_2_6 cell_2_7 cell_2_8 cell_2_9 cell_2_10 cell_2_11 cell_2_12 cell_2_13 cell_2_14 cell_2_15
let cell_3_0 = @m.xarray3.xmsrc0.msky130_fd_pr__nfet_01v8[id]
let cell_3_1 = @m.xarray3.xmsrc1.msky130_fd_pr__nfet_01v8[id]
let cell_3_2 = @m.xarray3.xmsrc2.msky130_fd_pr__nfet_01v8[id]
let cell_3_3 = @m.xarray3.xmsrc3.msky130_fd_pr__nfet_01v8[id]
let cell_3_4 = @m.xarray3.xmsrc4.msky130_fd_pr__nfet_01v8[id]
let cell_3_5 = @m.xarray3.xmsrc5.msky130_fd_pr__nfet_01v8[id]
let cell_3_6 = @m.xarray3.xmsrc6.msky130_fd_pr__nfet_01v8[id]
let cell_3_7 = @m.xarray3.xmsrc7.msky130_fd_pr__nfet_01v8[id]
let cell_3_8 = @m.xarray3.xmsrc8.msky130_fd_pr__nfet_01v8[id]
let cell_3_9 = @m.xarray3.xmsrc9.msky130_fd_pr__nfet_01v8[id]
let cell_3_10 = @m.xarray3.xmsrc10.msky130_fd_pr__nfet_01v8[id]
let cell_3_11 = @m.xarray3.xmsrc11.msky130_fd_pr__nfet_01v8[id]
let cell_3_12 = @m.xarray3.xmsrc12.msky130_fd_pr__nfet_01v8[id]
let cell_3_13 = @m.xarray3.xmsrc13.msky130_fd_pr__nfet_01v8[id]
let cell_3_14 = @m.xarray3.xmsrc14.msky130_fd_pr__nfet_01v8[id]
let cell_3_15 = @m.xarray3.xmsrc15.msky130_fd_pr__nfet_01v8[id]
print cell_3_0 cell_3_1 cell_3_2 cell_3_3 cell_3_4 cell_3_5 cell_3_6 cell_3_7 cell_3_8 cell_3_9 cell_3_10 cell_3_11 cell_3_12 cell_3_13 cell_3_14 cell_3_15
.endc
.end
