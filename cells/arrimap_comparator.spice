.subckt arrimap_comparator INP INN CLK OUT VDDD VSS

* CLOCK INVERTER
XMclk_n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclk_p clkb CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM CORE
* CLK high evaluates, CLK low discharges dp, dn, xp and xn to VSS. xn rises when INP > INN.
XMtail tail clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair for 0.3 V of overdrive at 0.9 V input, ss_cold. At 2 um2 a device it adds about 6 mV rms
* of input offset, and the four comparators take about 1% of the ramp's slope.
XMin_p dp INP tail VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_n dn INN tail VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICK NEUTRALISATION
* The pair's channel forms in every evaluation and vanishes in reset, which moved each input by about
* 2 mV at every edge. A copy of each input device with source and drain on the inverted clock takes
* back the same charge with the opposite sign and the same dependence on the input level. Its
* driver pulls down weakly, because the pair's channel fills only as dp and dn rise.
XMneutral_dn neutral CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMneutral_up neutral CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMneutral_p neutral INP neutral VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMneutral_n neutral INN neutral VDDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH
* At minimum size the PMOS pair gave about 9 mV rms of input offset at tt and the NMOS pair
* about 10 mV at ff_hot.
XMlat_pp xp xn dp VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlat_pn xn xp dn VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlat_np xp xn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlat_nn xn xp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
XMrst_xp xp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrst_xn xn clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrst_dp dp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrst_dn dn clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LATCH INPUT BUFFERS
* Two inverters per side. With one, the latch state reached xp and xn through the Miller
* capacitance of the buffer and gave about 0.8 mV of state-dependent offset at ff_hot.
* The first stage is small to keep the load on the core light.
XMbuf_np xpb xp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf_pp xpb xp VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf_nn xnb xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf_pn xnb xn VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdrv_np sn xpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdrv_pp sn xpb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdrv_nn sp xnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdrv_pn sp xnb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NOR SR LATCH
* sp sets (q high), sn resets. Both low during reset, so the decision is held.
XMset_pa qbs sp VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMset_pb qb q qbs VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMset_na qb sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMset_nb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrst_pa qs sn VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMrst_pb q qb qs VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMrst_na q sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrst_nb q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUT BUFFER
XMout_n OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMout_p OUT qb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* dummy inverter so q and qb carry the same load
XMdum_n qd q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdum_p qd q VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* DEFINED START
* The symmetric latch otherwise solves to its metastable point before the first CLK edge,
* which the logic would read as unknown.
.nodeset v(q)=0
.ends
