Arrimap sensor chain: conversion gain of the mixer and both TIAs for a 25 MHz test current at MEAS
.include ../cells/arrimap_bias.spice
.include ../cells/arrimap_array.spice
.include ../cells/arrimap_mixer.spice
.include ../cells/arrimap_tia.spice
.include ../cells/arrimap_ramp.spice
.include ../cells/arrimap_comparator.spice
.include common/lo.inc

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
iref VDDA IREF 62.75u
rref VDDA IREF 5Meg
cref IREF 0 1p
xbias IREF VBN VBC VBO VBT VBF VBR VCM VRST VDDA 0 arrimap_bias

* ARRAY
* Static drive: cell 0 steers into MEASP and the reference into MEASN, as in the middle of a
* measurement, so MEAS carries the cells' DC current, output impedance and capacitance.
vhigh gate_high 0 {vddd}
rhigh gate_high HI 1k
rlow 0 LO_LEVEL 1k
xarray OUTP OUTN MEASP MEASN HI LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL
+ LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL
+ LO_LEVEL LO_LEVEL HI HI HI HI HI HI HI HI HI HI HI HI HI HI HI HI HI HI HI HI LO_LEVEL LO_LEVEL
+ LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL
+ LO_LEVEL HI LO_LEVEL LO_LEVEL LO_LEVEL LO_LEVEL VBN VBC VBO VDDD 0 arrimap_array
rload_p VDDA OUTP 50
rload_n VDDA OUTN 50
cpad_p OUTP 0 2p
cpad_n OUTN 0 2p

* TEST CURRENT
* 1 uA amplitude from MEASN to MEASP, peaking in the middle of the LO90 window (40.4 ns), with its
* sign flipped at t_flip. Its own impedance is 1 MOhm and 10 fF.
.param t_enable=20n t_flip=1.02u t_stop=2.02u
.csparam flip={t_flip}
.csparam stop={t_stop}
bsig MEASN MEASP i=1u*cos(2*pi*25e6*(time-40.4n))*(time < {t_flip} ? 1 : -1)
rsig MEASP MEASN 1Meg
csig MEASP MEASN 10f

* MIXER AND TIAS
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+0.1n} {vddd})
ren en_src SENSE_EN 1k
xmixer MEASP MEASN LO0 LO90 LO180 LO270 SENSE_EN VCM IIP IIN IQP IQN VDDA VDDD 0 arrimap_mixer
xtia_i IIP IIN VIP VIN VCM VBT VBF SENSE_EN VDDA VDDD 0 arrimap_tia
xtia_q IQP IQN VQP VQN VCM VBT VBF SENSE_EN VDDA VDDD 0 arrimap_tia

* COMPARATOR LOAD
* The four comparators idle with their clock low and the ramp held at VRST.
vcmp_clk cmp_clk_src 0 0
rcmp_clk cmp_clk_src CMP_CLK 100
vramp_rst ramp_rst_src 0 {vddd}
rramp_rst ramp_rst_src RAMP_RST 1k
xramp RAMP RAMP_RST VRST VBR VDDA VDDD 0 arrimap_ramp
xcmp_ip RAMP VIP CMP_CLK CMP0 VDDD 0 arrimap_comparator
xcmp_in RAMP VIN CMP_CLK CMP1 VDDD 0 arrimap_comparator
xcmp_qp RAMP VQP CMP_CLK CMP2 VDDD 0 arrimap_comparator
xcmp_qn RAMP VQN CMP_CLK CMP3 VDDD 0 arrimap_comparator

* WIRE LOADS
* As in the top level
cw_measp MEASP 0 150f
cw_measn MEASN 0 150f
cw_iip IIP 0 30f
cw_iin IIN 0 30f
cw_iqp IQP 0 30f
cw_iqn IQN 0 30f
cw_lo0 LO0 0 20f
cw_lo90 LO90 0 20f
cw_lo180 LO180 0 20f
cw_lo270 LO270 0 20f
cw_vip VIP 0 30f
cw_vin VIN 0 30f
cw_vqp VQP 0 30f
cw_vqn VQN 0 30f
cw_ramp RAMP 0 50f

* Device bypass skips the load of the static array's devices, which halves the run. At tt it moved the
* Q gain from 40.765 to 40.751 mV/uA and the rotation from 7.083 to 7.095 degrees.
.option klu bypass=1
.tran 0.5n {t_stop}
.control
set num_threads=1
save v(VQP) v(VQN) v(VIP) v(VIN) v(IQP) v(IQN)
run

* Averages over the last five LO periods of each half
let vq = v(VQP) - v(VQN)
let vi = v(VIP) - v(VIN)
let vqin = v(IQP) - v(IQN)
let from1 = flip - 200e-9
let from2 = stop - 200e-9
meas tran vq1 avg vq from=$&from1 to=$&flip
meas tran vq2 avg vq from=$&from2 to=$&stop
meas tran vi1 avg vi from=$&from1 to=$&flip
meas tran vi2 avg vi from=$&from2 to=$&stop
meas tran vqin1 avg vqin from=$&from1 to=$&flip
meas tran vqin2 avg vqin from=$&from2 to=$&stop
meas tran ripple_max max vqin from=$&from1 to=$&flip
meas tran ripple_min min vqin from=$&from1 to=$&flip

* FIGURES
* The ideal is 2*Rf*sqrt(2)/pi = 45.0 mV/uA for a 25% mixer into a perfect virtual ground.
let q_gain_mv_ua = (vq1 - vq2) / 2 * 1e3 / 1
let i_gain_mv_ua = (vi1 - vi2) / 2 * 1e3 / 1
let gain_ratio = q_gain_mv_ua / 45.02
let rotation_deg = 180 / pi * atan(i_gain_mv_ua / q_gain_mv_ua)
let vq_offset_mv = (vq1 + vq2) / 2 * 1e3
let input_ripple_mv = (ripple_max - ripple_min) * 1e3
let input_dc_mv_ua = (vqin1 - vqin2) / 2 * 1e3
print q_gain_mv_ua i_gain_mv_ua gain_ratio rotation_deg vq_offset_mv input_ripple_mv input_dc_mv_ua
.endc
.end
