.subckt arrimap_mixer MEASP MEASN LO0 LO90 LO180 LO270 SENSE_EN VCM IIP IIN IQP IQN VDDA VDDD VSS

* MEASUREMENT LOADS
XRload_p VDDA MEASP VSS sky130_fd_pr__res_high_po w=1.41 l=7.48   ; 2 kOhm
XRload_n VDDA MEASN VSS sky130_fd_pr__res_high_po w=1.41 l=7.48

* COUPLING CAPS
XCc_p MEASP plate_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=20   ; 25 pF
XCc_n MEASN plate_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=20

* LO BUFFERS
XMlo0_p1 lo0_b LO0 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo0_n1 lo0_b LO0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo0_p2 lo0_g lo0_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlo0_n2 lo0_g lo0_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMlo90_p1 lo90_b LO90 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo90_n1 lo90_b LO90 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo90_p2 lo90_g lo90_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlo90_n2 lo90_g lo90_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMlo180_p1 lo180_b LO180 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo180_n1 lo180_b LO180 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo180_p2 lo180_g lo180_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlo180_n2 lo180_g lo180_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMlo270_p1 lo270_b LO270 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo270_n1 lo270_b LO270 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo270_p2 lo270_g lo270_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlo270_n2 lo270_g lo270_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMMUTATING SWITCHES
* 40/0.35 lvt keeps Ron near 60 Ohm at ss_cold with the plates at VCM.
XMsw_lo0_p IIP lo0_g plate_p VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_lo0_n IIN lo0_g plate_n VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_lo180_p IIN lo180_g plate_p VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_lo180_n IIP lo180_g plate_n VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_lo90_p IQP lo90_g plate_p VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_lo90_n IQN lo90_g plate_n VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_lo270_p IQN lo270_g plate_p VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsw_lo270_n IQP lo270_g plate_n VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PLATE HOLD WHILE SENSE_EN LOW
XMen_p sense_b SENSE_EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n sense_b SENSE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhold_p plate_p sense_b VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhold_n plate_n sense_b VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
