# --------------------------------------------------------------------------
# timing.tcl
# Routed timing of rearm_ctrl at one corner
# --------------------------------------------------------------------------

set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

# design and library
read_db $results/6_final.odb
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}

# parasitics
# The platform's rules are nominal, so the result is scaled by 11 % towards
# the corner, as sign-off timing does for its max and min RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale [dict get {slow 1.11 fast 0.89} $corner]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef $results/timing_$corner.spef
write_spef $spef
read_spef $spef

# constraints
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

foreach {name side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "no $name slack at the $corner corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
