# ---------------------------------------------------------------------------
# judge.tcl    logic testbench log against its known misses
# ---------------------------------------------------------------------------

namespace eval logic_judge {}
source [file join [file dirname [file normalize [info script]]] .. rtl check_log.tcl]

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

# Every line must be one the testbench writes. Returns a dict: cases (name
# to pass or miss, in order), messages (name to its lines), steps (channel
# to volts), distances (list of {case channel codes beyond}), passed and
# failed from the closing line.
proc logic_judge::parse_log {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set cases [dict create]
    set messages [dict create]
    set steps [dict create]
    set distances {}
    set closing {}
    set open {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$closing ne "" && ![regexp {\$finish called at} $line]} {
            error "line $line_number after the closing line: $line"
        }
        if {[regexp {^CASE (\S+)$} $line -> name]} {
            if {$open ne ""} {
                error "line $line_number: case $name starts inside case $open"
            }
            if {[dict exists $cases $name]} {
                error "line $line_number: case $name runs twice"
            }
            set open $name
            dict set messages $name {}
        } elseif {[regexp {^(PASS|MISS) (\S+)$} $line -> verdict name]} {
            if {$name ne $open} {
                error "line $line_number: $verdict $name outside its case"
            }
            dict set cases $name [string tolower $verdict]
            set open {}
        } elseif {[regexp {^  (\S+): (.*)$} $line -> name message]} {
            if {![dict exists $messages $name]} {
                error "line $line_number: message for case $name, which has not started"
            }
            dict lappend messages $name $message
        } elseif {[regexp "^STEP (\[0-8\]) ($number)\$" $line -> channel volts]} {
            if {!($volts > 0 && $volts < 0.1)} {
                error "line $line_number: trim step $volts V of channel $channel"
            }
            dict set steps $channel $volts
        } elseif {[regexp "^DISTANCE (\\S+) (\[0-8\]) ($number)( beyond)?\\s*\$" $line \
                -> name channel codes beyond]} {
            lappend distances [list $name $channel $codes [expr {$beyond ne ""}]]
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
            if {$open ne ""} {
                error "line $line_number: closing line inside case $open"
            }
            set closing [list $passed $failed]
        } elseif {[regexp {\$finish called at} $line]} {
            continue
        } else {
            error "line $line_number is not a testbench line: $line"
        }
    }
    if {$closing eq ""} {
        error "no closing line"
    }
    lassign $closing passed failed
    set misses [llength [lsearch -all -exact [dict values $cases] miss]]
    if {$passed + $failed != [dict size $cases] || $failed != $misses} {
        error "closing line counts $passed passed and $failed failed,\
            the log has [dict size $cases] cases and $misses misses"
    }
    if {[dict size $cases] == 0} {
        error "no cases ran"
    }
    dict create cases $cases messages $messages steps $steps distances $distances \
        passed $passed failed $failed
}

# ---------------------------------------------------------------------------
# Known misses
# ---------------------------------------------------------------------------

# Case name, then the reason it misses, as the RTL testbench's list reads.
proc logic_judge::parse_known {text} {
    check_log::parse_known $text
}

# Failures: every miss that is not listed, and every listed case that did
# not miss (it must come off the list). Returns {failures notes}.
proc logic_judge::judge {log known} {
    set failures 0
    set notes {}
    dict for {name verdict} [dict get $log cases] {
        if {$verdict ne "miss"} {
            continue
        }
        set detail [join [dict get $log messages $name] {; }]
        if {[dict exists $known $name]} {
            lappend notes "listed miss $name ([dict get $known $name]): $detail"
        } else {
            lappend notes "miss $name: $detail"
            incr failures
        }
    }
    dict for {name reason} $known {
        if {![dict exists $log cases $name]} {
            lappend notes "listed case $name did not run"
            incr failures
        } elseif {[dict get $log cases $name] ne "miss"} {
            lappend notes "listed case $name passed"
            incr failures
        }
    }
    list $failures $notes
}

# ---------------------------------------------------------------------------
# Distances
# ---------------------------------------------------------------------------

# Nearest-rank percentile of the magnitudes. The small margin keeps 0.9 x 10
# from rounding up to rank 10.
proc logic_judge::percentile {values fraction} {
    if {[llength $values] == 0} {
        error "percentile of an empty list"
    }
    if {!($fraction > 0 && $fraction <= 1)} {
        error "fraction $fraction outside 0 .. 1"
    }
    set sorted [lsort -real [lmap value $values {expr {abs($value)}}]]
    set rank [expr {int(ceil($fraction * [llength $sorted] - 1e-9))}]
    lindex $sorted [expr {max($rank, 1) - 1}]
}

# The 90th percentile and worst distance of each group of channels, in the
# order of groups, each as {p90 worst count}. distances is the log's list of
# {case channel codes beyond}; a channel beyond the probe is left out. Every
# channel must belong to exactly one group, and every group must hold a
# distance.
proc logic_judge::group_distances {distances groups} {
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set owner [dict create]
    set index 0
    foreach group $groups {
        foreach channel $group {
            if {[dict exists $owner $channel]} {
                error "channel $channel is in two groups"
            }
            dict set owner $channel $index
        }
        incr index
    }
    set values [dict create]
    foreach item $distances {
        if {[llength $item] != 4} {
            error "distance '$item' is not {case channel codes beyond}"
        }
        lassign $item name channel codes beyond
        if {![regexp $number $codes] || $beyond ni {0 1}} {
            error "distance '$item' is not {case channel codes beyond}"
        }
        if {![dict exists $owner $channel]} {
            error "channel $channel of $name is in no group"
        }
        if {!$beyond} {
            dict lappend values [dict get $owner $channel] $codes
        }
    }
    set figures {}
    for {set index 0} {$index < [llength $groups]} {incr index} {
        if {![dict exists $values $index]} {
            error "group [lindex $groups $index] holds no distance"
        }
        set group_values [dict get $values $index]
        lappend figures [list [percentile $group_values 0.9] [percentile $group_values 1.0] \
            [llength $group_values]]
    }
    return $figures
}
