# ---------------------------------------------------------------------------
# measure.tcl    waveform and static linearity measurements
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export crossings median sample_at logic_levels thermometer_code code_histogram \
        conversion_strobes histogram_transitions dnl_inl missing_codes \
        worst_abs cal_cycles fit_deviation settle_time
}

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

proc ::decflash::crossings {times values level direction} {
    if {$direction ni {rising falling}} {
        return -code error "direction must be rising or falling, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        return -code error "times and values differ in length"
    }
    set result {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$direction eq "rising"} {
                set crossed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$crossed} {
                lappend result [expr {$previous_time + double($level - $previous_value) \
                    * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# The first rising edge of a clock after the time after: the times at which
# it crosses 10%, 50% and 90% of vdd, each after the one before, as a dict
# with keys low, middle and high. An edge that does not rise through all
# three fails.
proc ::decflash::edge_times {times values vdd after} {
    if {!($vdd > 0)} {
        return -code error "supply '$vdd' is not positive"
    }
    set result [dict create]
    set from $after
    foreach key {low middle high} fraction {0.1 0.5 0.9} {
        set found {}
        foreach time [crossings $times $values [expr {$fraction * $vdd}] rising] {
            if {$time > $from} {
                set found $time
                break
            }
        }
        if {$found eq ""} {
            return -code error [format "no rise through %.0f%% of %g V after %.6g s" \
                [expr {100 * $fraction}] $vdd $from]
        }
        dict set result $key $found
        set from $found
    }
    return $result
}

proc ::decflash::median {values} {
    set count [llength $values]
    if {$count == 0} {
        return -code error "median of an empty list"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Times must be increasing. A time outside the table is an error rather than
# a held end value, so a window slip cannot pass unseen.
proc ::decflash::sample_at {times values at_times} {
    set count [llength $times]
    if {$count != [llength $values]} {
        return -code error "times and values differ in length"
    }
    if {$count < 2} {
        return -code error "need at least two points to interpolate"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    foreach at $at_times {
        if {$at < $first || $at > $last} {
            return -code error "time $at lies outside $first .. $last"
        }

        # bisection for times(low) <= at <= times(low+1)
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $at} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set t0 [lindex $times $low]
        set t1 [lindex $times $high]
        set v0 [lindex $values $low]
        set v1 [lindex $values $high]
        lappend result [expr {$v0 + double($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# The first time from which every point up to until lies within tolerance
# of the value at until.
proc ::decflash::settle_time {times values tolerance until} {
    if {!($tolerance > 0)} {
        return -code error "tolerance '$tolerance' is not positive"
    }
    set final [lindex [sample_at $times $values [list $until]] 0]
    set settled [lindex $times 0]
    set outside 0
    foreach time $times value $values {
        if {$time > $until} {
            break
        }
        if {abs($value - $final) > $tolerance} {
            set outside 1
        } elseif {$outside} {
            set settled $time
            set outside 0
        }
    }
    if {$outside} {
        return $until
    }
    return $settled
}

proc ::decflash::logic_levels {values threshold} {
    lmap value $values {expr {$value > $threshold}}
}

# Bubbles are tolerated by counting the high outputs.
proc ::decflash::thermometer_code {values threshold} {
    set code 0
    foreach value $values {
        if {$value > $threshold} {
            incr code
        }
    }
    return $code
}

# Strobes at least two periods after done, each with half a period of data
# after it. The small margin absorbs rounding in the printed time column.
proc ::decflash::conversion_strobes {edges done_time period end_time} {
    set margin [expr {1e-6 * $period}]
    set result {}
    foreach edge $edges {
        if {$edge - $done_time >= 2.0 * $period - $margin
                && $edge + 0.5 * $period <= $end_time + $margin} {
            lappend result $edge
        }
    }
    return $result
}

proc ::decflash::cal_cycles {edges reset_time done_time} {
    set count 0
    foreach edge $edges {
        if {$edge <= $reset_time} {
            continue
        }
        incr count
        if {$edge >= $done_time} {
            return $count
        }
    }
    return -code error "no clock edge at or after done"
}

# ---------------------------------------------------------------------------
# Static linearity
# ---------------------------------------------------------------------------

# Counts of each code 0 .. code_count-1.
proc ::decflash::code_histogram {codes code_count} {
    set histogram [lrepeat $code_count 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $code_count} {
            return -code error "code '$code' outside 0 .. [expr {$code_count - 1}]"
        }
        lset histogram $code [expr {[lindex $histogram $code] + 1}]
    }
    return $histogram
}

# Code density on a ramp: transition k lies at the input below which exactly
# the samples with code < k fall. The inputs are sorted, so a ramp that is not
# quite linear (or not monotonic) is still mapped through its own samples.
proc ::decflash::histogram_transitions {codes inputs code_count} {
    set count [llength $codes]
    if {$count != [llength $inputs]} {
        return -code error "codes and inputs differ in length"
    }
    if {$count == 0} {
        return -code error "no samples"
    }
    set histogram [code_histogram $codes $code_count]
    set sorted [lsort -real $inputs]

    # the boundary sits half a sample past the last one below it
    set below 0
    set transitions {}
    for {set k 1} {$k < $code_count} {incr k} {
        incr below [lindex $histogram $k-1]
        set position [expr {min(max($below - 0.5, 0.0), $count - 1.0)}]
        set low [expr {int(floor($position))}]
        set high [expr {min($low + 1, $count - 1)}]
        set fraction [expr {$position - $low}]
        set v0 [lindex $sorted $low]
        set v1 [lindex $sorted $high]
        lappend transitions [expr {$v0 + $fraction * ($v1 - $v0)}]
    }
    return $transitions
}

# Terminal based: the end transitions fix the mean width.
proc ::decflash::dnl_inl {transitions} {
    set count [llength $transitions]
    if {$count < 2} {
        return -code error "need at least two transitions"
    }
    set first [lindex $transitions 0]
    set mean [expr {([lindex $transitions end] - $first) / ($count - 1.0)}]
    if {$mean <= 0} {
        return -code error "end transitions do not increase"
    }
    set widths {}
    set dnl {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set width [expr {[lindex $transitions $k+1] - [lindex $transitions $k]}]
        lappend widths $width
        lappend dnl [expr {$width / $mean - 1.0}]
    }
    set inl {}
    set k 0
    foreach transition $transitions {
        lappend inl [expr {($transition - $first) / $mean - $k}]
        incr k
    }
    dict create mean $mean widths $widths dnl $dnl inl $inl
}

# Least-squares line through the transitions against their index. Each
# deviation is in units of the fitted step, so a gain error leaves none.
proc ::decflash::fit_deviation {transitions} {
    set count [llength $transitions]
    if {$count < 3} {
        return -code error "need at least three transitions"
    }
    set mean_index [expr {($count - 1) / 2.0}]
    set sum 0.0
    foreach transition $transitions {
        set sum [expr {$sum + $transition}]
    }
    set mean_value [expr {$sum / $count}]
    set covariance 0.0
    set variance 0.0
    set k 0
    foreach transition $transitions {
        set covariance [expr {$covariance + ($k - $mean_index) * ($transition - $mean_value)}]
        set variance [expr {$variance + ($k - $mean_index) ** 2}]
        incr k
    }
    set slope [expr {$covariance / $variance}]
    if {$slope <= 0} {
        return -code error "transitions do not increase along the fit"
    }
    set deviation {}
    set k 0
    foreach transition $transitions {
        lappend deviation [expr {($transition - $mean_value - $slope * ($k - $mean_index)) / $slope}]
        incr k
    }
    dict create slope $slope deviation $deviation
}

proc ::decflash::missing_codes {codes code_count} {
    set seen [lrepeat $code_count 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $code_count} {
            return -code error "code '$code' outside 0 .. [expr {$code_count - 1}]"
        }
        lset seen $code 1
    }
    lsearch -all -exact $seen 0
}

# Returns the signed value of largest magnitude and its index, counted from
# first. The earlier of equal magnitudes wins.
proc ::decflash::worst_abs {values {first 0}} {
    if {[llength $values] == 0} {
        return -code error "worst of an empty list"
    }
    set worst [lindex $values 0]
    set worst_index 0
    set index 0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
            set worst_index $index
        }
        incr index
    }
    list $worst [expr {$worst_index + $first}]
}
