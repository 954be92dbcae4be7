.subckt arrimap_ramp RAMP RAMP_RST VRST VBR VDDA VDDD VSS

* CHARGING SOURCE
* one contract device at VBR, 0.98 uA. At L = 4 its current moves 0.35% over the window
* at tt (0.45% at ss_cold), so no cascode is needed.
XMsrc RAMP VBR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMP CAPACITOR
* 5.4 pF MIM plus about 0.1 pF of comparator gates and wire. The MIM is 11% high and the VBR
* current about 4% low at ss_cold, where 256 counts must still span the 384 mV window, so tt
* runs faster (about 1.8 mV a count).
XCramp RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=52.2 l=52.2

* RESET SWITCH
* wide so that the source current drops under 2 mV across it at tt
XMrst RAMP RAMP_RST VRST VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
