# beryl_logic's parasitics at one corner, from the routed block (benches/flow.py runs this before
# flow/sta.tcl, in an openroad session of its own, so that the timing session reads the SPEF whole,
# after the SDC).
#
# Environment: BERYL_ODB (the flow's 6_final.odb), BERYL_RCX_RULES (the platform's extraction rules),
# BERYL_RC_FACTOR (the scale of every extracted resistance and capacitance: above 1 for the slow
# corner's worst RC, below 1 for the fast corner's best), BERYL_SPEF (where they go).

foreach name {BERYL_ODB BERYL_RCX_RULES BERYL_RC_FACTOR BERYL_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "beryl_extract error: $name is not set"
    exit 1
  }
}
set factor $::env(BERYL_RC_FACTOR)
read_db $::env(BERYL_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BERYL_RCX_RULES)
# scales what was extracted (compared here with the unscaled SPEF: 1.11 and 0.89 times each R and C)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(BERYL_SPEF)
puts "beryl_extract done rc_factor $factor"
