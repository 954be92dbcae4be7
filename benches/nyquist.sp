Arrimap full-scale tone near 40 MHz with the sensor idle, whole macro on transistors
.include ../cells/arrimap.spice
.include common/supply.inc
.include common/clocks.inc
.include common/logic.inc
.include common/idle.inc

* STIMULUS
* scripts/tone_bench.py adds benches/stim/nyquist.inc, the code pattern, after this testbench.

* MACRO
* The comparator clock is stopped while the sensor is idle.
vcmp_clk cmp_clk_src 0 0
rcmp_clk cmp_clk_src CMP_CLK 100
xmacro VDDA VDDD 0 IREF CLK CLKT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17
+ SEL18 SEL19 LO0 LO90 LO180 LO270 SENSE_EN RAMP_RST CMP_CLK OUTP OUTN CMP0 CMP1 CMP2 CMP3 VIP VIN VQP VQN
+ arrimap

* POWER
* Both supplies, with the output loads and IREF, plus what the bench clock sources deliver to the
* latches. The logic's own share is not included here. Every measure sits in the control block,
* because a dot .meas beside a control-block run makes ngspice simulate twice.
bpower power 0 v=-v(VDDA)*i(vdda)-v(VDDD)*i(vddd)-v(clk_src)*i(vclk)-v(clkt_src)*i(vclkt)
.csparam record_start={t_record_start}
.csparam record_stop={t_record_stop}

.option klu
.tran 0.5n {t_stop}
.control
save v(outp) v(outn) v(power)
run
meas tran power_w avg v(power) from=$&record_start to=$&record_stop
let power_mw = power_w * 1000
print power_mw
wrdata nyquist.dat v(outp) v(outn)
.endc
.end
