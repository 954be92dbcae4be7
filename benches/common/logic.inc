* LOGIC IN D_COSIM
* The RTL runs in Icarus. Every bridge output reaches its pin through 1 kOhm, so the latches and
* switches see a real source impedance and 100 ps edges.
ain [lclk rst_n code0 code1 code2 code3 code4 code5 code6 code7 start cell0 cell1 cell2 cell3 lo_sync
+ harmonic cmp_ip cmp_in cmp_qp cmp_qn chop calibrate] [l_lclk l_rst_n l_code0 l_code1 l_code2 l_code3
+ l_code4 l_code5 l_code6 l_code7 l_start l_cell0 l_cell1 l_cell2 l_cell3 l_lo_sync l_harmonic l_cmp_ip
+ l_cmp_in l_cmp_qp l_cmp_qn l_chop l_calibrate] to_logic
* One threshold, so an edge never passes through an unknown state. Verilog counts 0 to x and x to 1
* as two rising edges, which clocked the logic twice a period.
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)

* The Icarus shim maps nodes to the module's ports most significant bit first, and keeps 32 bits
* a port, so the outputs come in three ports (out[81:64], out[63:32], out[31:0]) listed from out[81].
alogic [l_calibrate l_chop l_cmp_qn l_cmp_qp l_cmp_in l_cmp_ip l_harmonic l_lo_sync l_cell3 l_cell2
+ l_cell1 l_cell0 l_start l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_rst_n
+ l_lclk] [l_cal_error l_cal_done l_cal_busy l_lo_sel l_cqn7
+ l_cqn6 l_cqn5 l_cqn4 l_cqn3 l_cqn2 l_cqn1 l_cqn0 l_cqp7 l_cqp6 l_cqp5 l_cqp4 l_cqp3 l_cqp2 l_cqp1
+ l_cqp0 l_cin7 l_cin6 l_cin5 l_cin4 l_cin3 l_cin2 l_cin1 l_cin0 l_cip7 l_cip6 l_cip5 l_cip4 l_cip3
+ l_cip2 l_cip1 l_cip0 l_error l_saturated l_done l_busy l_ramp_rst l_sense_en l_sel19 l_sel18 l_sel17
+ l_sel16 l_sel15 l_sel14 l_sel13 l_sel12 l_sel11 l_sel10 l_sel9 l_sel8 l_sel7 l_sel6 l_sel5 l_sel4
+ l_sel3 l_sel2 l_sel1 l_sel0 l_d19 l_d18 l_d17 l_d16 l_d15 l_d14 l_d13 l_d12 l_d11 l_d10 l_d9 l_d8 l_d7
+ l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0] arrimap_logic
.model arrimap_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrimap_cosim.vvp"]

aout [l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_d6 l_d7 l_d8 l_d9 l_d10 l_d11 l_d12 l_d13 l_d14 l_d15 l_d16 l_d17
+ l_d18 l_d19 l_sel0 l_sel1 l_sel2 l_sel3 l_sel4 l_sel5 l_sel6 l_sel7 l_sel8 l_sel9 l_sel10 l_sel11
+ l_sel12 l_sel13 l_sel14 l_sel15 l_sel16 l_sel17 l_sel18 l_sel19 l_sense_en l_ramp_rst] [d0_drv d1_drv
+ d2_drv d3_drv d4_drv d5_drv d6_drv d7_drv d8_drv d9_drv d10_drv d11_drv d12_drv d13_drv d14_drv
+ d15_drv d16_drv d17_drv d18_drv d19_drv sel0_drv sel1_drv sel2_drv sel3_drv sel4_drv sel5_drv sel6_drv
+ sel7_drv sel8_drv sel9_drv sel10_drv sel11_drv sel12_drv sel13_drv sel14_drv sel15_drv sel16_drv
+ sel17_drv sel18_drv sel19_drv sense_en_drv ramp_rst_drv] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)

* SERIES RESISTORS
rd0 d0_drv D0 1k
rd1 d1_drv D1 1k
rd2 d2_drv D2 1k
rd3 d3_drv D3 1k
rd4 d4_drv D4 1k
rd5 d5_drv D5 1k
rd6 d6_drv D6 1k
rd7 d7_drv D7 1k
rd8 d8_drv D8 1k
rd9 d9_drv D9 1k
rd10 d10_drv D10 1k
rd11 d11_drv D11 1k
rd12 d12_drv D12 1k
rd13 d13_drv D13 1k
rd14 d14_drv D14 1k
rd15 d15_drv D15 1k
rd16 d16_drv D16 1k
rd17 d17_drv D17 1k
rd18 d18_drv D18 1k
rd19 d19_drv D19 1k
rsel0 sel0_drv SEL0 1k
rsel1 sel1_drv SEL1 1k
rsel2 sel2_drv SEL2 1k
rsel3 sel3_drv SEL3 1k
rsel4 sel4_drv SEL4 1k
rsel5 sel5_drv SEL5 1k
rsel6 sel6_drv SEL6 1k
rsel7 sel7_drv SEL7 1k
rsel8 sel8_drv SEL8 1k
rsel9 sel9_drv SEL9 1k
rsel10 sel10_drv SEL10 1k
rsel11 sel11_drv SEL11 1k
rsel12 sel12_drv SEL12 1k
rsel13 sel13_drv SEL13 1k
rsel14 sel14_drv SEL14 1k
rsel15 sel15_drv SEL15 1k
rsel16 sel16_drv SEL16 1k
rsel17 sel17_drv SEL17 1k
rsel18 sel18_drv SEL18 1k
rsel19 sel19_drv SEL19 1k
rsense_en sense_en_drv SENSE_EN 1k
rramp_rst ramp_rst_drv RAMP_RST 1k
