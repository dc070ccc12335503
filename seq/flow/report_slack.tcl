# Worst setup and hold slack of the routed wake sequencer at the slow and fast corners, with RCX parasitics.
define_corners slow fast
read_liberty -corner slow $::env(SEQ_SLOW_LIB)
read_liberty -corner fast $::env(SEQ_FAST_LIB)
read_db $::env(SEQ_FLOW_ODB)
read_spef -corner slow $::env(SEQ_FLOW_SPEF)
read_spef -corner fast $::env(SEQ_FLOW_SPEF)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "setup_${corner}_ns = [format %.3f [sta::worst_slack -corner $corner -max]]"
    puts "hold_${corner}_ns = [format %.3f [sta::worst_slack -corner $corner -min]]"
}
report_checks -path_delay min_max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min_max -corner fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
