Arrimap 256-sample coherent tone near 5 MHz, whole DAC on transistors
.include ../cells/arrimap.spice
.include common/supply.inc
.include common/clocks.inc
.include common/logic.inc
.include common/idle.inc

* STIMULUS
* scripts/tone_bench.py adds benches/stim/tone.inc, the code pattern, after this testbench.

* DAC
xdac VDDA VDDD 0 IREF CLK CLKT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17
+ SEL18 SEL19 LO0 LO90 LO180 LO270 SENSE_EN OUTP OUTN IIP IIN IQP IQN VBT VBF VBR VCM VRST arrimap_dac

.option klu
.tran 0.5n {t_stop}
.control
save v(outp) v(outn)
run
wrdata tone.dat v(outp) v(outn)
.endc
.end
