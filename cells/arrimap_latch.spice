.subckt arrimap_latch D CLK G GB VDDD VSS

* CLOCK PHASES
XMclk_bar_n clk_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; wide to cut the phases' threshold spread
XMclk_bar_p clk_bar CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMclk_int_n clk_int clk_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMclk_int_p clk_int clk_bar VDDD VDDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* DATA INPUT
XMdata_n data_bar D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdata_p data_bar D VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MASTER, OPEN WHILE CLK IS LOW
XMmaster_pass_n data_bar clk_bar master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmaster_pass_p data_bar clk_int master VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmaster_n master_out master VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; writes the slave at the clock edge
XMmaster_p master_out master VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmaster_keep_n master_fb master_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmaster_keep_p master_fb master_out VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmaster_hold_n master_fb clk_int master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmaster_hold_p master_fb clk_bar master VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE, OPEN WHILE CLK IS HIGH
* The kit's NMOS threshold spread grows fast toward L = 0.15 um, so the NMOS devices that time an
* edge are drawn at 0.3 um with twice the width. From a cold start with CLK low and no mismatch the
* slave comes up low, so G starts low. The state comes from a race of small currents, and the long
* Q NMOS on q_bar brought the slave up high at ss_cold until the slave pass gates were widened.
XMslave_pass_n master_out clk_int slave VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; steep slave edge
XMslave_pass_p master_out clk_bar slave VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMslave_n q_bar slave VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; largest rising share at 0.84/0.15
XMslave_p q_bar slave VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; keeps turn-off as fast as turn-on
XMslave_keep_n slave_fb q_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslave_keep_p slave_fb q_bar VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMslave_hold_n slave_fb clk_bar slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslave_hold_p slave_fb clk_int slave VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_n q q_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.3 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; long for the falling spread
XMq_p q q_bar VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* SWITCH DRIVER
* The cross-coupled NANDs have strong pull-ups, so the falling gate starts only once the rising one
* is well up, and G and GB cross near 88% of VDDD at every corner. Both switches then conduct at the
* crossover. Stacked pull-downs of 0.6 um crossed at 94% but gave a slow fall whose timing followed
* their threshold spread.
XMdrv_g_in G q_bar VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16-unit switch pair plus wire
XMdrv_g_fb G GB VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv_g_n1 G q_bar drv_g_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; sets the crossing, 80% at tt with W=3
XMdrv_g_n2 drv_g_mid GB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdrv_gb_in GB q VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv_gb_fb GB G VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv_gb_n1 GB q drv_gb_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdrv_gb_n2 drv_gb_mid G VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends
