* CLOCK LOAD
* What CLK carries beyond a single latch: 18 copies of the latch itself as one instance with m = 18,
* data low, so only their clock stages and pass gates switch and the load follows every change of the
* latch. The copies share one mismatch draw, which is fine for a load.
.subckt arrimap_clock_load CLK VDDD VSS
xlatches VSS CLK g gb VDDD VSS arrimap_latch m=18
.ends arrimap_clock_load

* DAC CORE
* Bias, latches, array and the mixer with its measurement loads. The sensor's TIAs, ramp and
* comparators hang on IIP..IQN, VCM, VRST and VBR in arrimap below.
.subckt arrimap_dac VDDA VDDD VSS IREF CLK CLKT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 D16 D17 D18 D19 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 LO0 LO90 LO180 LO270 SENSE_EN OUTP OUTN IIP IIN IQP IQN VBT
+ VBF VBR VCM VRST

xbias IREF VBN VBC VBO VBT VBF VBR VCM VRST VDDA VSS arrimap_bias

* LATCHES
* Unary cell 0 is the cell whose drive the skew bench delays, so its latch has a clock of its own.
* On the chip it hangs on CLK, so CLKT carries the clock inputs of the other 18 latches as well.
xlatch0 D0 CLKT G0 GB0 VDDD VSS arrimap_latch
xclkt_load CLKT VDDD VSS arrimap_clock_load
xlatch1 D1 CLK G1 GB1 VDDD VSS arrimap_latch
xlatch2 D2 CLK G2 GB2 VDDD VSS arrimap_latch
xlatch3 D3 CLK G3 GB3 VDDD VSS arrimap_latch
xlatch4 D4 CLK G4 GB4 VDDD VSS arrimap_latch
xlatch5 D5 CLK G5 GB5 VDDD VSS arrimap_latch
xlatch6 D6 CLK G6 GB6 VDDD VSS arrimap_latch
xlatch7 D7 CLK G7 GB7 VDDD VSS arrimap_latch
xlatch8 D8 CLK G8 GB8 VDDD VSS arrimap_latch
xlatch9 D9 CLK G9 GB9 VDDD VSS arrimap_latch
xlatch10 D10 CLK G10 GB10 VDDD VSS arrimap_latch
xlatch11 D11 CLK G11 GB11 VDDD VSS arrimap_latch
xlatch12 D12 CLK G12 GB12 VDDD VSS arrimap_latch
xlatch13 D13 CLK G13 GB13 VDDD VSS arrimap_latch
xlatch14 D14 CLK G14 GB14 VDDD VSS arrimap_latch
xlatch15 D15 CLK G15 GB15 VDDD VSS arrimap_latch
xlatch16 D16 CLK G16 GB16 VDDD VSS arrimap_latch
xlatch17 D17 CLK G17 GB17 VDDD VSS arrimap_latch
xlatch18 D18 CLK G18 GB18 VDDD VSS arrimap_latch
xlatch19 D19 CLK G19 GB19 VDDD VSS arrimap_latch

xarray OUTP OUTN MEASP MEASN G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19
+ GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 GB17 GB18 GB19 SEL0
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18
+ SEL19 VBN VBC VBO VDDD VSS arrimap_array

xmixer MEASP MEASN LO0 LO90 LO180 LO270 SENSE_EN VCM IIP IIN IQP IQN VDDA VDDD VSS arrimap_mixer

* WIRE LOADS
* Estimates for the undrawn core: 0.2 fF/um of metal, lengths from a 4x4 cell grid of about 200 um.
cw_d0 D0 VSS 10f
cw_d1 D1 VSS 10f
cw_d2 D2 VSS 10f
cw_d3 D3 VSS 10f
cw_d4 D4 VSS 10f
cw_d5 D5 VSS 10f
cw_d6 D6 VSS 10f
cw_d7 D7 VSS 10f
cw_d8 D8 VSS 10f
cw_d9 D9 VSS 10f
cw_d10 D10 VSS 10f
cw_d11 D11 VSS 10f
cw_d12 D12 VSS 10f
cw_d13 D13 VSS 10f
cw_d14 D14 VSS 10f
cw_d15 D15 VSS 10f
cw_d16 D16 VSS 10f
cw_d17 D17 VSS 10f
cw_d18 D18 VSS 10f
cw_d19 D19 VSS 10f
cw_clk CLK VSS 100f
cw_clkt CLKT VSS 100f
cw_vbt VBT VSS 50f
cw_vbf VBF VSS 50f
cw_vbr VBR VSS 50f
cw_vcm VCM VSS 50f
cw_vrst VRST VSS 50f
cw_iip IIP VSS 30f
cw_iin IIN VSS 30f
cw_iqp IQP VSS 30f
cw_iqn IQN VSS 30f
cw_lo0 LO0 VSS 20f
cw_lo90 LO90 VSS 20f
cw_lo180 LO180 VSS 20f
cw_lo270 LO270 VSS 20f
.ends arrimap_dac

* WHOLE MACRO
.subckt arrimap VDDA VDDD VSS IREF CLK CLKT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
+ SEL15 SEL16 SEL17 SEL18 SEL19 LO0 LO90 LO180 LO270 SENSE_EN RAMP_RST CMP_CLK OUTP OUTN CMP0 CMP1
+ CMP2 CMP3 VIP VIN VQP VQN

xdac VDDA VDDD VSS IREF CLK CLKT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18
+ D19 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ SEL17 SEL18 SEL19 LO0 LO90 LO180 LO270 SENSE_EN OUTP OUTN IIP IIN IQP IQN VBT VBF VBR VCM VRST
+ arrimap_dac

* SENSOR
xtia_i IIP IIN VIP VIN VCM VBT VBF SENSE_EN VDDA VDDD VSS arrimap_tia
xtia_q IQP IQN VQP VQN VCM VBT VBF SENSE_EN VDDA VDDD VSS arrimap_tia
xramp RAMP RAMP_RST VRST VBR VDDA VDDD VSS arrimap_ramp
xcmp_ip RAMP VIP CMP_CLK CMP0 VDDD VSS arrimap_comparator
xcmp_in RAMP VIN CMP_CLK CMP1 VDDD VSS arrimap_comparator
xcmp_qp RAMP VQP CMP_CLK CMP2 VDDD VSS arrimap_comparator
xcmp_qn RAMP VQN CMP_CLK CMP3 VDDD VSS arrimap_comparator

* WIRE LOADS
cw_vip VIP VSS 30f
cw_vin VIN VSS 30f
cw_vqp VQP VSS 30f
cw_vqn VQN VSS 30f
cw_ramp RAMP VSS 50f
cw_cmp0 CMP0 VSS 10f
cw_cmp1 CMP1 VSS 10f
cw_cmp2 CMP2 VSS 10f
cw_cmp3 CMP3 VSS 10f
cw_cmp_clk CMP_CLK VSS 40f
.ends arrimap
