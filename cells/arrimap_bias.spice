.subckt arrimap_bias IREF VBN VBC VBO VBT VBF VBR VCM VRST VDDA VSS

* REFERENCE DIODE
* IREF flows through Rcas into the cascoded diode. The drop on Rcas (about 0.37 V) lifts VBC above
* VBN so that the diode and every array source sit at the same drain voltage near 0.42 V.
XRcas IREF VBN VSS sky130_fd_pr__res_high_po w=1 l=17.5
XMref_cas VBN IREF ref_mid VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8 ; array cascode unit
XMref ref_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=8 mult=8 ; 8 LSB units
XRvbc IREF VBC VSS sky130_fd_pr__res_high_po w=1 l=3 ; isolates IREF from the cascode gate load

* PMOS MIRROR REFERENCE
XMp_sink VBP IREF p_sink_mid VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2
XMp_sink_src p_sink_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=2 mult=2
XMp_ref VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 ; lvt leaves 0.5 V for the mirrors at ss_cold

* SENSOR COPY
* Own branch, so sensor switching never reaches VBN. Rsens sets the cascode source near 0.23 V,
* which keeps a sensor cascode saturated with its drain down to 0.5 V.
XMp_sens VBF VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XRsens VBF VBT VSS sky130_fd_pr__res_high_po w=0.35 l=12
XMsens_cas VBT VBF sens_mid VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=2 mult=2
XMsens sens_mid VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=2 mult=2

* RAMP CURRENT GATE
* VBR is only about 0.35 V at ss_cold, so the 1 LSB sink has no cascode.
XMr_sink VBR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMr_diode VBR VBR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; 8 ramp devices at I_LSB/8 each

* COMMON MODE STRING
* VCM sits at 0.6 V because the lvt mixer switches need the gate drive and the TIA's lvt PMOS pair
* keeps its tail in saturation there at ss_cold.
XMp_string VCM VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16 ; 16 LSB
XRtop VCM VRST VSS sky130_fd_pr__res_high_po w=1 l=4.05 ; 217 mV
XRbot1 VRST string1 VSS sky130_fd_pr__res_high_po w=1 l=3.457
XRbot2 string1 VSS VSS sky130_fd_pr__res_high_po w=1 l=3.457

* CASCODE GATE
* The output cascodes take their gate from VDDA, the highest level available, because their
* source sets the switch and tail headroom.
XMvbo_pull VBO VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
XCvbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbc VBC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbo VBO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11 ; 20 pF
XCvrst VRST VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28 ; 50 pF takes the ramp reset charge
.ends
