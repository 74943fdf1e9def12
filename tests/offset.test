# ---------------------------------------------------------------------------
# offset.test    trim schedule, threshold search and ngspice pipe
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build tcl tests offset]
file mkdir $scratch
lappend auto_path [file join $root tcl]
package require decflash

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Trial codes of one slice, from the start code, for a list of decisions.
proc trial_codes {decisions {slice 0}} {
    set code $decflash::cal_start_code
    set codes [list $code]
    set step 0
    foreach decision $decisions {
        set code [decflash::cal_next_code $code $decision $step $slice]
        lappend codes $code
        incr step
    }
    return $codes
}

# Trial codes against a preamp whose output crosses zero at code null.
proc search_null {null {slice 0}} {
    set code $decflash::cal_start_code
    set codes [list $code]
    for {set step 0} {$step < [decflash::cal_step_count]} {incr step} {
        set code [decflash::cal_next_code $code [expr {$code > $null}] $step $slice]
        lappend codes $code
    }
    return $codes
}

# Runs the Tcl schedule on the nulls of an RTL code trace and returns the
# lines where the two differ. A trace that cannot be read fails.
proc compare_trace {text} {
    set mismatches {}
    set runs 0
    set expected {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- $line {
            {^run \d+ nulls( \S+){9}$} {
                if {[llength $expected]} {
                    error "run $runs ended without done"
                }
                set nulls [lrange $words 3 end]
                foreach null $nulls {
                    if {![string is double -strict $null]} {
                        error "null '$null' is not a number"
                    }
                }
                set codes {}
                foreach null $nulls {
                    lappend codes $decflash::cal_start_code
                }
                set expected [list start $codes]
                for {set step 0} {$step < [decflash::cal_step_count]} {incr step} {
                    set slice 0
                    set codes [lmap code $codes null $nulls {
                        set next [decflash::cal_next_code $code [expr {$code > $null}] \
                            $step $slice]
                        incr slice
                        set next
                    }]
                    lappend expected "step $step" $codes
                }
                lappend expected done $codes
                incr runs
            }
            {^(start|step \d+|done)( \d+){9}$} {
                if {[llength $expected] == 0} {
                    error "codes before a run: $line"
                }
                set label [join [lrange $words 0 end-9]]
                set codes [lrange $words end-8 end]
                lassign $expected want_label want_codes
                set expected [lrange $expected 2 end]
                if {$label ne $want_label} {
                    error "trace line '$line' where '$want_label' was due"
                }
                if {$codes ne $want_codes} {
                    lappend mismatches "run [expr {$runs - 1}] $label: RTL $codes, Tcl $want_codes"
                }
            }
            {^end \d+ runs$} {
                if {[lindex $words 1] != $runs || [llength $expected]} {
                    error "trace ends after [lindex $words 1] runs, $runs read"
                }
                return $mismatches
            }
            default {
                error "unreadable trace line '$line'"
            }
        }
    }
    error "trace has no end line"
}

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# decision functions
proc above {threshold input} {
    expr {$input > $threshold}
}

proc below {threshold input} {
    expr {$input < $threshold}
}

# Decides as above, except that the n-th decision is flipped.
proc flip_once {threshold n input} {
    incr ::decisions_made
    set decision [expr {$input > $threshold}]
    expr {$::decisions_made == $n ? !$decision : $decision}
}

proc search {threshold args} {
    decflash::find_threshold [list above $threshold] {*}$args
}

# ---------------------------------------------------------------------------
# Calibration schedule
# ---------------------------------------------------------------------------

test cal_next_code-1.1 {first moves are 6 codes from 16} -body {
    list [decflash::cal_next_code 16 1 0 4] [decflash::cal_next_code 16 0 0 4]
} -result {10 22}

test cal_next_code-1.2 {moves of 4, 4, 2 and 1 codes, then 1 for the first group} -body {
    list [decflash::cal_next_code 10 1 1 0] [decflash::cal_next_code 10 0 1 0] \
        [decflash::cal_next_code 14 1 2 0] [decflash::cal_next_code 14 0 2 0] \
        [decflash::cal_next_code 18 1 3 0] [decflash::cal_next_code 18 0 3 0] \
        [decflash::cal_next_code 16 1 4 5] [decflash::cal_next_code 16 0 4 5] \
        [decflash::cal_next_code 16 1 5 0] [decflash::cal_next_code 16 0 5 0]
} -result {6 14 10 18 16 20 15 17 15 17}

test cal_next_code-1.3 {keep-or-drop drops the code by one or keeps it} -body {
    list [decflash::cal_next_code 15 1 6 3] [decflash::cal_next_code 15 0 6 3] \
        [decflash::cal_next_code 15 1 8 4] [decflash::cal_next_code 15 0 10 8]
} -result {14 15 14 15}

test cal_next_code-1.4 {saturation at 0} -body {
    list [decflash::cal_next_code 3 1 0 0] [decflash::cal_next_code 6 1 0 0] \
        [decflash::cal_next_code 1 1 3 0] [decflash::cal_next_code 0 1 4 7] \
        [decflash::cal_next_code 0 1 7 1] [decflash::cal_next_code 0 1 10 2]
} -result {0 0 0 0 0 0}

test cal_next_code-1.5 {saturation at 31} -body {
    list [decflash::cal_next_code 28 0 0 0] [decflash::cal_next_code 27 0 1 0] \
        [decflash::cal_next_code 30 0 3 0] [decflash::cal_next_code 31 0 4 2] \
        [decflash::cal_next_code 31 0 9 5] [decflash::cal_next_code 31 0 10 5]
} -result {31 31 31 31 31 31}

test cal_next_code-1.6 {eleven steps} -body {
    decflash::cal_step_count
} -result 11

test cal_next_code-1.7 {slices outside the finishing group hold} -body {
    list [decflash::cal_next_code 16 1 5 1] [decflash::cal_next_code 16 0 6 2] \
        [decflash::cal_next_code 16 1 7 0] [decflash::cal_next_code 16 1 7 7] \
        [decflash::cal_next_code 16 0 9 6] [decflash::cal_next_code 16 0 9 8]
} -result {16 16 16 15 16 17}

test cal_active-1.1 {all slices on the common moves, then three groups} -body {
    lmap step {0 1 2 3 4 5 6 7 8 9 10} {
        lmap slice {0 1 2 3 4 5 6 7 8} {
            if {![decflash::cal_active $slice $step]} continue
            set slice
        }
    }
} -result {{0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8} {0 3 6} {0 3 6} {1 4 7} {1 4 7} {2 5 8} {2 5 8}}

test cal_active-1.2 {no group holds two ring neighbours, 8 and 0 included} -body {
    set pairs {}
    foreach group $decflash::cal_groups {
        foreach slice $group {
            if {[expr {($slice + 1) % 9}] in $group} {
                lappend pairs $slice
            }
        }
    }
    list [lsort -integer [concat {*}$decflash::cal_groups]] $pairs
} -result {{0 1 2 3 4 5 6 7 8} {}}

test cal_next_code-2.1 {null at 23.4 codes, first group} -body {
    search_null 23.4 0
} -result {16 22 26 22 24 23 24 23 23 23 23 23}

test cal_next_code-2.2 {null at 9.6 codes, second group} -body {
    search_null 9.6 4
} -result {16 10 6 10 8 9 9 9 10 9 9 9}

test cal_next_code-2.3 {null at 15.5, no offset, ends at 15 in the last group} -body {
    search_null 15.5 8
} -result {16 10 14 18 16 15 15 15 15 15 16 15}

test cal_next_code-2.4 {null above the range saturates at 31} -body {
    search_null 33 3
} -result {16 22 26 30 31 31 31 31 31 31 31 31}

test cal_next_code-2.5 {null below the range saturates at 0} -body {
    search_null -1 5
} -result {16 10 6 2 0 0 0 0 0 0 0 0}

test cal_next_code-2.6 {a flipped first decision is recovered, null 17.5} -body {
    trial_codes {1 0 0 1 0 0 1 0 0 0 0} 6
} -result {16 10 14 18 16 17 18 17 17 17 17 17}

test cal_next_code-2.7 {every null from -1 to 32 ends within one code, every slice} -body {
    set misses {}
    foreach slice {0 1 2 3 4 5 6 7 8} {
        for {set tenth -10} {$tenth < 320} {incr tenth} {
            set null [expr {$tenth / 10.0 + 0.05}]
            set code [lindex [search_null $null $slice] end]
            if {abs($code - $null) > 1.0} {
                lappend misses $slice $null $code
            }
        }
    }
    set misses
} -result {}

test cal_next_code-2.8 {every code 0 to 31 is a result} -body {
    set results {}
    for {set tenth -10} {$tenth < 320} {incr tenth} {
        lappend results [lindex [search_null [expr {$tenth / 10.0 + 0.05}] 2] end]
    }
    set missing {}
    for {set code 0} {$code < 32} {incr code} {
        if {$code ni $results} {
            lappend missing $code
        }
    }
    set missing
} -result {}

test cal_next_code-3.1 {code outside 0 .. 31 fails} -body {
    list [catch {decflash::cal_next_code 32 0 0 0} one] $one \
        [catch {decflash::cal_next_code -1 0 0 0} two] $two
} -result {1 {code '32' outside 0 .. 31} 1 {code '-1' outside 0 .. 31}}

test cal_next_code-3.2 {decision other than 0 or 1 fails} -body {
    decflash::cal_next_code 16 2 0 0
} -returnCodes error -result {decision '2' is not 0 or 1}

test cal_next_code-3.3 {step past the last fails} -body {
    decflash::cal_next_code 16 0 11 0
} -returnCodes error -result {step '11' outside 0 .. 10}

test cal_next_code-3.4 {slice outside 0 .. 8 fails} -body {
    decflash::cal_next_code 16 0 4 9
} -returnCodes error -result {slice '9' outside 0 .. 8}

# ---------------------------------------------------------------------------
# Schedule against the RTL
# ---------------------------------------------------------------------------

# make check-tcl writes the trace first (rtl/rules.mk). A missing trace
# fails, as it means the schedule was not compared.
set trace_path [file join $root build rtl cal_trace.txt]

test cal_trace-1.1 {Tcl schedule matches the RTL code trace} -body {
    set text [decflash::read_text $trace_path]
    list [regexp -all -line {^run } $text] [compare_trace $text]
} -result {5 {}}

test cal_trace-1.2 {groups in another order differ from the RTL trace} -body {
    set text [decflash::read_text $trace_path]
    set saved $decflash::cal_groups
    set decflash::cal_groups {{1 4 7} {0 3 6} {2 5 8}}
    set result [catch {compare_trace $text} mismatches]
    set decflash::cal_groups $saved
    list $result [expr {[llength $mismatches] > 0}]
} -result {0 1}

test cal_trace-1.3 {a move of 3 in place of 4 differs from the RTL trace} -body {
    set text [decflash::read_text $trace_path]
    set saved $decflash::cal_moves
    set decflash::cal_moves {6 3 4 2 1}
    set result [catch {compare_trace $text} mismatches]
    set decflash::cal_moves $saved
    list $result [expr {[llength $mismatches] > 0}]
} -result {0 1}

test cal_trace-1.4 {the schedule without the common move of 1 fails on the RTL trace} -body {
    set text [decflash::read_text $trace_path]
    set saved $decflash::cal_moves
    set decflash::cal_moves {6 4 4 2}
    set result [catch {compare_trace $text} message]
    set decflash::cal_moves $saved
    list $result $message
} -match glob -result {1 {trace line 'step 10 *' where 'done' was due}}

test cal_trace-2.1 {garbled trace fails} -body {
    compare_trace [read_case cal_trace_garbled.txt]
} -returnCodes error -result {unreadable trace line 'step 1 14 26 6 26 6 18 14 26'}

test cal_trace-2.2 {trace cut short fails} -body {
    compare_trace [read_case cal_trace_short.txt]
} -returnCodes error -result {trace has no end line}

test cal_trace-2.3 {one changed code is reported} -body {
    compare_trace [read_case cal_trace_changed.txt]
} -result {{run 0 step 5: RTL 16 23 9 31 0 17 15 27 5, Tcl 16 23 9 31 0 17 14 27 5}}

# ---------------------------------------------------------------------------
# Majority
# ---------------------------------------------------------------------------

test majority-1.1 {two of three in every position} -body {
    list [decflash::majority {1 1 0}] [decflash::majority {1 0 1}] \
        [decflash::majority {0 1 1}] [decflash::majority {1 1 1}]
} -result {1 1 1 1}

test majority-1.2 {one of three in every position} -body {
    list [decflash::majority {1 0 0}] [decflash::majority {0 1 0}] \
        [decflash::majority {0 0 1}] [decflash::majority {0 0 0}]
} -result {0 0 0 0}

test majority-1.3 {even count fails} -body {
    decflash::majority {1 0}
} -returnCodes error -result {majority of 2 votes, an odd count is needed}

test majority-1.4 {vote other than 0 or 1 fails} -body {
    decflash::majority {1 0.5 0}
} -returnCodes error -result {vote '0.5' is not 0 or 1}

# ---------------------------------------------------------------------------
# Logic levels
# ---------------------------------------------------------------------------

test logic_level-1.1 {levels near the rails} -body {
    list [decflash::logic_level 1.79 1.8] [decflash::logic_level 0.02 1.8]
} -result {1 0}

test logic_level-1.2 {the band follows the supply} -body {
    list [decflash::logic_level 1.6 1.7] [catch {decflash::logic_level 1.6 1.9}]
} -result {1 1}

test logic_level-1.3 {a level between the rails fails} -body {
    decflash::logic_level 0.9 1.8
} -returnCodes error -result {latch output at 0.9 V has not resolved}

test logic_level-1.4 {a level that is not a number fails} -body {
    decflash::logic_level nan 1.8
} -returnCodes error -result {level 'nan' against supply '1.8' is not a number}

# ---------------------------------------------------------------------------
# Threshold search
# ---------------------------------------------------------------------------

# The bracket ends within resolution, so its middle lies within half of it.
proc within {found threshold resolution} {
    expr {abs([dict get $found threshold] - $threshold) <= 0.5 * $resolution
        && [dict get $found low] < $threshold && $threshold < [dict get $found high]
        && [dict get $found high] - [dict get $found low] <= $resolution}
}

test find_threshold-1.1 {threshold outside the first bracket, above} -body {
    within [search 12.3e-3 0 2e-3 64e-3 0.05e-3] 12.3e-3 0.05e-3
} -result 1

test find_threshold-1.2 {threshold below, and the count of decisions} -body {
    set found [search -7.1e-3 0 2e-3 64e-3 0.05e-3]
    list [within $found -7.1e-3 0.05e-3] [dict get $found decisions]
} -result {1 13}

test find_threshold-1.3 {threshold inside the first bracket} -body {
    within [search 0.43e-3 0 2e-3 64e-3 0.05e-3] 0.43e-3 0.05e-3
} -result 1

test find_threshold-1.4 {search about a centre other than zero} -body {
    within [search 103.1e-3 0.1 2e-3 64e-3 0.05e-3] 103.1e-3 0.05e-3
} -result 1

test find_threshold-1.5 {finer resolution} -body {
    within [search 1.2345e-3 0 2e-3 64e-3 0.001e-3] 1.2345e-3 0.001e-3
} -result 1

test find_threshold-1.6 {a threshold twice as large or of the other sign is not found} -body {
    set found [search 5.2e-3 0 2e-3 64e-3 0.05e-3]
    list [within $found 10.4e-3 0.05e-3] [within $found -5.2e-3 0.05e-3]
} -result {0 0}

test find_threshold-2.1 {decision falling with the input fails} -body {
    decflash::find_threshold {below 0.5e-3} 0 2e-3 64e-3 0.05e-3
} -returnCodes error -result {decision falls from 1 at -0.002 to 0 at 0.002}

test find_threshold-2.2 {falling decision far from the centre fails} -body {
    decflash::find_threshold {below 12.3e-3} 0 2e-3 64e-3 0.05e-3
} -returnCodes error -result {no threshold within 0.064 of 0: decision 1 down to -0.064}

test find_threshold-2.3 {threshold beyond the limit fails} -body {
    search 70e-3 0 2e-3 64e-3 0.05e-3
} -returnCodes error -result {no threshold within 0.064 of 0: decision 0 up to 0.064}

# Threshold 1.1 mV: decisions at -2, 2, 0, 1, 1.5 ... mV. The fifth, flipped,
# leaves a bracket of [1.5, 1.53125] mV; the tenth is the check of the low end.
test find_threshold-2.4 {a flipped decision in the bisection fails} -body {
    set ::decisions_made 0
    decflash::find_threshold {flip_once 1.1e-3 5} 0 2e-3 64e-3 0.05e-3
} -returnCodes error -result {decisions at 0.0015 and 0.00153125 did not repeat}

test find_threshold-2.5 {a flipped check of the bracket fails} -body {
    set ::decisions_made 0
    decflash::find_threshold {flip_once 1.1e-3 10} 0 2e-3 64e-3 0.05e-3
} -returnCodes error -result {decisions at 0.00109375 and 0.001125 did not repeat}

test find_threshold-2.6 {decision other than 0 or 1 fails} -body {
    decflash::find_threshold {apply {{input} {return x}}} 0 2e-3 64e-3 0.05e-3
} -returnCodes error -result {decision 'x' at input -0.002 is not 0 or 1}

test find_threshold-2.7 {resolution of zero fails} -body {
    search 1e-3 0 2e-3 64e-3 0
} -returnCodes error -result {need step > 0, resolution > 0, limit >= step and margin >= 0}

# Threshold 1.1 mV, bracket [1.09375, 1.125] mV: the tenth decision, the
# check of the low end, is flipped. Taken at 0.05 mV below the bracket, it
# still fails; taken at 0.2 mV below, the threshold stands. A decision that
# depends on its history is then found within the margin.
test find_threshold-3.1 {a flipped check fails at the margin} -body {
    set ::decisions_made 0
    decflash::find_threshold {flip_once 1.1e-3 10} 0 2e-3 64e-3 0.05e-3 0.05e-3
} -returnCodes error -result {decisions at 0.00104375 and 0.001175 did not repeat}

# Decides 1 from 1.0 mV after a 0 and from 1.06 mV after a 1.
proc hysteresis {input} {
    set threshold [expr {$::last_decision ? 1.06e-3 : 1.0e-3}]
    set ::last_decision [expr {$input > $threshold}]
}

test find_threshold-3.2 {history within the margin passes} -body {
    set ::last_decision 0
    set found [decflash::find_threshold hysteresis 0 2e-3 64e-3 0.05e-3 0.2e-3]
    expr {abs([dict get $found threshold] - 1.03e-3) <= 0.06e-3}
} -result 1

test find_threshold-3.3 {history beyond the margin fails} -body {
    set ::last_decision 0
    decflash::find_threshold hysteresis 0 2e-3 64e-3 0.05e-3 0.02e-3
} -returnCodes error -match glob -result {decisions at * and * did not repeat}

test find_threshold-3.4 {negative margin fails} -body {
    search 1e-3 0 2e-3 64e-3 0.05e-3 -0.1e-3
} -returnCodes error -result {need step > 0, resolution > 0, limit >= step and margin >= 0}

# ---------------------------------------------------------------------------
# Worst node
# ---------------------------------------------------------------------------

test worst_node-1.1 {larger negative error in either order} -body {
    list [decflash::worst_node {4 0.5e-3 6 -1.2e-3}] [decflash::worst_node {6 -1.2e-3 4 0.5e-3}]
} -result {{6 -1.2e-3} {6 -1.2e-3}}

test worst_node-1.2 {larger positive error in either order} -body {
    list [decflash::worst_node {4 0.9e-3 8 -0.3e-3}] [decflash::worst_node {8 -0.3e-3 4 0.9e-3}]
} -result {{4 0.9e-3} {4 0.9e-3}}

test worst_node-1.3 {one node} -body {
    decflash::worst_node {4 -0.2e-3}
} -result {4 -0.2e-3}

test worst_node-1.4 {no node fails} -body {
    decflash::worst_node {}
} -returnCodes error -result {worst of no nodes}

# ---------------------------------------------------------------------------
# Reference pins
# ---------------------------------------------------------------------------

# span in volts to 0.1 uV and gain error in percent to 0.0001 %
proc span_of {vrefp vrefn {tolerance 0.02}} {
    set reference [decflash::reference_span [dict create vrefp $vrefp vrefn $vrefn] \
        1.1 0.7 $tolerance]
    list [format %.7f [dict get $reference span]] \
        [format %.4f [expr {100.0 * [dict get $reference gain_error]}]]
}

test reference_span-1.1 {pins compressed by 0.5 %} -body {
    span_of 1.099 0.701
} -result {0.3980000 -0.5000}

test reference_span-1.2 {pins spread by 1 %, a gain error of the other sign} -body {
    span_of 1.102 0.698
} -result {0.4040000 1.0000}

test reference_span-1.3 {pins shifted together keep their span} -body {
    set reference [decflash::reference_span {vrefp 1.15 vrefn 0.75} 1.1 0.7 0.02]
    list [format %.7f [dict get $reference span]] \
        [expr {abs([dict get $reference gain_error]) < 1e-12}]
} -result {0.4000000 1}

test reference_span-1.4 {gain error just inside and just outside the tolerance} -body {
    list [span_of 1.1076 0.7] [span_of 1.1 0.7076] [catch {span_of 1.1084 0.7}] \
        [catch {span_of 1.1 0.7084}]
} -result {{0.4076000 1.9000} {0.3924000 -1.9000} 1 1}

test reference_span-1.5 {a tolerance set wider lets a larger gain error pass} -body {
    span_of 1.11 0.7 0.05
} -result {0.4100000 2.5000}

test reference_span-2.1 {swapped pins fail} -body {
    span_of 0.7 1.1
} -returnCodes error -result {pins -0.4 V apart, -200 % off their nominal 0.4 V}

test reference_span-2.2 {a span 3 % off its nominal fails} -body {
    span_of 1.112 0.7
} -returnCodes error -result {pins 0.412 V apart, 3 % off their nominal 0.4 V}

test reference_span-2.3 {no VREFN voltage fails} -body {
    decflash::reference_span {vrefp 1.1} 1.1 0.7 0.02
} -returnCodes error -result {no vrefn voltage}

test reference_span-2.4 {pins that are not a dict fail} -body {
    decflash::reference_span 1.1 1.1 0.7 0.02
} -returnCodes error -result {no vrefp voltage}

test reference_span-2.5 {a pin voltage that is not a number fails} -body {
    list [catch {span_of 1.1x 0.7} one] $one [catch {span_of 1.1 nan} two] $two
} -result {1 {vrefp voltage '1.1x' is not a number} 1 {vrefn voltage 'nan' is not a number}}

test reference_span-2.6 {a nominal pin that is not a number fails} -body {
    decflash::reference_span {vrefp 1.1 vrefn 0.7} 1.1 {} 0.02
} -returnCodes error -result {nominal_vrefn '' is not a number}

test reference_span-2.7 {nominal pins in the wrong order, or no tolerance, fail} -body {
    list [catch {decflash::reference_span {vrefp 1.1 vrefn 0.7} 0.7 1.1 0.02} one] $one \
        [catch {decflash::reference_span {vrefp 1.1 vrefn 0.7} 1.1 0.7 0} two] $two
} -result {1 {need nominal_vrefp > nominal_vrefn and tolerance > 0}\
 1 {need nominal_vrefp > nominal_vrefn and tolerance > 0}}

test ideal_threshold-1.1 {every node against a span of 398 mV, in millivolts} -body {
    lmap node {0 1 2 3 4 5 6 7 8} {
        format %.2f [expr {1e3 * [decflash::ideal_threshold $node 0.398]}]
    }
} -result {-398.00 -298.50 -199.00 -99.50 0.00 99.50 199.00 298.50 398.00}

# A threshold found 2.16 mV above node 0's nominal -400 mV lies 1.18 mV
# above the tap that pins 0.2439 % closer together set.
test ideal_threshold-1.2 {a threshold referred to the pins} -body {
    set reference [decflash::reference_span {vrefp 1.099539 vrefn 0.700515} 1.1 0.7 0.02]
    set ideal [decflash::ideal_threshold 0 [dict get $reference span]]
    format %.3f [expr {1e3 * (-0.40 + 2.16e-3 - $ideal)}]
} -result 1.184

test ideal_threshold-2.1 {a missing node or one outside 0 .. 8 fails} -body {
    list [catch {decflash::ideal_threshold {} 0.4} one] $one \
        [catch {decflash::ideal_threshold 9 0.4} two] $two \
        [catch {decflash::ideal_threshold 4.0 0.4} three] $three
} -result {1 {node '' outside 0 .. 8} 1 {node '9' outside 0 .. 8} 1 {node '4.0' outside 0 .. 8}}

test ideal_threshold-2.2 {a span that is not a positive voltage fails} -body {
    list [catch {decflash::ideal_threshold 0 {}} one] $one \
        [catch {decflash::ideal_threshold 0 -0.4} two] $two \
        [catch {decflash::ideal_threshold 0 0.4V} three] $three
} -result {1 {span '' is not a positive voltage} 1 {span '-0.4' is not a positive voltage}\
 1 {span '0.4V' is not a positive voltage}}

# ---------------------------------------------------------------------------
# Offset figures
# ---------------------------------------------------------------------------

proc measured {codes before after {gain_error 0}} {
    dict create codes $codes before $before after $after gain_error $gain_error
}

proc worst_pair {before after} {
    set figures [decflash::offset_figures [measured {0 16 4 16} $before $after]]
    list [dict get $figures before_mv] [dict get $figures residual_mv]
}

test offset_figures-1.1 {codes, node figures and the worst, in millivolts} -body {
    decflash::offset_figures [measured {8 17 0 14 4 16} {0 -3.6e-3 4 1.5e-3} {0 1.25e-3 4 -0.5e-3}]
} -result {code_node8 17 code_node0 14 code_node4 16 code_mean 15.67 reference_gain_error_pct 0.000\
 threshold_before_mv_node0 -3.6000 before_mv_node0 3.6000 threshold_mv_node0 1.2500\
 residual_mv_node0 1.2500 threshold_before_mv_node4 1.5000 before_mv_node4 1.5000\
 threshold_mv_node4 -0.5000 residual_mv_node4 0.5000 before_mv 3.6000 residual_mv 1.2500}

test offset_figures-1.2 {worst node in either order, either sign} -body {
    list [worst_pair {0 -2.2e-3 4 1.1e-3} {0 -1.9e-3 4 0.6e-3}] \
        [worst_pair {4 1.1e-3 0 -2.2e-3} {4 0.6e-3 0 -1.9e-3}] \
        [worst_pair {0 0.7e-3 4 -2.4e-3} {0 0.3e-3 4 1.7e-3}] \
        [worst_pair {4 -2.4e-3 0 0.7e-3} {4 1.7e-3 0 0.3e-3}]
} -result {{2.2000 1.9000} {2.2000 1.9000} {2.4000 1.7000} {2.4000 1.7000}}

test offset_figures-1.3 {one node} -body {
    dict get [decflash::offset_figures [measured {4 15} {4 -1.5e-3} {4 1.45e-3}]] residual_mv
} -result 1.4500

test offset_figures-2.1 {nothing measured fails} -body {
    decflash::offset_figures {}
} -returnCodes error -result {no codes}

test offset_figures-2.2 {no after errors fails} -body {
    decflash::offset_figures {codes {0 16} before {0 1e-3}}
} -returnCodes error -result {no after}

test offset_figures-2.3 {a result that is not a dict fails} -body {
    decflash::offset_figures {codes {0 16} before}
} -returnCodes error -result {no codes}

test offset_figures-2.4 {a garbled error fails} -body {
    decflash::offset_figures [measured {0 16} {0 1e-3} {0 1.2e-3x}]
} -returnCodes error -result {error '1.2e-3x' of node 0 is not a number}

test offset_figures-2.5 {a code outside 0 .. 31 fails} -body {
    decflash::offset_figures [measured {0 32} {0 1e-3} {0 1e-3}]
} -returnCodes error -result {code '32' of slice 0 outside 0 .. 31}

test offset_figures-1.4 {fewer nodes before calibration than after} -body {
    decflash::offset_figures [measured {0 16 4 15} {4 -2.5e-3} {0 1.25e-3 4 -0.5e-3}]
} -result {code_node0 16 code_node4 15 code_mean 15.50 reference_gain_error_pct 0.000\
 threshold_mv_node0 1.2500 residual_mv_node0 1.2500 threshold_before_mv_node4 -2.5000 before_mv_node4 2.5000 threshold_mv_node4 -0.5000\
 residual_mv_node4 0.5000 before_mv 2.5000 residual_mv 1.2500}

test offset_figures-2.6 {a node measured before calibration alone fails} -body {
    decflash::offset_figures [measured {0 16} {0 1e-3 8 1e-3} {0 1e-3}]
} -returnCodes error -result {node 8 measured before calibration alone}

test offset_figures-2.8 {no nodes before calibration fails} -body {
    decflash::offset_figures [measured {0 16} {} {0 1e-3}]
} -returnCodes error -result {no nodes measured}

test offset_figures-2.7 {no nodes fails} -body {
    decflash::offset_figures [measured {0 16} {} {}]
} -returnCodes error -result {no nodes measured}

# nine nodes, codes 14 but node 0's 13, node 8 the worst
set nine_codes {0 13 1 14 2 14 3 14 4 14 5 14 6 14 7 14 8 14}
set nine_after {0 1.18e-3 1 0.97e-3 2 0.03e-3 3 -0.4e-3 4 -0.34e-3 5 -0.16e-3 6 -0.35e-3
    7 -0.72e-3 8 -2.47e-3}

proc reversed {dictionary} {
    set result [dict create]
    foreach key [lreverse [dict keys $dictionary]] {
        dict set result $key [dict get $dictionary $key]
    }
    return $result
}

test offset_figures-3.1 {mean code of nine, and the gain error in percent} -body {
    set figures [decflash::offset_figures [measured $nine_codes {4 -2.3e-3} $nine_after -0.002439]]
    list [dict get $figures code_mean] [dict get $figures reference_gain_error_pct] \
        [dict get $figures code_node0] [dict get $figures threshold_mv_node8] \
        [dict get $figures residual_mv_node8]
} -result {13.89 -0.244 13 -2.4700 2.4700}

test offset_figures-3.2 {mean code and gain error of other values and signs} -body {
    set figures [decflash::offset_figures [measured {0 31 4 0 8 2} {4 1e-3} \
        {0 1e-3 4 1e-3 8 1e-3} 0.0125]]
    list [dict get $figures code_mean] [dict get $figures reference_gain_error_pct]
} -result {11.00 1.250}

test offset_figures-3.3 {figures in their order, the mean and gain error after the codes} -body {
    lrange [decflash::offset_figures [measured {0 13 1 14} {0 1e-3} {0 1e-3 1 2e-3} 0.001]] 0 8
} -result {code_node0 13 code_node1 14 code_mean 13.50 reference_gain_error_pct 0.100 threshold_before_mv_node0}

test offset_figures-3.4 {worst of nine nodes in either order, either sign} -body {
    set opposite [dict replace $nine_after 8 1.9e-3 1 -2.1e-3]
    lmap after [list $nine_after [reversed $nine_after] $opposite [reversed $opposite]] {
        set figures [decflash::offset_figures [measured $nine_codes {4 -2.3e-3} $after]]
        dict get $figures residual_mv
    }
} -result {2.4700 2.4700 2.1000 2.1000}

test offset_figures-4.1 {no gain error fails} -body {
    decflash::offset_figures [dict create codes {0 16} before {0 1e-3} after {0 1e-3}]
} -returnCodes error -result {no gain_error}

test offset_figures-4.2 {a garbled gain error fails} -body {
    list [catch {decflash::offset_figures [measured {0 16} {0 1e-3} {0 1e-3} -0.2%]} one] $one \
        [catch {decflash::offset_figures [measured {0 16} {0 1e-3} {0 1e-3} {}]} two] $two
} -result {1 {gain error '-0.2%' is not a number} 1 {gain error '' is not a number}}

test offset_figures-4.3 {a node measured without its code fails} -body {
    decflash::offset_figures [measured [dict remove $nine_codes 5] {4 -2.3e-3} $nine_after]
} -returnCodes error -result {node 5 measured without its code}

test offset_figures-4.4 {no codes at all fails} -body {
    decflash::offset_figures [measured {} {4 -2.3e-3} {4 1e-3}]
} -returnCodes error -result {node 4 measured without its code}

# ---------------------------------------------------------------------------
# Offset decks
# ---------------------------------------------------------------------------

# Instances of a SPICE file by name, each a list of its nodes and cell, with
# continuation lines joined.
proc instances {path} {
    set text [decflash::read_text $path]
    regsub -all {\n\+} $text { } text
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([xX]\S*)\s+(.*?)\s*$} $line -> name nodes]} {
            dict set found [string toupper $name] [string toupper $nodes]
        }
    }
    return $found
}

# The deck's core pins, by name: TRIM44 .. TRIM0, THERM30 .. THERM0,
# RANGE_LO and RANGE_HI after the nine leading ports.
proc core_pins {path} {
    set ports [dict get [instances $path] XCORE]
    set names {}
    for {set bit 44} {$bit >= 0} {incr bit -1} {
        lappend names TRIM$bit
    }
    for {set k 30} {$k >= 0} {incr k -1} {
        lappend names THERM$k
    }
    lappend names RANGE_LO RANGE_HI
    if {[llength $ports] != 9 + [llength $names] + 1} {
        error "XCORE has [llength $ports] nodes"
    }
    set pins [dict create]
    foreach name $names node [lrange $ports 9 end-1] {
        dict set pins $name $node
    }
    return $pins
}

# Differences from the bench's naming: slice i's trim bit b on TRIMib, its
# node latch on Qi0, every other latch on Qij, and each latch output loaded
# with an inv_1 and 10 fF.
proc core_differences {path} {
    set pins [core_pins $path]
    set deck [instances $path]
    set text [string toupper [decflash::read_text $path]]
    set differences {}
    for {set slice 0} {$slice < 9} {incr slice} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set node [dict get $pins TRIM[expr {5 * $slice + $bit}]]
            if {$node ne "TRIM$slice$bit"} {
                lappend differences "slice $slice bit $bit on $node"
            }
        }
    }
    set expected [dict create RANGE_LO Q00 RANGE_HI Q80]
    for {set k 0} {$k < 31} {incr k} {
        set place [expr {$k + 1}]
        dict set expected THERM$k Q[expr {$place / 4}][expr {$place % 4}]
    }
    dict for {name node} $expected {
        if {[dict get $pins $name] ne $node} {
            lappend differences "$name on [dict get $pins $name]"
        }
        set loads [lsearch -all -inline -exact -index 0 [dict values $deck] $node]
        if {[lsearch -exact -index end $loads SKY130_FD_SC_HD__INV_1] < 0
                || ![regexp "\nCLD\\S*\\s+$node\\s+0\\s+10F\\s*\n" $text]} {
            lappend differences "$node load"
        }
    }
    return $differences
}

test offset_deck-1.1 {core wired to the bench's trim and latch names} -body {
    core_differences [file join $root benches offset_core.inc]
} -result {}

test offset_deck-1.2 {two swapped trim bits and a swapped latch are found} -body {
    set swapped [file join $scratch swapped.inc]
    set channel [open $swapped w]
    puts -nonewline $channel [string map {"TRIM84 TRIM83" "TRIM83 TRIM84" "Q03 Q02" "Q02 Q03"} \
        [decflash::read_text [file join $root benches offset_core.inc]]]
    close $channel
    core_differences $swapped
} -result {{slice 8 bit 3 on TRIM84} {slice 8 bit 4 on TRIM83} {THERM1 on Q03} {THERM2 on Q02}}

# ---------------------------------------------------------------------------
# ngspice print output
# ---------------------------------------------------------------------------

test parse_print-1.1 {values of the names asked for} -body {
    decflash::parse_print [read_case print_values.txt] {now d4 O4}
} -result {now 3.8101700000e-08 d4 6.9958049131e-08 o4 -3.6012345678e-03}

test parse_print-1.2 {garbled line fails} -body {
    decflash::parse_print [read_case print_garbled.txt] {now d4 o4}
} -returnCodes error -result {ngspice printed 'd4 = 6.99580o4 = -3.6012345678e-03', which is not a number}

test parse_print-1.3 {missing line fails} -body {
    decflash::parse_print [read_case print_missing.txt] {now d4 o4}
} -returnCodes error -result {ngspice printed no value for d4}

test parse_print-1.4 {a name printed twice fails} -body {
    decflash::parse_print "d4 = 1.8\nd4 = 0.0" {d4}
} -returnCodes error -result {ngspice printed d4 twice}

test parse_print-1.5 {empty output fails} -body {
    decflash::parse_print "" {now}
} -returnCodes error -result {ngspice printed no value for now}

# ---------------------------------------------------------------------------
# ngspice pipe
# ---------------------------------------------------------------------------

# An RC of 1 ns, paused at 5 ns, its source stepped from 1 V to 2 V, and
# resumed to 6 ns.
test spice-1.1 {pause, alter and resume an RC step} -body {
    set spice [decflash::spice_open $scratch [file join $scratch pipe_rc.log]]
    decflash::spice_send $spice [list "source [file join $cases pipe_rc.cir]" "save v(out)"]
    set commands {"let n = length(time)" "let now = time[n-1]" "let vout = v(out)[n-1]" "print now vout"}
    set first [decflash::parse_print [decflash::spice_send $spice \
        [list "stop when time > 5n" "tran 10p 20n" {*}$commands]] {now vout}]
    set second [decflash::parse_print [decflash::spice_send $spice \
        [list "delete all" "alter v1 dc = 2" "stop when time > 6n" "resume" {*}$commands]] {now vout}]
    decflash::spice_close $spice
    set step_time [dict get $first now]
    set now [dict get $second now]
    set expected [expr {2.0 - exp(-($now - $step_time) / 1e-9)}]
    list [format %.4f [dict get $first vout]] \
        [expr {abs($now - 6e-9) < 0.02e-9}] \
        [expr {abs([dict get $second vout] - $expected) < 0.002}]
} -result {1.0000 1 1}

test spice-1.2 {an ngspice error fails the command} -body {
    set spice [decflash::spice_open $scratch [file join $scratch pipe_error.log]]
    set caught [catch {decflash::spice_send $spice [list "print nosuch"]} message]
    decflash::spice_close $spice
    list $caught $message
} -match glob -result {1 {ngspice: Warning from checkvalid: vector nosuch*}}

test spice-1.3 {a missing deck fails} -body {
    set spice [decflash::spice_open $scratch [file join $scratch pipe_missing.log]]
    set caught [catch {decflash::spice_send $spice \
        [list "source [file join $cases no_such_deck.cir]"]} message]
    decflash::spice_close $spice
    list $caught [string match ngspice:* $message]
} -result {1 1}

test spice-1.4 {ngspice ending early fails} -body {
    set spice [decflash::spice_open $scratch [file join $scratch pipe_quit.log]]
    set caught [catch {decflash::spice_send $spice [list quit]} message]
    decflash::spice_close $spice
    list $caught $message
} -result {1 {ngspice ended before '@@decflash 2'}}

test spice-1.5 {a missing run folder fails} -body {
    decflash::spice_open [file join $scratch no_such_folder] [file join $scratch pipe_none.log]
} -returnCodes error -match glob -result {*no_such_folder: no such folder}

# ---------------------------------------------------------------------------
# Bench failures
# ---------------------------------------------------------------------------

# Runs benches/offset.tcl with the given SIGNOFF_ variables, others unset.
proc run_bench {settings} {
    set names {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM \
        SIGNOFF_VREFP SIGNOFF_VREFN}
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] [file join $::root benches offset.tcl] \
        2>@1} output options]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -code error $output
    }
    list $status $output
}

set bench_folder [file join $scratch bench]
file mkdir $bench_folder
set bench_settings [dict create SIGNOFF_DIR $bench_folder \
    SIGNOFF_HEADER [file join $cases offset_header.spice] \
    SIGNOFF_NETLIST [file join $cases offset_no_cells.spice] SIGNOFF_VDD 1.8 SIGNOFF_VCM 0.9 \
    SIGNOFF_VREFP 1.1 SIGNOFF_VREFN 0.7]

test bench-1.1 {unset SIGNOFF_NETLIST fails} -body {
    run_bench [dict remove $bench_settings SIGNOFF_NETLIST]
} -match glob -result {1 {offset: SIGNOFF_NETLIST is not set*}}

test bench-1.2 {missing netlist fails} -body {
    run_bench [dict replace $bench_settings SIGNOFF_NETLIST [file join $cases no_cells.spice]]
} -match glob -result {1 {offset: *no_cells.spice: no such file*}}

test bench-1.3 {supply that is not a voltage fails} -body {
    run_bench [dict replace $bench_settings SIGNOFF_VDD 1.8V]
} -match glob -result {1 {offset: SIGNOFF_VDD '1.8V' is not a voltage*}}

test bench-1.6 {unset SIGNOFF_VREFN fails} -body {
    run_bench [dict remove $bench_settings SIGNOFF_VREFN]
} -match glob -result {1 {offset: SIGNOFF_VREFN is not set*}}

test bench-1.7 {a reference that is not a voltage fails} -body {
    run_bench [dict replace $bench_settings SIGNOFF_VREFP 1.1x]
} -match glob -result {1 {offset: SIGNOFF_VREFP '1.1x' is not a voltage*}}

test bench-1.8 {references in the wrong order fail} -body {
    run_bench [dict replace $bench_settings SIGNOFF_VREFP 0.7 SIGNOFF_VREFN 1.1]
} -match glob -result {1 {offset: SIGNOFF_VREFP 0.7 V is not above SIGNOFF_VREFN 1.1 V*}}

# The deck loads, but its cells are missing, so ngspice stops at the first.
test bench-1.4 {an ngspice error fails the bench} -body {
    run_bench $bench_settings
} -match glob -result {1 {offset: core: ngspice: Error: unknown subckt: *}}

# Every cell is there as a stand-in but the string, and the header has no
# kit models, so the core stops at its first missing subcircuit.
test bench-1.5 {a missing cell fails the run, with no figure} -body {
    lassign [run_bench [dict replace $bench_settings \
        SIGNOFF_NETLIST [file join $cases offset_no_string.spice]]] status output
    list $status [string match "offset: core: ngspice: *unknown subckt: *" $output] \
        [regexp -line {^\S+ = } $output]
} -result {1 1 0}

cleanupTests
