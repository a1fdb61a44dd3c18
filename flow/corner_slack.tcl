# ----------------------------------------------------------------------------
# corner_slack.tcl  Worst slack of each corner after extraction
# ----------------------------------------------------------------------------
# Runs as the flow's POST_FINAL_REPORT_TCL, with the routed design and its
# extracted parasitics loaded in every corner.

set path [file join $::env(REPORTS_DIR) 6_corner_slack.txt]
set channel [open $path w]
foreach corner $::env(CORNERS) {
    puts $channel [format "setup_slack_ns_%s = %.4f" $corner [sta::worst_slack -scene $corner -max]]
    puts $channel [format "hold_slack_ns_%s = %.4f"  $corner [sta::worst_slack -scene $corner -min]]
}
close $channel
