* ONE CELL
* Each device of a cell is one instance with m and mult equal to the unit count. The kit divides the
* threshold mismatch by sqrt(w*l*mult), while copies made with m share one draw, so the units of a
* cell share a draw and every cell instance draws its own.
.subckt arrimap_array_cell OUTP OUTN MEASP MEASN G GB SEL VBN VBC VBO VDDD VSS units=16
XMsrc src VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m={units} mult={units} ; 1 LSB unit
XMcas tail VBC src VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m={units} mult={units} ; wide for low Vdsat under the tail
XMsw_p sw_p G tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m={units} mult={units} ; lvt keeps the switch in triode at ss_cold
XMsw_n sw_n GB tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m={units} mult={units}
XMout_p OUTP gate_out sw_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m={units} mult={units} ; lvt lifts the switch drains
XMout_n OUTN gate_out sw_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m={units} mult={units}
XMmeas_p MEASP gate_meas sw_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m={units} mult={units}
XMmeas_n MEASN gate_meas sw_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m={units} mult={units}
XMsel_p sel_b SEL VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n sel_b SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p gate_out SEL VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; well on VBO so it never forward-biases
XMmux_out_n gate_out SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p gate_meas sel_b VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n gate_meas sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends arrimap_array_cell

* ARRAY
* Unary cells 0 to 14, the reference 15, binary cells 16 to 19 of 1, 2, 4 and 8 LSB.
.subckt arrimap_array OUTP OUTN MEASP MEASN G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15
+ G16 G17 G18 G19 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 GB17
+ GB18 GB19 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 VBN VBC VBO VDDD VSS
Xcell0 OUTP OUTN MEASP MEASN G0 GB0 SEL0 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell1 OUTP OUTN MEASP MEASN G1 GB1 SEL1 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell2 OUTP OUTN MEASP MEASN G2 GB2 SEL2 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell3 OUTP OUTN MEASP MEASN G3 GB3 SEL3 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell4 OUTP OUTN MEASP MEASN G4 GB4 SEL4 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell5 OUTP OUTN MEASP MEASN G5 GB5 SEL5 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell6 OUTP OUTN MEASP MEASN G6 GB6 SEL6 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell7 OUTP OUTN MEASP MEASN G7 GB7 SEL7 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell8 OUTP OUTN MEASP MEASN G8 GB8 SEL8 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell9 OUTP OUTN MEASP MEASN G9 GB9 SEL9 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell10 OUTP OUTN MEASP MEASN G10 GB10 SEL10 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell11 OUTP OUTN MEASP MEASN G11 GB11 SEL11 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell12 OUTP OUTN MEASP MEASN G12 GB12 SEL12 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell13 OUTP OUTN MEASP MEASN G13 GB13 SEL13 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell14 OUTP OUTN MEASP MEASN G14 GB14 SEL14 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell15 OUTP OUTN MEASP MEASN G15 GB15 SEL15 VBN VBC VBO VDDD VSS arrimap_array_cell units=16
Xcell16 OUTP OUTN MEASP MEASN G16 GB16 SEL16 VBN VBC VBO VDDD VSS arrimap_array_cell units=1
Xcell17 OUTP OUTN MEASP MEASN G17 GB17 SEL17 VBN VBC VBO VDDD VSS arrimap_array_cell units=2
Xcell18 OUTP OUTN MEASP MEASN G18 GB18 SEL18 VBN VBC VBO VDDD VSS arrimap_array_cell units=4
Xcell19 OUTP OUTN MEASP MEASN G19 GB19 SEL19 VBN VBC VBO VDDD VSS arrimap_array_cell units=8
.ends arrimap_array
