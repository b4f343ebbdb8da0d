# beryl_logic's timing at one corner, on the routed block (benches/flow.py runs this once for slow
# and once for fast, each in an openroad session of its own with only that corner's Liberty loaded,
# after flow/extract.tcl has written the corner's parasitics).
#
# Environment: BERYL_CORNER (slow or fast), BERYL_LIB (the corner's Liberty), BERYL_ODB (the flow's
# 6_final.odb), BERYL_SDC (flow/beryl_logic.sdc), BERYL_SPEF (the corner's parasitics), BERYL_RC_FACTOR
# (their scale, for the record).
#
# The SDC is read with the tree built (propagated clocks) and as a timing-only session
# (::beryl_sta_only: the forwarded clock clk125w and q80's window against it), then the parasitics,
# and the slacks are reported. Every line that benches/flow.py reads starts with "beryl_sta" or is
# report_worst_slack's or report_design_area's own.

foreach name {BERYL_CORNER BERYL_LIB BERYL_ODB BERYL_SDC BERYL_SPEF BERYL_RC_FACTOR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "beryl_sta error: $name is not set"
    exit 1
  }
}
set factor $::env(BERYL_RC_FACTOR)

read_liberty $::env(BERYL_LIB)
read_db $::env(BERYL_ODB)

set ::clock_tree_built 1
set ::beryl_sta_only 1
read_sdc $::env(BERYL_SDC)

read_spef $::env(BERYL_SPEF)

puts "beryl_sta corner $::env(BERYL_CORNER) rc_factor $factor"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_design_area

# standard cells other than fillers
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "beryl_sta cells $cells"
# the electrical limits' violators, listed; this report also comes first because the fanout count
# alone stops openroad on a segmentation fault (docs/failures/flow-sta-fanout-count-crash.md)
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "beryl_sta max_slew_violations [sta::max_slew_violation_count]"
puts "beryl_sta max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "beryl_sta max_fanout_violations [sta::max_fanout_violation_count]"

puts "beryl_sta paths"
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout}
report_clock_skew -digits 4
puts "beryl_sta end"
