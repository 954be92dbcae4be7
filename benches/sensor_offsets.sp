Arrimap sensor idle offsets, TIAs behind the running mixer and four comparators

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 62.75u
Rref vdda iref 5Meg
Cref iref 0 1p
Xbias iref vbn vbc vbo vbt vbf vbr vcm vrst vdda 0 arrimap_bias

* SENSOR ENABLE AND LO
* The sensor starts idle with the plates held at VCM and is enabled at 5 ns. A start with SENSE_EN
* high leaves the plates near 0.1 V, and their charge takes microseconds to leave through Rf. No cell
* toggles, so only offsets reach the TIA outputs. The LO is the 25 MHz drive of the sense bench.
vsense_en sense_en_src 0 pwl(0 0 5n 0 5.1n {vddd})
rsense_en sense_en_src sense_en 1k
vlo0 lo0_src 0 pulse(0 {vddd} 5.4n 100p 100p 9.8n 40n)
vlo90 lo90_src 0 pulse(0 {vddd} 15.4n 100p 100p 9.8n 40n)
vlo180 lo180_src 0 pulse(0 {vddd} 25.4n 100p 100p 9.8n 40n)
vlo270 lo270_src 0 pulse(0 {vddd} 35.4n 100p 100p 9.8n 40n)
rlo0 lo0_src lo0 100
rlo90 lo90_src lo90 100
rlo180 lo180_src lo180 100
rlo270 lo270_src lo270 100
cw_lo0 lo0 0 20f
cw_lo90 lo90 0 20f
cw_lo180 lo180 0 20f
cw_lo270 lo270 0 20f

* MIXER AND TIAS
* The array is left out. With no cell toggling its current is DC, which the coupling caps block,
* and its measurement cascodes and bus are estimated as 1 pF on each MEAS node.
cmeasp measp 0 1p
cmeasn measn 0 1p
Xmixer measp measn lo0 lo90 lo180 lo270 sense_en vcm iip iin iqp iqn vdda vddd 0 arrimap_mixer
Xtia_i iip iin vip vin vcm vbt vbf sense_en vdda vddd 0 arrimap_tia
Xtia_q iqp iqn vqp vqn vcm vbt vbf sense_en vdda vddd 0 arrimap_tia
cw_vip vip 0 30f
cw_vin vin 0 30f
cw_vqp vqp 0 30f
cw_vqn vqn 0 30f

* COMPARATORS
* Each comparator sees its TIA output as in the macro, and its ramp input comes from its own level
* source through 1 kOhm and a quarter of the 5.7 pF ramp capacitor. One clock edge at 2 ns makes
* one decision a run, before the first LO edge.
vcmp_clk cmp_clk_src 0 pwl(0 0 2n 0 2.1n {vddd} 4.9n {vddd} 5n 0)
rcmp_clk cmp_clk_src cmp_clk 100
cw_cmp_clk cmp_clk 0 40f
vramp_ip ramp_ip_src 0 0.6
vramp_in ramp_in_src 0 0.6
vramp_qp ramp_qp_src 0 0.6
vramp_qn ramp_qn_src 0 0.6
rramp_ip ramp_ip_src ramp_ip 1k
rramp_in ramp_in_src ramp_in 1k
rramp_qp ramp_qp_src ramp_qp 1k
rramp_qn ramp_qn_src ramp_qn 1k
XCramp_ip ramp_ip 0 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8
XCramp_in ramp_in 0 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8
XCramp_qp ramp_qp 0 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8
XCramp_qn ramp_qn 0 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8
Xcmp_ip ramp_ip vip cmp_clk cmp_ip vddd 0 arrimap_comparator
Xcmp_in ramp_in vin cmp_clk cmp_in vddd 0 arrimap_comparator
Xcmp_qp ramp_qp vqp cmp_clk cmp_qp vddd 0 arrimap_comparator
Xcmp_qn ramp_qn vqn cmp_clk cmp_qn vddd 0 arrimap_comparator
cw_cmp_ip cmp_ip 0 10f
cw_cmp_in cmp_in 0 10f
cw_cmp_qp cmp_qp 0 10f
cw_cmp_qn cmp_qn 0 10f

* FEEDBACK RESISTOR COPY
* The same res_high_po as Rf with 0.1 V across it, so the run reads this corner's Rf.
vrf_top rf_top 0 0.7
vrf_bottom rf_bottom 0 0.6
XRf_copy rf_top rf_bottom 0 sky130_fd_pr__res_high_po w=0.69 l=105

.option klu
.tran 0.5n 1u

.control
set num_threads=1

* TIA OUTPUTS WITH THE LO RUNNING
* Averages over six LO periods. The earlier window shows how far the outputs still move.
run
let diff_i = v(vip) - v(vin)
let diff_q = v(vqp) - v(vqn)
meas tran vcm_v avg v(vcm) from=760n to=1u
meas tran vrst_v avg v(vrst) from=760n to=1u
meas tran rf_current avg i(vrf_top) from=760n to=1u
meas tran side_ip_v avg v(vip) from=760n to=1u
meas tran side_in_v avg v(vin) from=760n to=1u
meas tran side_qp_v avg v(vqp) from=760n to=1u
meas tran side_qn_v avg v(vqn) from=760n to=1u
meas tran early_i avg diff_i from=520n to=760n
meas tran early_q avg diff_q from=520n to=760n
let rf_ohm = 0.1/abs(rf_current)
let tia_i_offset_mv = 1e3*(side_ip_v - side_in_v)
let tia_q_offset_mv = 1e3*(side_qp_v - side_qn_v)
let tia_i_drift_mv = tia_i_offset_mv - 1e3*early_i
let tia_q_drift_mv = tia_q_offset_mv - 1e3*early_q
echo "vcm_v = $&vcm_v"
echo "vrst_v = $&vrst_v"
echo "rf_ohm = $&rf_ohm"
echo "side_ip_v = $&side_ip_v"
echo "side_in_v = $&side_in_v"
echo "side_qp_v = $&side_qp_v"
echo "side_qn_v = $&side_qn_v"
echo "tia_i_offset_mv = $&tia_i_offset_mv"
echo "tia_q_offset_mv = $&tia_q_offset_mv"
echo "tia_i_drift_mv = $&tia_i_drift_mv"
echo "tia_q_drift_mv = $&tia_q_drift_mv"

* COMPARATOR OFFSETS
* Bisection of each ramp level against its TIA output as it stands at the clock edge, 128 mV either
* side in 11 steps (0.125 mV). The search bounds are kept in variables, because vectors do not
* survive into the plot of the next run. The 20 ps step keeps 1 mV decisions independent of the step.
* SENSE_EN is high from the start of these runs, so each TIA output sits near its working level
* (the LO stays stopped for their 5 ns). With the sensor off the outputs park far from the window.
let supply = v(vddd)[0]
alter @vsense_en[pwl] = [ 0 $&supply 1n $&supply ]
tran 20p 5n
meas tran level avg v(vip) from=1n to=2n
let low = level - 0.128
let high = level + 0.128
set level_ip = "$&level"
set low_ip = "$&low"
set high_ip = "$&high"
meas tran level avg v(vin) from=1n to=2n
let low = level - 0.128
let high = level + 0.128
set level_in = "$&level"
set low_in = "$&low"
set high_in = "$&high"
meas tran level avg v(vqp) from=1n to=2n
let low = level - 0.128
let high = level + 0.128
set level_qp = "$&level"
set low_qp = "$&low"
set high_qp = "$&high"
meas tran level avg v(vqn) from=1n to=2n
let low = level - 0.128
let high = level + 0.128
set level_qn = "$&level"
set low_qn = "$&low"
set high_qn = "$&high"
let step = 0
while step < 11
  let middle = ($low_ip + $high_ip)/2
  set middle_ip = "$&middle"
  alter vramp_ip dc = $&middle
  let middle = ($low_in + $high_in)/2
  set middle_in = "$&middle"
  alter vramp_in dc = $&middle
  let middle = ($low_qp + $high_qp)/2
  set middle_qp = "$&middle"
  alter vramp_qp dc = $&middle
  let middle = ($low_qn + $high_qn)/2
  set middle_qn = "$&middle"
  alter vramp_qn dc = $&middle
  set step = "$&step"
  tran 20p 5n
  let step = $step + 1
  meas tran decision find v(cmp_ip) at=4.5n
  if decision > 0.9
    set high_ip = "$middle_ip"
  else
    set low_ip = "$middle_ip"
  end
  meas tran decision find v(cmp_in) at=4.5n
  if decision > 0.9
    set high_in = "$middle_in"
  else
    set low_in = "$middle_in"
  end
  meas tran decision find v(cmp_qp) at=4.5n
  if decision > 0.9
    set high_qp = "$middle_qp"
  else
    set low_qp = "$middle_qp"
  end
  meas tran decision find v(cmp_qn) at=4.5n
  if decision > 0.9
    set high_qn = "$middle_qn"
  else
    set low_qn = "$middle_qn"
  end
end
let offset = 1e3*(($low_ip + $high_ip)/2 - $level_ip)
echo "cmp_ip_mv = $&offset"
let offset = 1e3*(($low_in + $high_in)/2 - $level_in)
echo "cmp_in_mv = $&offset"
let offset = 1e3*(($low_qp + $high_qp)/2 - $level_qp)
echo "cmp_qp_mv = $&offset"
let offset = 1e3*(($low_qn + $high_qn)/2 - $level_qn)
echo "cmp_qn_mv = $&offset"
.endc
.end
