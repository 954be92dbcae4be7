Arrimap unary cell currents, four arrays stepped one cell at a time

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 62.75u
Rref vdda iref 5Meg
Cref iref 0 1p
Xbias iref vbn vbc vbo vbt vbf vbr vcm vrst vdda 0 arrimap_bias

* GATE DRIVE
* Step k of the DC sweep steers unary cell k of every array to OUTP and all other cells to OUTN.
* Each gate net is driven through 1 kOhm and shared by the four arrays.
Vstep step 0 0
Bg0 g0_src 0 V={vddd}*(abs(v(step)-0)<0.5)
Bgb0 gb0_src 0 V={vddd}*(abs(v(step)-0)>=0.5)
Bg1 g1_src 0 V={vddd}*(abs(v(step)-1)<0.5)
Bgb1 gb1_src 0 V={vddd}*(abs(v(step)-1)>=0.5)
Bg2 g2_src 0 V={vddd}*(abs(v(step)-2)<0.5)
Bgb2 gb2_src 0 V={vddd}*(abs(v(step)-2)>=0.5)
Bg3 g3_src 0 V={vddd}*(abs(v(step)-3)<0.5)
Bgb3 gb3_src 0 V={vddd}*(abs(v(step)-3)>=0.5)
Bg4 g4_src 0 V={vddd}*(abs(v(step)-4)<0.5)
Bgb4 gb4_src 0 V={vddd}*(abs(v(step)-4)>=0.5)
Bg5 g5_src 0 V={vddd}*(abs(v(step)-5)<0.5)
Bgb5 gb5_src 0 V={vddd}*(abs(v(step)-5)>=0.5)
Bg6 g6_src 0 V={vddd}*(abs(v(step)-6)<0.5)
Bgb6 gb6_src 0 V={vddd}*(abs(v(step)-6)>=0.5)
Bg7 g7_src 0 V={vddd}*(abs(v(step)-7)<0.5)
Bgb7 gb7_src 0 V={vddd}*(abs(v(step)-7)>=0.5)
Bg8 g8_src 0 V={vddd}*(abs(v(step)-8)<0.5)
Bgb8 gb8_src 0 V={vddd}*(abs(v(step)-8)>=0.5)
Bg9 g9_src 0 V={vddd}*(abs(v(step)-9)<0.5)
Bgb9 gb9_src 0 V={vddd}*(abs(v(step)-9)>=0.5)
Bg10 g10_src 0 V={vddd}*(abs(v(step)-10)<0.5)
Bgb10 gb10_src 0 V={vddd}*(abs(v(step)-10)>=0.5)
Bg11 g11_src 0 V={vddd}*(abs(v(step)-11)<0.5)
Bgb11 gb11_src 0 V={vddd}*(abs(v(step)-11)>=0.5)
Bg12 g12_src 0 V={vddd}*(abs(v(step)-12)<0.5)
Bgb12 gb12_src 0 V={vddd}*(abs(v(step)-12)>=0.5)
Bg13 g13_src 0 V={vddd}*(abs(v(step)-13)<0.5)
Bgb13 gb13_src 0 V={vddd}*(abs(v(step)-13)>=0.5)
Bg14 g14_src 0 V={vddd}*(abs(v(step)-14)<0.5)
Bgb14 gb14_src 0 V={vddd}*(abs(v(step)-14)>=0.5)
Bg15 g15_src 0 V={vddd}*(abs(v(step)-15)<0.5)
Bgb15 gb15_src 0 V={vddd}*(abs(v(step)-15)>=0.5)
Rg0 g0_src g0 1k
Rgb0 gb0_src gb0 1k
Rg1 g1_src g1 1k
Rgb1 gb1_src gb1 1k
Rg2 g2_src g2 1k
Rgb2 gb2_src gb2 1k
Rg3 g3_src g3 1k
Rgb3 gb3_src gb3 1k
Rg4 g4_src g4 1k
Rgb4 gb4_src gb4 1k
Rg5 g5_src g5 1k
Rgb5 gb5_src gb5 1k
Rg6 g6_src g6 1k
Rgb6 gb6_src gb6 1k
Rg7 g7_src g7 1k
Rgb7 gb7_src gb7 1k
Rg8 g8_src g8 1k
Rgb8 gb8_src gb8 1k
Rg9 g9_src g9 1k
Rgb9 gb9_src gb9 1k
Rg10 g10_src g10 1k
Rgb10 gb10_src gb10 1k
Rg11 g11_src g11 1k
Rgb11 gb11_src gb11 1k
Rg12 g12_src g12 1k
Rgb12 gb12_src gb12 1k
Rg13 g13_src g13 1k
Rgb13 gb13_src gb13 1k
Rg14 g14_src g14 1k
Rgb14 gb14_src gb14 1k
Rg15 g15_src g15 1k
Rgb15 gb15_src gb15 1k
Rlow 0 gate_low 1k
Rhigh vddd gate_high 1k

* ARRAYS
* Each instance is its own mismatch draw. The binary cells stay on OUTN and every SEL is low.
Xarray0 outp0 outn0 measp0 measn0
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 gate_low gate_low gate_low gate_low
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gate_high gate_high gate_high gate_high
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ vbn vbc vbo vddd 0 arrimap_array
Xarray1 outp1 outn1 measp1 measn1
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 gate_low gate_low gate_low gate_low
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gate_high gate_high gate_high gate_high
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ vbn vbc vbo vddd 0 arrimap_array
Xarray2 outp2 outn2 measp2 measn2
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 gate_low gate_low gate_low gate_low
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gate_high gate_high gate_high gate_high
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ vbn vbc vbo vddd 0 arrimap_array
Xarray3 outp3 outn3 measp3 measn3
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 gate_low gate_low gate_low gate_low
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gate_high gate_high gate_high gate_high
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ vbn vbc vbo vddd 0 arrimap_array

* LOADS
* 14 parallel 704 Ohm segments make each 50 Ohm load. The measurement loads are 2 kOhm.
Vout0 vdda load_p0 0
XRload_p0 load_p0 outp0 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n0 vdda outn0 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p0 vdda measp0 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
XRmeas_n0 vdda measn0 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
Vout1 vdda load_p1 0
XRload_p1 load_p1 outp1 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n1 vdda outn1 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p1 vdda measp1 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
XRmeas_n1 vdda measn1 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
Vout2 vdda load_p2 0
XRload_p2 load_p2 outp2 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n2 vdda outn2 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p2 vdda measp2 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
XRmeas_n2 vdda measn2 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
Vout3 vdda load_p3 0
XRload_p3 load_p3 outp3 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRload_n3 vdda outn3 0 sky130_fd_pr__res_high_po w=1 l=0.98 m=14
XRmeas_p3 vdda measp3 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
XRmeas_n3 vdda measn3 0 sky130_fd_pr__res_high_po w=1.41 l=7.48

.option klu
.dc Vstep 0 15 1

* CELL CURRENTS
.control
set num_threads=1
run
set numdgt=10
let cells = i(vout0)
let k = 0
while k < length(cells)
  let current = cells[k]
  echo "cell_0_$&k = $&current"
  let k = k + 1
end
let cells = i(vout1)
let k = 0
while k < length(cells)
  let current = cells[k]
  echo "cell_1_$&k = $&current"
  let k = k + 1
end
let cells = i(vout2)
let k = 0
while k < length(cells)
  let current = cells[k]
  echo "cell_2_$&k = $&current"
  let k = k + 1
end
let cells = i(vout3)
let k = 0
while k < length(cells)
  let current = cells[k]
  echo "cell_3_$&k = $&current"
  let k = k + 1
end
.endc
.end
