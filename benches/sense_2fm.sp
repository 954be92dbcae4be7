Arrimap sensor at 2fm: one measurement of unary cell 0 against the reference with the LO at 50 MHz
.include ../cells/arrimap.spice
.include common/supply.inc
.include common/logic.inc

* CLOCKS
* As in the common clocks, except that cell 0's latch clock comes from the run's own PWL source
* (vclkt into clkt_src, written by scripts/sense_2fm.py), which moves only the edges where cell 0 turns on.
vclk clk_src 0 pulse(0 {vddd} 10n 100p 100p 4.9n 10n)
rclk clk_src CLK 100
vlclk lclk 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclkt clkt_src CLKT 100

* LO AT 2FM
* 4-phase 25% LO at 50 MHz through 100 Ohm. The drive is still 25 MHz and switches 0.4 ns after a CLK
* edge, so both of its edges fall in the middle of the LO90 window and a duty-cycle error shows on Q.
vlo0 lo0_src 0 pulse(0 {vddd} 12.9n 100p 100p 4.8n 20n)
vlo90 lo90_src 0 pulse(0 {vddd} 17.9n 100p 100p 4.8n 20n)
vlo180 lo180_src 0 pulse(0 {vddd} 2.9n 100p 100p 4.8n 20n)
vlo270 lo270_src 0 pulse(0 {vddd} 7.9n 100p 100p 4.8n 20n)
rlo0 lo0_src LO0 100
rlo90 lo90_src LO90 100
rlo180 lo180_src LO180 100
rlo270 lo270_src LO270 100

* MEASUREMENT REQUEST
* Unary cell 0 against the reference at 2fm, started from the idle state at t_start. The run stops at
* done. The run's include sets chop_level and the CLKT source.
.param t_start=100n t_stop=4u chop_level=0
.csparam start={t_start}
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 0.1n} {vddd} {t_start + 20n} {vddd} {t_start + 20.1n} 0)
rstart start_src start 1k
cstart start 0 50f
vchop chop 0 {chop_level * vddd}
vharmonic harmonic 0 {vddd}
vcalibrate calibrate 0 0
vcell0 cell0 0 0
vcell1 cell1 0 0
vcell2 cell2 0 0
vcell3 cell3 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 {vddd}

* LO SYNC
* The drive stays locked to a 25 MHz sync edge, as at fm.
vsync sync_src 0 pulse(0 {vddd} 3n 100p 100p 19.9n 40n)
rsync sync_src lo_sync 1k
csync lo_sync 0 5f

* COMPARATOR CLOCK
vcmp_free cmp_free 0 pulse(0 {vddd} 10n 100p 100p 4.9n 10n)
bcmp_clk cmp_clk_src 0 v=v(cmp_free) * (v(RAMP_RST) < {0.5*vddd} ? 1 : 0)
rcmp_clk cmp_clk_src CMP_CLK 100

* MACRO
xmacro VDDA VDDD 0 IREF CLK CLKT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17
+ SEL18 SEL19 LO0 LO90 LO180 LO270 SENSE_EN RAMP_RST CMP_CLK OUTP OUTN cmp_ip cmp_in cmp_qp cmp_qn
+ VIP VIN VQP VQN arrimap

* COUNTS
acounts [l_cqp0 l_cqp1 l_cqp2 l_cqp3 l_cqp4 l_cqp5 l_cqp6 l_cqp7 l_cqn0 l_cqn1 l_cqn2 l_cqn3 l_cqn4 l_cqn5
+ l_cqn6 l_cqn7 l_cip0 l_cip1 l_cip2 l_cip3 l_cip4 l_cip5 l_cip6 l_cip7 l_cin0 l_cin1 l_cin2 l_cin3 l_cin4
+ l_cin5 l_cin6 l_cin7 l_done l_saturated] [qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7
+ ip0 ip1 ip2 ip3 ip4 ip5 ip6 ip7 in0 in1 in2 in3 in4 in5 in6 in7 done saturated] count_bits
.model count_bits dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
bcount_qp count_qp 0 v=v(qp0)+2*v(qp1)+4*v(qp2)+8*v(qp3)+16*v(qp4)+32*v(qp5)+64*v(qp6)+128*v(qp7)
bcount_qn count_qn 0 v=v(qn0)+2*v(qn1)+4*v(qn2)+8*v(qn3)+16*v(qn4)+32*v(qn5)+64*v(qn6)+128*v(qn7)
bcount_ip count_ip 0 v=v(ip0)+2*v(ip1)+4*v(ip2)+8*v(ip3)+16*v(ip4)+32*v(ip5)+64*v(ip6)+128*v(ip7)
bcount_in count_in 0 v=v(in0)+2*v(in1)+4*v(in2)+8*v(in3)+16*v(in4)+32*v(in5)+64*v(in6)+128*v(in7)

.option klu bypass=1
.tran 0.5n {t_stop}
.control
set num_threads=1
set xtrtol=7
save v(VQP) v(VQN) v(VIP) v(VIN) v(RAMP_RST) v(count_qp) v(count_qn) v(count_ip) v(count_in) v(done) v(saturated) v(xmacro.ramp)
stop when v(done) > 0.5
run

* TIA outputs over the last eight LO periods before the conversion
meas tran t_convert when v(RAMP_RST)=0.8 fall=1 td=$&start
let vq = v(VQP) - v(VQN)
let vi = v(VIP) - v(VIN)
let window = t_convert - 160e-9
meas tran vq avg vq from=$&window to=$&t_convert
meas tran vi avg vi from=$&window to=$&t_convert

* Counts 3 ns before done
meas tran t_done when v(done)=0.5 rise=1 td=$&start
let read = t_done - 3e-9
meas tran qp find v(count_qp) at=$&read
meas tran qn find v(count_qn) at=$&read
meas tran ip find v(count_ip) at=$&read
meas tran in find v(count_in) at=$&read
meas tran sat find v(saturated) at=$&read

* Ramp over counts 5 to 55, scaled to 256 counts
let ramp_from = t_convert + 50e-9
let ramp_to = t_convert + 550e-9
meas tran ramp_a find v(xmacro.ramp) at=$&ramp_from
meas tran ramp_b find v(xmacro.ramp) at=$&ramp_to
let ramp_span_mv = (ramp_b - ramp_a) * 5.12e3

let vq_mv = vq * 1000
let vi_mv = vi * 1000
print vq_mv vi_mv qp qn ip in sat ramp_span_mv
.endc
.end
