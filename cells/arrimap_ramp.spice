.subckt arrimap_ramp RAMP RAMP_RST VRST VBR VDDA VDDD VSS

* CHARGING SOURCE
* one contract device at VBR, 0.98 uA. At L = 4 its current moves 0.35% over the window
* at tt (0.45% at ss_cold), so no cascode is needed.
XMsrc src VBR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SOURCE STEERING
* While RAMP_RST is high the source current goes to VSS. Through the reset switch it lifted VRST, and
* with it VCM and every TIA output, by about 3 mV, which then fell back during the conversion.
XMinv_p rst_b RAMP_RST VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_n rst_b RAMP_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun RAMP rst_b src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdump src RAMP_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RAMP CAPACITOR
* MIM plus about 0.2 pF of comparator gates and wire. The MIM is 11% high and the VBR current about
* 4% low at ss_cold, where 256 counts must still reach VCM + 192 mV, and VCM sits up to about 237 mV
* above VRST there, so tt runs faster (about 2 mV a count).
XCramp RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* RESET SWITCH
* wide from when the source current flowed through it; about 1 kOhm against 4.6 pF, an estimate
XMrst RAMP RAMP_RST VRST VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
