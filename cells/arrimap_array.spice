.subckt arrimap_array OUTP OUTN MEASP MEASN G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15
+ G16 G17 G18 G19 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 GB17
+ GB18 GB19 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 VBN VBC VBO VDDD VSS

* UNARY CELL 0
XMsrc0 src0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16 ; units of 1 LSB, one draw per cell
XMcas0 tail0 VBC src0 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16 ; wide for low Vdsat under the tail
XMsw_p0 sw_p0 G0 tail0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16 ; lvt keeps the switch in triode at ss_cold
XMsw_n0 sw_n0 GB0 tail0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p0 OUTP gate_out0 sw_p0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16 ; lvt lifts the switch drains
XMout_n0 OUTN gate_out0 sw_n0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p0 MEASP gate_meas0 sw_p0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n0 MEASN gate_meas0 sw_n0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p0 sel_b0 SEL0 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n0 sel_b0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p0 gate_out0 SEL0 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; well on VBO so it never forward-biases
XMmux_out_n0 gate_out0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p0 gate_meas0 sel_b0 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n0 gate_meas0 sel_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 1
XMsrc1 src1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas1 tail1 VBC src1 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p1 sw_p1 G1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n1 sw_n1 GB1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p1 OUTP gate_out1 sw_p1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n1 OUTN gate_out1 sw_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p1 MEASP gate_meas1 sw_p1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n1 MEASN gate_meas1 sw_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p1 sel_b1 SEL1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n1 sel_b1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p1 gate_out1 SEL1 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n1 gate_out1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p1 gate_meas1 sel_b1 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n1 gate_meas1 sel_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 2
XMsrc2 src2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas2 tail2 VBC src2 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p2 sw_p2 G2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n2 sw_n2 GB2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p2 OUTP gate_out2 sw_p2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n2 OUTN gate_out2 sw_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p2 MEASP gate_meas2 sw_p2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n2 MEASN gate_meas2 sw_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p2 sel_b2 SEL2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n2 sel_b2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p2 gate_out2 SEL2 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n2 gate_out2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p2 gate_meas2 sel_b2 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n2 gate_meas2 sel_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 3
XMsrc3 src3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas3 tail3 VBC src3 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p3 sw_p3 G3 tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n3 sw_n3 GB3 tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p3 OUTP gate_out3 sw_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n3 OUTN gate_out3 sw_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p3 MEASP gate_meas3 sw_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n3 MEASN gate_meas3 sw_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p3 sel_b3 SEL3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n3 sel_b3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p3 gate_out3 SEL3 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n3 gate_out3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p3 gate_meas3 sel_b3 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n3 gate_meas3 sel_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 4
XMsrc4 src4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas4 tail4 VBC src4 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p4 sw_p4 G4 tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n4 sw_n4 GB4 tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p4 OUTP gate_out4 sw_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n4 OUTN gate_out4 sw_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p4 MEASP gate_meas4 sw_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n4 MEASN gate_meas4 sw_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p4 sel_b4 SEL4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n4 sel_b4 SEL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p4 gate_out4 SEL4 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n4 gate_out4 SEL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p4 gate_meas4 sel_b4 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n4 gate_meas4 sel_b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 5
XMsrc5 src5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas5 tail5 VBC src5 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p5 sw_p5 G5 tail5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n5 sw_n5 GB5 tail5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p5 OUTP gate_out5 sw_p5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n5 OUTN gate_out5 sw_n5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p5 MEASP gate_meas5 sw_p5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n5 MEASN gate_meas5 sw_n5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p5 sel_b5 SEL5 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n5 sel_b5 SEL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p5 gate_out5 SEL5 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n5 gate_out5 SEL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p5 gate_meas5 sel_b5 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n5 gate_meas5 sel_b5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 6
XMsrc6 src6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas6 tail6 VBC src6 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p6 sw_p6 G6 tail6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n6 sw_n6 GB6 tail6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p6 OUTP gate_out6 sw_p6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n6 OUTN gate_out6 sw_n6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p6 MEASP gate_meas6 sw_p6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n6 MEASN gate_meas6 sw_n6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p6 sel_b6 SEL6 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n6 sel_b6 SEL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p6 gate_out6 SEL6 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n6 gate_out6 SEL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p6 gate_meas6 sel_b6 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n6 gate_meas6 sel_b6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 7
XMsrc7 src7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas7 tail7 VBC src7 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p7 sw_p7 G7 tail7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n7 sw_n7 GB7 tail7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p7 OUTP gate_out7 sw_p7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n7 OUTN gate_out7 sw_n7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p7 MEASP gate_meas7 sw_p7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n7 MEASN gate_meas7 sw_n7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p7 sel_b7 SEL7 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n7 sel_b7 SEL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p7 gate_out7 SEL7 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n7 gate_out7 SEL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p7 gate_meas7 sel_b7 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n7 gate_meas7 sel_b7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 8
XMsrc8 src8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas8 tail8 VBC src8 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p8 sw_p8 G8 tail8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n8 sw_n8 GB8 tail8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p8 OUTP gate_out8 sw_p8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n8 OUTN gate_out8 sw_n8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p8 MEASP gate_meas8 sw_p8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n8 MEASN gate_meas8 sw_n8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p8 sel_b8 SEL8 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n8 sel_b8 SEL8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p8 gate_out8 SEL8 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n8 gate_out8 SEL8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p8 gate_meas8 sel_b8 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n8 gate_meas8 sel_b8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 9
XMsrc9 src9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas9 tail9 VBC src9 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p9 sw_p9 G9 tail9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n9 sw_n9 GB9 tail9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p9 OUTP gate_out9 sw_p9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n9 OUTN gate_out9 sw_n9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p9 MEASP gate_meas9 sw_p9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n9 MEASN gate_meas9 sw_n9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p9 sel_b9 SEL9 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n9 sel_b9 SEL9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p9 gate_out9 SEL9 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n9 gate_out9 SEL9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p9 gate_meas9 sel_b9 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n9 gate_meas9 sel_b9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 10
XMsrc10 src10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas10 tail10 VBC src10 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p10 sw_p10 G10 tail10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n10 sw_n10 GB10 tail10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p10 OUTP gate_out10 sw_p10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n10 OUTN gate_out10 sw_n10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p10 MEASP gate_meas10 sw_p10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n10 MEASN gate_meas10 sw_n10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p10 sel_b10 SEL10 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n10 sel_b10 SEL10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p10 gate_out10 SEL10 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n10 gate_out10 SEL10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p10 gate_meas10 sel_b10 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n10 gate_meas10 sel_b10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 11
XMsrc11 src11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas11 tail11 VBC src11 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p11 sw_p11 G11 tail11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n11 sw_n11 GB11 tail11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p11 OUTP gate_out11 sw_p11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n11 OUTN gate_out11 sw_n11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p11 MEASP gate_meas11 sw_p11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n11 MEASN gate_meas11 sw_n11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p11 sel_b11 SEL11 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n11 sel_b11 SEL11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p11 gate_out11 SEL11 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n11 gate_out11 SEL11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p11 gate_meas11 sel_b11 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n11 gate_meas11 sel_b11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 12
XMsrc12 src12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas12 tail12 VBC src12 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p12 sw_p12 G12 tail12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n12 sw_n12 GB12 tail12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p12 OUTP gate_out12 sw_p12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n12 OUTN gate_out12 sw_n12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p12 MEASP gate_meas12 sw_p12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n12 MEASN gate_meas12 sw_n12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p12 sel_b12 SEL12 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n12 sel_b12 SEL12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p12 gate_out12 SEL12 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n12 gate_out12 SEL12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p12 gate_meas12 sel_b12 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n12 gate_meas12 sel_b12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 13
XMsrc13 src13 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas13 tail13 VBC src13 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p13 sw_p13 G13 tail13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n13 sw_n13 GB13 tail13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p13 OUTP gate_out13 sw_p13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n13 OUTN gate_out13 sw_n13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p13 MEASP gate_meas13 sw_p13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n13 MEASN gate_meas13 sw_n13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p13 sel_b13 SEL13 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n13 sel_b13 SEL13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p13 gate_out13 SEL13 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n13 gate_out13 SEL13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p13 gate_meas13 sel_b13 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n13 gate_meas13 sel_b13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY CELL 14
XMsrc14 src14 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas14 tail14 VBC src14 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p14 sw_p14 G14 tail14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n14 sw_n14 GB14 tail14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p14 OUTP gate_out14 sw_p14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n14 OUTN gate_out14 sw_n14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p14 MEASP gate_meas14 sw_p14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n14 MEASN gate_meas14 sw_n14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p14 sel_b14 SEL14 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n14 sel_b14 SEL14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p14 gate_out14 SEL14 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n14 gate_out14 SEL14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p14 gate_meas14 sel_b14 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n14 gate_meas14 sel_b14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE CELL 15
XMsrc15 src15 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 mult=16
XMcas15 tail15 VBC src15 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_p15 sw_p15 G15 tail15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsw_n15 sw_n15 GB15 tail15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_p15 OUTP gate_out15 sw_p15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMout_n15 OUTN gate_out15 sw_n15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_p15 MEASP gate_meas15 sw_p15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMmeas_n15 MEASN gate_meas15 sw_n15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=16 mult=16
XMsel_p15 sel_b15 SEL15 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n15 sel_b15 SEL15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p15 gate_out15 SEL15 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n15 gate_out15 SEL15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p15 gate_meas15 sel_b15 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n15 gate_meas15 sel_b15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY CELL 16 (1 LSB)
XMsrc16 src16 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 ; units of 1 LSB, one draw per cell
XMcas16 tail16 VBC src16 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; wide for low Vdsat under the tail
XMsw_p16 sw_p16 G16 tail16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; lvt keeps the switch in triode at ss_cold
XMsw_n16 sw_n16 GB16 tail16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMout_p16 OUTP gate_out16 sw_p16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; lvt lifts the switch drains
XMout_n16 OUTN gate_out16 sw_n16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMmeas_p16 MEASP gate_meas16 sw_p16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMmeas_n16 MEASN gate_meas16 sw_n16 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMsel_p16 sel_b16 SEL16 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n16 sel_b16 SEL16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p16 gate_out16 SEL16 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; well on VBO so it never forward-biases
XMmux_out_n16 gate_out16 SEL16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p16 gate_meas16 sel_b16 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n16 gate_meas16 sel_b16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY CELL 17 (2 LSB)
XMsrc17 src17 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=2 mult=2
XMcas17 tail17 VBC src17 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMsw_p17 sw_p17 G17 tail17 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMsw_n17 sw_n17 GB17 tail17 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMout_p17 OUTP gate_out17 sw_p17 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMout_n17 OUTN gate_out17 sw_n17 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMmeas_p17 MEASP gate_meas17 sw_p17 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMmeas_n17 MEASN gate_meas17 sw_n17 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMsel_p17 sel_b17 SEL17 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n17 sel_b17 SEL17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p17 gate_out17 SEL17 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n17 gate_out17 SEL17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p17 gate_meas17 sel_b17 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n17 gate_meas17 sel_b17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY CELL 18 (4 LSB)
XMsrc18 src18 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=4 mult=4
XMcas18 tail18 VBC src18 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4
XMsw_p18 sw_p18 G18 tail18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4
XMsw_n18 sw_n18 GB18 tail18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4
XMout_p18 OUTP gate_out18 sw_p18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4
XMout_n18 OUTN gate_out18 sw_n18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4
XMmeas_p18 MEASP gate_meas18 sw_p18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4
XMmeas_n18 MEASN gate_meas18 sw_n18 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4
XMsel_p18 sel_b18 SEL18 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n18 sel_b18 SEL18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p18 gate_out18 SEL18 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n18 gate_out18 SEL18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p18 gate_meas18 sel_b18 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n18 gate_meas18 sel_b18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY CELL 19 (8 LSB)
XMsrc19 src19 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=8 mult=8
XMcas19 tail19 VBC src19 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8
XMsw_p19 sw_p19 G19 tail19 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8
XMsw_n19 sw_n19 GB19 tail19 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8
XMout_p19 OUTP gate_out19 sw_p19 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8
XMout_n19 OUTN gate_out19 sw_n19 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8
XMmeas_p19 MEASP gate_meas19 sw_p19 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8
XMmeas_n19 MEASN gate_meas19 sw_n19 VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8
XMsel_p19 sel_b19 SEL19 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_n19 sel_b19 SEL19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_out_p19 gate_out19 SEL19 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_out_n19 gate_out19 SEL19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmux_meas_p19 gate_meas19 sel_b19 VBO VBO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmux_meas_n19 gate_meas19 sel_b19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
