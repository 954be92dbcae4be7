.subckt arrimap_tia INP INN OUTP OUTN VCM VBT VBF SENSE_EN VDDA VDDD VSS

* ENABLE
XMinv_p sense_b SENSE_EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_n sense_b SENSE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS SINKS
XMsink_bp sbp1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 m=2 mult=2 ad=0.13 as=0.13 pd=1.48 ps=1.48
XMcas_bp sbp2 VBF sbp1 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 m=2 mult=2 ad=0.13 as=0.13 pd=1.48 ps=1.48
XMen_bp vbp SENSE_EN sbp2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink_bpc sbpc1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.7 ad=0.13 as=0.13 pd=1.48 ps=1.48
XMcas_bpc sbpc2 VBF sbpc1 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 ad=0.13 as=0.13 pd=1.48 ps=1.48
XMen_bpc vbpc SENSE_EN sbpc2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS BIASES
XMbias_p vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_pc vbpc vbpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_bp vbp SENSE_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_bpc vbpc SENSE_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS BIASES
XMcopy_nc vbnc vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_nc vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_nc vbnc sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy_n vbn vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_n vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpark_n vbn sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* The lvt pair sits in its own well tied to the tail, which keeps the tail in saturation at ss_cold.
XMtail tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin_p fold_n INP tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin_n fold_p INN tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLDED CASCODE
XMsink_p fold_p vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=9 mult=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsink_n fold_n vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=9 mult=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMncas_p OUTP vbnc fold_p VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMncas_n OUTN vbnc fold_n VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcas_p OUTP vbpc src_p VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpcas_n OUTN vbpc src_n VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_p src_p vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsrc_n src_n vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE FEEDBACK
* The output common mode is sensed at the inputs, which follow it through Rf, so no resistive sensing loads
* the outputs. Two units of each sink are steered by the loop.
XMcm_tail cmtail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcm_sp cm_dummy INP cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcm_sn cm_dummy INN cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcm_r vcmfb VCM cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcm_dd cm_dummy cm_dummy VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcm_d vcmfb vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsink_cmp fold_p vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsink_cmn fold_n vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpark_cm vcmfb sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK
XRf_p INP OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=105
XRf_n INN OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=105
XCf_p OUTN INP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCf_n OUTP INN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* BASEBAND CAPACITOR
XCbb INP INN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=5 mult=5

* COMPENSATION
XCc_p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc_n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends
