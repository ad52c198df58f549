# Worst slack of each corner

set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $path w]
puts $channel "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [expr {1e9 * [sta::worst_slack_scene $scene max]}]
    set hold [expr {1e9 * [sta::worst_slack_scene $scene min]}]
    puts $channel [format "%s %.4f %.4f" $corner $setup $hold]
}
close $channel
