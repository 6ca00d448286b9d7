# ==============================================================================
# final_report.tcl : slack at each corner and unrouted nets
# ==============================================================================

# The stock metrics give one worst slack over both corners, so each corner's
# setup and hold are written here, in ns, from the extracted final layout.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        puts $report [format "%-6s %-6s %.4f" $check $corner [expr {$slack * 1e9}]]
    }
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $report [format "%-13s %d" unrouted_nets $unrouted]

close $report
