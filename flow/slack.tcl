# Routed slack at each timing corner, on the flow's own extraction
read_db $::env(FLOW_ODB)
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "slack $corner setup [worst_slack -max -corner $corner]"
  puts "slack $corner hold [worst_slack -min -corner $corner]"
}
