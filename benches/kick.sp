Arrimap digitizer: comparator kickback on the TIA outputs and the ramp span over 256 counts
.include ../cells/arrimap_bias.spice
.include ../cells/arrimap_tia.spice
.include ../cells/arrimap_ramp.spice
.include ../cells/arrimap_comparator.spice

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
iref VDDA IREF 62.75u
rref VDDA IREF 5Meg
cref IREF 0 1p
xbias IREF VBN VBC VBO VBT VBF VBR VCM VRST VDDA 0 arrimap_bias

* TIA INPUT CURRENTS
* About 0.9 uA through 1 MOhm per input sets VQP - VQN near +90 mV and VIP - VIN near +40 mV
* at tt, so the four comparators flip at different counts within the conversion.
vin_qp src_qp 0 {0.6 + 0.9}
vin_qn src_qn 0 {0.6 - 0.9}
vin_ip src_ip 0 {0.6 + 0.4}
vin_in src_in 0 {0.6 - 0.4}
rin_qp src_qp IQP 1Meg
rin_qn src_qn IQN 1Meg
rin_ip src_ip IIP 1Meg
rin_in src_in IIN 1Meg

* TIAS
ven en_src 0 {vddd}
ren en_src SENSE_EN 1k
xtia_i IIP IIN VIP VIN VCM VBT VBF SENSE_EN VDDA VDDD 0 arrimap_tia
xtia_q IQP IQN VQP VQN VCM VBT VBF SENSE_EN VDDA VDDD 0 arrimap_tia

* RAMP AND COMPARATORS
* The ramp is released at t_convert and the comparators are clocked from then on, as in a
* conversion. The TIAs have 600 ns to settle before it.
.param t_convert=600n t_stop=2.8u
.csparam convert={t_convert}
.csparam stop={t_stop}
vramp_rst ramp_rst_src 0 pwl(0 {vddd} {t_convert-5n} {vddd} {t_convert-4.9n} 0)
rramp_rst ramp_rst_src RAMP_RST 1k
vcmp_clk cmp_clk_src 0 pulse(0 {vddd} {t_convert} 100p 100p 4.9n 10n)
rcmp_clk cmp_clk_src CMP_CLK 100
xramp RAMP RAMP_RST VRST VBR VDDA VDDD 0 arrimap_ramp
xcmp_ip RAMP VIP CMP_CLK CMP0 VDDD 0 arrimap_comparator
xcmp_in RAMP VIN CMP_CLK CMP1 VDDD 0 arrimap_comparator
xcmp_qp RAMP VQP CMP_CLK CMP2 VDDD 0 arrimap_comparator
xcmp_qn RAMP VQN CMP_CLK CMP3 VDDD 0 arrimap_comparator

* WIRE LOADS AND LOGIC INPUTS
cw_iip IIP 0 30f
cw_iin IIN 0 30f
cw_iqp IQP 0 30f
cw_iqn IQN 0 30f
cw_vip VIP 0 30f
cw_vin VIN 0 30f
cw_vqp VQP 0 30f
cw_vqn VQN 0 30f
cw_ramp RAMP 0 50f
cw_cmp_clk CMP_CLK 0 40f
cw_cmp0 CMP0 0 10f
cw_cmp1 CMP1 0 10f
cw_cmp2 CMP2 0 10f
cw_cmp3 CMP3 0 10f
cl_cmp0 CMP0 0 5f
cl_cmp1 CMP1 0 5f
cl_cmp2 CMP2 0 5f
cl_cmp3 CMP3 0 5f

.option klu
.tran 0.5n {t_stop}
.control
set num_threads=1
save v(VQP) v(VQN) v(VIP) v(VIN) v(VCM) v(VRST) v(RAMP) v(CMP0) v(CMP1) v(CMP2) v(CMP3)
run

* Settled levels over the 100 ns before the conversion
let from0 = convert - 100e-9
let to0 = convert - 5e-9
meas tran lvl_qp avg v(VQP) from=$&from0 to=$&to0
meas tran lvl_qn avg v(VQN) from=$&from0 to=$&to0
meas tran lvl_ip avg v(VIP) from=$&from0 to=$&to0
meas tran lvl_in avg v(VIN) from=$&from0 to=$&to0
meas tran lvl_cm avg v(VCM) from=$&from0 to=$&to0
meas tran lvl_rst avg v(VRST) from=$&from0 to=$&to0

* Largest departure of each output while the comparators are clocked
let dqp = abs(v(VQP) - lvl_qp)
let dqn = abs(v(VQN) - lvl_qn)
let dip = abs(v(VIP) - lvl_ip)
let din = abs(v(VIN) - lvl_in)
let ddq = abs(v(VQP) - v(VQN) - lvl_qp + lvl_qn)
meas tran kqp max dqp from=$&convert to=$&stop
meas tran kqn max dqn from=$&convert to=$&stop
meas tran kip max dip from=$&convert to=$&stop
meas tran kin max din from=$&convert to=$&stop
meas tran kdq max ddq from=$&convert to=$&stop

* Departure just before each comparator clock edge, where the next decision is taken
* The TIAs' common mode follows VCM, so its departure at the same instants is printed beside it.
let worst = 0
let worst_cm = 0
let edge = convert + 10e-9 - 0.2e-9
while edge < stop
  meas tran at_qp find v(VQP) at=$&edge
  meas tran at_qn find v(VQN) at=$&edge
  meas tran at_ip find v(VIP) at=$&edge
  meas tran at_in find v(VIN) at=$&edge
  meas tran at_cm find v(VCM) at=$&edge
  foreach step qp qn ip in
    let departure = abs(at_$step - lvl_$step)
    if departure > worst
      let worst = departure
    end
  end
  if abs(at_cm - lvl_cm) > worst_cm
    let worst_cm = abs(at_cm - lvl_cm)
  end
  let edge = edge + 10e-9
end

* Flip counts
meas tran t_qp when v(CMP2)=0.9 rise=1 td=$&convert
meas tran t_qn when v(CMP3)=0.9 rise=1 td=$&convert
meas tran t_ip when v(CMP0)=0.9 rise=1 td=$&convert
meas tran t_in when v(CMP1)=0.9 rise=1 td=$&convert

* Ramp over counts 5 to 85, scaled to 256 counts
let ramp_from = convert + 50e-9
let ramp_to = convert + 850e-9
meas tran ramp_a find v(RAMP) at=$&ramp_from
meas tran ramp_b find v(RAMP) at=$&ramp_to

* FIGURES
let kick_mv = 1e3 * worst
let kick_peak_mv = 1e3 * kqp
foreach step kqn kip kin
  if $step > kick_peak_mv / 1e3
    let kick_peak_mv = 1e3 * $step
  end
end
let kick_dq_mv = 1e3 * kdq
let vcm_shift_mv = 1e3 * worst_cm
let ramp_span_mv = (ramp_b - ramp_a) * 3.2e3
let mv_per_count = ramp_span_mv / 256

* How far 256 counts reach above VCM, which must be at least 192 mV
let vcm_above_vrst_mv = (lvl_cm - lvl_rst) * 1000
let reach_above_vcm_mv = ramp_span_mv - vcm_above_vrst_mv
let count_qp = floor((t_qp - convert) / 10e-9)
let count_qn = floor((t_qn - convert) / 10e-9)
let count_ip = floor((t_ip - convert) / 10e-9)
let count_in = floor((t_in - convert) / 10e-9)
let vq_mv = 1e3 * (lvl_qp - lvl_qn)
print kick_mv kick_peak_mv kick_dq_mv vcm_shift_mv ramp_span_mv mv_per_count vcm_above_vrst_mv reach_above_vcm_mv vq_mv count_qp count_qn count_ip count_in
.endc
.end
