TIA input pair and VCM against tail headroom and mixer switch overdrive

* SUPPLIES AND SWEPT COMMON MODE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm_src vcm_src 0 1.0
rcm vcm_src vcm 100
iunit_n vdda bias_n 7.843u
iunit_p bias_p 0 7.843u

* NMOS CANDIDATES
* Each pair is shown balanced, both halves as one device, with its drain at the fold level.
vfold_n fold_n 0 {vdd - 0.3}
Xdiode_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail_nlvt tail_nlvt bias_n 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpair_nlvt fold_n vcm tail_nlvt 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_nstd tail_nstd bias_n 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpair_nstd fold_n vcm tail_nstd 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS CANDIDATES
* Pairs in their own well tied to the tail, as in the TIA.
vfold_p fold_p 0 0.26
Xdiode_p bias_p bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_plvt tail_plvt bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpair_plvt fold_p vcm tail_plvt tail_plvt sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_pstd tail_pstd bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpair_pstd fold_p vcm tail_pstd tail_pstd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIXER SWITCH
* One mixer switch finger with both ends at VCM and its gate at VDDD.
Xswitch vcm vddd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vcm) v(vdda) v(vddd) v(tail_nlvt) v(tail_nstd) v(tail_plvt) v(tail_pstd)
+ @m.xtail_nlvt.msky130_fd_pr__nfet_01v8[vdsat] @m.xtail_nstd.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtail_plvt.msky130_fd_pr__pfet_01v8[vdsat] @m.xtail_pstd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xswitch.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xswitch.msky130_fd_pr__nfet_01v8_lvt[gds]
dc vcm_src 0.4 1.2 0.05

* MARGINS
let nlvt_margin_mv = 1000*(v(tail_nlvt) - abs(@m.xtail_nlvt.msky130_fd_pr__nfet_01v8[vdsat]))
let nstd_margin_mv = 1000*(v(tail_nstd) - abs(@m.xtail_nstd.msky130_fd_pr__nfet_01v8[vdsat]))
let plvt_margin_mv = 1000*(v(vdda) - v(tail_plvt) - abs(@m.xtail_plvt.msky130_fd_pr__pfet_01v8[vdsat]))
let pstd_margin_mv = 1000*(v(vdda) - v(tail_pstd) - abs(@m.xtail_pstd.msky130_fd_pr__pfet_01v8[vdsat]))
let switch_vov_mv = 1000*(v(vddd) - v(vcm) - @m.xswitch.msky130_fd_pr__nfet_01v8_lvt[vth])
let switch_ron_ohm = 1/@m.xswitch.msky130_fd_pr__nfet_01v8_lvt[gds]/4
print v(vcm) nlvt_margin_mv nstd_margin_mv plvt_margin_mv pstd_margin_mv switch_vov_mv switch_ron_ohm

* FIGURES AT THE CONTRACT AND CHOSEN LEVELS
meas dc nlvt_margin_mv_vcm1v0 find nlvt_margin_mv at=1.0
meas dc switch_vov_mv_vcm1v0 find switch_vov_mv at=1.0
meas dc switch_ron_ohm_vcm1v0 find switch_ron_ohm at=1.0
meas dc plvt_margin_mv_vcm0v6 find plvt_margin_mv at=0.6
meas dc switch_vov_mv_vcm0v6 find switch_vov_mv at=0.6
meas dc switch_ron_ohm_vcm0v6 find switch_ron_ohm at=0.6
.endc

.end
