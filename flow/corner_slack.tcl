# worst slack at each corner
# The flow's own metrics give only the worst over every corner, so the routed, extracted block is read once more
# here, inside the final report, one line for each corner and check.
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        puts $slack_file [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $min_max]]
    }
}
close $slack_file
