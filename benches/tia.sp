TIA loop gain, tail headroom, supply current and input noise

.include ../cells/arrimap_bias.spice
.include ../cells/arrimap_mixer.spice
.include ../cells/arrimap_tia.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdda_tia vdda_tia 0 {vdd}
vddd_tia vddd_tia 0 {vddd}

* BIAS
iref vdda iref 62.75u
rref_src vdda iref 10meg
xbias iref vbn vbc vbo vbt vbf vbr vcm vrst vdda 0 arrimap_bias

* CONTROLS
ven en_src 0 {vddd}
ren en_src sense_en 1k
vlo0 lo0_src 0 0
rlo0 lo0_src lo0 100
vlo lo_src 0 0
rlo90 lo_src lo90 100
rlo180 lo_src lo180 100
rlo270 lo_src lo270 100

* MIXER AND TIAS
* The array's measurement cascodes and bus are estimated as 1 pF on each MEAS node.
cmeasp measp 0 1p
cmeasn measn 0 1p
xmixer measp measn lo0 lo90 lo180 lo270 sense_en vcm iip iin iqp iqn vdda vddd 0 arrimap_mixer
xti iip iin outp outn vcm vbt vbf sense_en vdda_tia vddd_tia 0 arrimap_tia
xtq iqp iqn oqp oqn vcm vbt vbf sense_en vdda vddd 0 arrimap_tia

* COMPARATOR INPUTS AND WIRING
cloadp outp 0 0.1p
cloadn outn 0 0.1p
cloadqp oqp 0 0.1p
cloadqn oqn 0 0.1p

* LOOP BREAK
* Rf, Cf and the output common-mode sense network sit inside the TIA, so the control section opens
* them and these copies close the loop through the injection sources at the I outputs. The copies
* must match the cell's devices. The sense copies drive the sense pair's gate inside the cell by its
* node name.
vbrk_p outp_fb outp dc 0 ac 0
vbrk_n outn_fb outn dc 0 ac 0
iinj_p 0 outp_fb dc 0 ac 0
iinj_n 0 outn_fb dc 0 ac 0
xrf_p iip outn_fb 0 sky130_fd_pr__res_high_po w=0.69 l=105
xrf_n iin outp_fb 0 sky130_fd_pr__res_high_po w=0.69 l=105
xcf_p outn_fb iip sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcf_n outp_fb iin sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrs_p outp_fb xti.cm_sense 0 sky130_fd_pr__res_high_po w=0.69 l=525
xrs_n outn_fb xti.cm_sense 0 sky130_fd_pr__res_high_po w=0.69 l=525
xcs_p outp_fb xti.cm_sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs_n outn_fb xti.cm_sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* NOISE INPUT
iin_d iin iip dc 0 ac 0

.control
set num_threads=1

* OPEN THE INTERNAL FEEDBACK
alter r.xti.xrf_p.rbody = 1e15
alter r.xti.xrf_p.rhead = 1e15
alter c.xti.xrf_p.xc0.c0 = 1e-21
alter c.xti.xrf_p.xc1.c0 = 1e-21
alter r.xti.xrf_n.rbody = 1e15
alter r.xti.xrf_n.rhead = 1e15
alter c.xti.xrf_n.xc0.c0 = 1e-21
alter c.xti.xrf_n.xc1.c0 = 1e-21
alter c.xti.xcf_p.c1 = 1e-21
alter c.xti.xcf_n.c1 = 1e-21
alter r.xti.xrs_p.rbody = 1e15
alter r.xti.xrs_p.rhead = 1e15
alter c.xti.xrs_p.xc0.c0 = 1e-21
alter r.xti.xrs_n.rbody = 1e15
alter r.xti.xrs_n.rhead = 1e15
alter c.xti.xrs_n.xc0.c0 = 1e-21
alter c.xti.xcs_p.c1 = 1e-21
alter c.xti.xcs_n.c1 = 1e-21

* OPERATING POINT
op
let margin = v(vdda) - v(xti.tail) - abs(@m.xti.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = 1000*margin
let idd_ua = -1e6*(i(vdda_tia) + i(vddd_tia))
echo "tail_margin_mv = $&tail_margin_mv"
echo "idd_ua = $&idd_ua"
echo "vcm_v = $&v(vcm)"
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "out_cm_v = $&v(outp)"
echo "out_cm_mv = $&out_cm_mv"

* VIRTUAL GROUND
* Differential input voltage per unit of DC input current, which the mixer commutates back onto
* the plates against the 2 kOhm loads.
alter iin_d dc = 1u
op
let vg_ohm = (v(iip) - v(iin)) / 1u
echo "vg_ohm = $&vg_ohm"

* OUTPUT SWING
* 4 uA through Rf moves each output about 0.2 V. The margins are Vds over vdsat of the driver on
* the low output and of the load on the high output.
alter iin_d dc = 4u
op
let swing_mv = 1000*(v(outp) - v(outn))/2
let vg_swing_ohm = (v(iip) - v(iin)) / 4u
let low_margin_mv = 1000*(v(outn) - @m.xti.xmdrv_p.msky130_fd_pr__nfet_01v8[vdsat])
let high_margin_mv = 1000*(v(vdda) - v(outp) - abs(@m.xti.xmload_n.msky130_fd_pr__pfet_01v8[vdsat]))
echo "swing_mv = $&swing_mv"
echo "vg_swing_ohm = $&vg_swing_ohm"
echo "low_margin_mv = $&low_margin_mv"
echo "high_margin_mv = $&high_margin_mv"
alter iin_d dc = 0

* LOOP GAIN
* Tian's double injection, differential (mode 0) and common mode (mode 1), with LO0 held high
* (state 0) and every LO low (state 1).
foreach state 0 1
  if $state = 0
    alter vlo0 dc = $&vddd
  else
    alter vlo0 dc = 0
  end
  foreach mode 0 1
    alter @vbrk_p[acmag] = 1
    alter @vbrk_n[acmag] = 1
    alter @iinj_p[acmag] = 0
    alter @iinj_n[acmag] = 0
    if $mode = 0
      alter @vbrk_n[acphase] = 180
      alter @iinj_n[acphase] = 180
    else
      alter @vbrk_n[acphase] = 0
      alter @iinj_n[acphase] = 0
    end
    ac dec 20 10 10g
    let vx1 = (v(outp_fb) - (1 - 2*$mode)*v(outn_fb))/2
    let ip1 = (i(vbrk_p) - (1 - 2*$mode)*i(vbrk_n))/2
    set first = $curplot

    alter @vbrk_p[acmag] = 0
    alter @vbrk_n[acmag] = 0
    alter @iinj_p[acmag] = 1
    alter @iinj_n[acmag] = 1
    ac dec 20 10 10g
    let vx2 = (v(outp_fb) - (1 - 2*$mode)*v(outn_fb))/2
    let ip2 = (i(vbrk_p) - (1 - 2*$mode)*i(vbrk_n))/2
    let t = -1/(1 - 1/(2*({$first}.ip1*vx2 - {$first}.vx1*ip2) + {$first}.vx1 + ip2))
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac f_cross when tdb=0
    meas ac ph_cross find tph at=f_cross
    meas ac gain_low find tdb at=10
    let pm = 180 + ph_cross
    if $mode = 0
      echo "pm_deg = $&pm"
      echo "dc_gain_db = $&gain_low"
    else
      echo "cm_pm_deg = $&pm"
    end
  end
end
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0

* INPUT NOISE
* Estimated with LO0 held high, since ngspice has no periodic noise analysis. The output noise is
* integrated and referred to the input through the low-frequency transimpedance.
alter vlo0 dc = $&vddd
alter @iin_d[acmag] = 1
ac dec 10 1k 10k
let zt = abs(v(outp) - v(outn))
meas ac zt_low find zt at=1k
set zt_ohm = $&zt_low
noise v(outp, outn) iin_d dec 20 1k 1g
let noise_in_na = 1e9*onoise_total/$zt_ohm
echo "noise_in_na = $&noise_in_na"
.endc

.end
