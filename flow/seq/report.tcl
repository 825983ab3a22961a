# TIMING OF ONE CORNER
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb
read_sdc $::env(SEQ_RESULTS)/6_final.sdc
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
set corner $::env(SEQ_CORNER)
puts "setup_slack_${corner}_ns: [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns: [format %.4f [sta::worst_slack -min]]"

# ROUTING
# The detailed router keeps its markers in the DRC category. A database
# without that category was not routed here, so the count is left unread.
set markers missing
foreach category [[ord::get_db_block] getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
        set markers [$category getMarkerCount]
    }
}
puts "route_markers_${corner}: $markers"
