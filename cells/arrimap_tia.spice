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
XMbias_n vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sink unit
XMpark_n vbn sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* The lvt pair sits in its own well tied to the tail, which keeps the tail in saturation at ss_cold.
XMtail tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=14 mult=14 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 110 uA
XMin_p fold_n INP tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; moderate inversion, gm near 0.55 mS
XMin_n fold_p INN tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLDED CASCODE
* Each fold node sinks ten units, two fixed and eight steered by the common-mode loop. The fixed
* part stays below the three source units, so with the pair cut off (inputs near VDDA) the first
* stage rises and the outputs fall, and the amplifier has no latched state.
XMsink_p fold_p vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; L=2 halves the sinks' noise
XMsink_n fold_n vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMncas_p stage_p vbnc fold_p VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMncas_n stage_n vbnc fold_n VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcas_p stage_p vbpc src_p VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpcas_n stage_n vbpc src_n VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_p src_p vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 23 uA cascode branch
XMsrc_n src_n vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
* Common-source NMOS drivers hold the first stage near 0.7 V, inside its output range at every corner.
XMdrv_p OUTN stage_p VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gm near 0.7 mS
XMdrv_n OUTP stage_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMload_p OUTN vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 63 uA
XMload_n OUTP vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE FEEDBACK
* The common mode is sensed at the outputs. The I and Q TIAs share the mixer plates, so with input
* sensing a difference between the two loops' offsets drove DC current through the plates, and Rf
* turned it into an output shift about 13 times as large. An output common mode above VCM lowers
* vcmfb, which raises the first stage and lowers the outputs.
XRs_p OUTP cm_sense VSS sky130_fd_pr__res_high_po w=0.69 l=525 ; 250 kOhm, costs about 4 dB of DC gain
XRs_n OUTN cm_sense VSS sky130_fd_pr__res_high_po w=0.69 l=525
XCs_p OUTP cm_sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF holds the sense node on the outputs at the crossover
XCs_n OUTN cm_sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMcm_tail cmtail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 63 uA
XMcm_s vcmfb cm_sense cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 m=9 mult=9 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; nine against eight cancels the loop's offset, 10 to 12 mV low at eight
XMcm_r cm_ref VCM cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcm_dr cm_ref cm_ref VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcm_d vcmfb vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a diode of two units left 58.8 degrees of common-mode margin
XMsink_cmp fold_p vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=8 mult=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsink_cmn fold_n vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=8 mult=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpark_cm vcmfb sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK
XRf_p INP OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=105
XRf_n INN OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=105
XCf_p OUTN INP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCf_n OUTP INN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* BASEBAND CAPACITOR
* 10 pF across the inputs carries the LO harmonics of the commutated current.
XCbb INP INN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=5 mult=5

* MILLER COMPENSATION
XRz_p stage_p miller_p VSS sky130_fd_pr__res_high_po w=0.69 l=10 ; about 5 kOhm, zero in the left half plane
XRz_n stage_n miller_n VSS sky130_fd_pr__res_high_po w=0.69 l=10
XCc_p miller_p OUTN sky130_fd_pr__cap_mim_m3_1 w=26 l=26 ; 1.4 pF
XCc_n miller_n OUTP sky130_fd_pr__cap_mim_m3_1 w=26 l=26

.ends
