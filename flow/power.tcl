# Power of the routed logic at the typical corner with the tone's activity
read_liberty $::env(POWER_LIB)
read_verilog $::env(POWER_NETLIST)
link_design arrimap_logic
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)
set_propagated_clock [all_clocks]
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
