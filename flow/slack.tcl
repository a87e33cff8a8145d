# Derated worst slack of the routed figtoa_cal at one corner (OpenROAD).
# run.sh runs it once per corner, on its own copy of 6_final.odb, with
#   SLACK_ODB  the copy           SLACK_LIB  that corner's Liberty
#   SLACK_SDC  flow/figtoa_cal.sdc SLACK_RCX  that corner's openrcx rules
#   SLACK_SPEF where the extracted parasitics go
# and reads the two lines it prints: setup_slack_ns = X, hold_slack_ns = Y.

read_db      $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIB)   ;# one corner loaded, as sign-off times it

# Parasitics from the routed wires, with the corner's rules (max RC with the
# slow cells, min RC with the fast ones), not the flow's estimates.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RCX)
write_spef $::env(SLACK_SPEF)
read_spef  $::env(SLACK_SPEF)

read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]   ;# the built tree's latencies, not an ideal clock
# the SDC sets them already; set here again so the figures are derated whatever it holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Nothing may be left untimed: an unconstrained endpoint would not show in the slack.
check_setup -verbose

# sta::worst_slack returns ns (sta::worst_slack_cmd would return seconds).
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [sta::worst_slack -min]]
