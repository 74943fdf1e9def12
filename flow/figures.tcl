# ---------------------------------------------------------------------------
# figures.tcl    readers for the flow's reports
# ---------------------------------------------------------------------------

namespace eval ::flow_figures {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# Total of report_power's table, in mW. The Total row holds internal,
# switching, leakage and total power in watts, then a percentage.
proc ::flow_figures::power_total_mw {text} {
    variable number
    set rows [regexp -all -inline -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+\[\\d.\]+%\\s*$" $text]
    if {[llength $rows] != 5} {
        return -code error "power report has [expr {[llength $rows] / 5}] Total rows, not 1"
    }
    lassign $rows -> internal switching leakage total
    set sum [expr {$internal + $switching + $leakage}]
    if {$total <= 0 || abs($sum - $total) > 0.02 * $total} {
        return -code error [format "power report total %g W is not the sum of its parts (%.4g W)" $total $sum]
    }
    expr {1000.0 * $total}
}

# Violations left by the detailed router, from its metrics file.
proc ::flow_figures::route_drc_count {text} {
    set counts [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,\}]} $text]
    if {[llength $counts] != 2} {
        return -code error "route metrics hold [expr {[llength $counts] / 2}] final DRC counts, not 1"
    }
    set count [lindex $counts 1]
    if {$count < 0} {
        return -code error "route metrics give a DRC count of $count"
    }
    return $count
}

# Worst of the corners' slacks, with the corner that sets it.
proc ::flow_figures::worst_slack {slacks} {
    variable number
    if {[dict size $slacks] == 0} {
        return -code error "no slack to judge"
    }
    set worst {}
    dict for {corner slack} $slacks {
        if {![regexp "^$number\$" $slack]} {
            return -code error "slack '$slack' at $corner is not a number"
        }
        if {$worst eq "" || $slack < [lindex $worst 1]} {
            set worst [list $corner $slack]
        }
    }
    return $worst
}
