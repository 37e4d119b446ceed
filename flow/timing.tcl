# ============================================================================
# timing.tcl  --  final slack at one corner, 5 % derate
# ============================================================================

read_liberty $::env(DECODER_LIB)
read_db      $::env(DECODER_ODB)
read_spef    $::env(DECODER_SPEF)

set ::clock_tree_built 1
source $::env(DECODER_SDC)
set_propagated_clock [all_clocks]

# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef    $::env(DECODER_SPEF)

check_setup -verbose
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $name at this corner: $slack"
  }
  puts [format "%s = %.4f" $name $slack]
}
