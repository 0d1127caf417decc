# ---------------------------------------------------------------------------
# slack.tcl    Worst slack of the routed controller at one corner
# ---------------------------------------------------------------------------

read_liberty $::env(LEVELGATE_LIBERTY)
read_db      $::env(LEVELGATE_RESULTS)/6_final.odb
read_sdc     $::env(LEVELGATE_RESULTS)/6_final.sdc
read_spef    $::env(LEVELGATE_RESULTS)/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set out [open $::env(LEVELGATE_SLACK) w]
puts $out "setup [sta::worst_slack -max]"
puts $out "hold [sta::worst_slack -min]"
close $out
