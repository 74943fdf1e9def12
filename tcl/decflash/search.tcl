# ---------------------------------------------------------------------------
# search.tcl    trim and threshold searches, ngspice pipe
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export cal_next_code cal_step_count cal_active majority logic_level \
        find_threshold worst_node reference_span ideal_threshold offset_figures \
        parse_print spice_open spice_send spice_close

    # as next_code, move_size and active in rtl/decflash_cal.sv, held to its
    # code trace by tests/offset.test
    variable cal_start_code 16
    variable cal_moves      {6 4 4 2 1}
    variable cal_groups     {{0 3 6} {1 4 7} {2 5 8}}
    variable cal_top_code   31

    variable spice_errors [join {
        {^\s*(error|fatal)\M}
        {\merror:}
        {simulation\(s\) aborted}
        {timestep too small}
        {interrupted due to error}
        {command '\S+' failed}
        {no such file}
        {no such (vector|command)}
        {warning from checkvalid}
        {is not a valid}
        {undefined parameter}
        {(unable to|cannot|can't) (open|find)}
        {could not find}
        {unknown (subckt|model|device)}
        {singular matrix}
        {too (few|many) parameters}
    } |]
    variable spice_sessions
    array set spice_sessions {}
    variable ready {}
}

# ---------------------------------------------------------------------------
# Calibration schedule
# ---------------------------------------------------------------------------

# The common moves, then a move of 1 and a keep-or-drop for each group in turn
proc ::decflash::cal_step_count {} {
    variable cal_moves
    variable cal_groups
    expr {[llength $cal_moves] + 2 * [llength $cal_groups]}
}

proc ::decflash::cal_active {slice step} {
    variable cal_moves
    variable cal_groups
    set last [expr {[cal_step_count] - 1}]
    if {![string is integer -strict $step] || $step < 0 || $step > $last} {
        return -code error "step '$step' outside 0 .. $last"
    }
    if {![string is integer -strict $slice] || $slice < 0 || $slice > 8} {
        return -code error "slice '$slice' outside 0 .. 8"
    }
    set common [llength $cal_moves]
    if {$step < $common} {
        return 1
    }
    expr {$slice in [lindex $cal_groups [expr {($step - $common) / 2}]]}
}

# Decision 1 means the latch input is positive, so the code is too high. A
# slice outside the finishing group holds its code.
proc ::decflash::cal_next_code {code high step slice} {
    variable cal_moves
    variable cal_top_code
    if {![string is integer -strict $code] || $code < 0 || $code > $cal_top_code} {
        return -code error "code '$code' outside 0 .. $cal_top_code"
    }
    if {$high ni {0 1}} {
        return -code error "decision '$high' is not 0 or 1"
    }
    if {![cal_active $slice $step]} {
        return $code
    }
    set common [llength $cal_moves]
    if {$step >= $common && ($step - $common) % 2 == 1} {
        return [expr {$high ? max($code - 1, 0) : $code}]
    }
    set size [expr {$step < $common ? [lindex $cal_moves $step] : 1}]
    if {$high} {
        return [expr {max($code - $size, 0)}]
    }
    return [expr {min($code + $size, $cal_top_code)}]
}

proc ::decflash::majority {votes} {
    set count [llength $votes]
    if {$count % 2 == 0} {
        return -code error "majority of $count votes, an odd count is needed"
    }
    set ones 0
    foreach vote $votes {
        if {$vote ni {0 1}} {
            return -code error "vote '$vote' is not 0 or 1"
        }
        incr ones $vote
    }
    expr {2 * $ones > $count}
}

# A latch output read well after its strobe must sit near a rail.
proc ::decflash::logic_level {value vdd} {
    variable number
    if {![regexp "^$number\$" $value] || ![regexp "^$number\$" $vdd] || $vdd <= 0} {
        return -code error "level '$value' against supply '$vdd' is not a number"
    }
    if {$value > 0.9 * $vdd} {
        return 1
    }
    if {$value < 0.1 * $vdd} {
        return 0
    }
    return -code error "latch output at [format %.4g $value] V has not resolved"
}

# ---------------------------------------------------------------------------
# Threshold search
# ---------------------------------------------------------------------------

proc ::decflash::Decision {decide input count_name} {
    upvar 1 $count_name count
    incr count
    set decision [{*}$decide $input]
    if {$decision ni {0 1}} {
        return -code error [format "decision '%s' at input %g is not 0 or 1" $decision $input]
    }
    return $decision
}

# The decision must be 0 below the threshold and 1 above it. The bracket
# starts at center +- step and doubles away from center until the decision
# changes, no further than limit, then bisection narrows it to resolution.
# At the end the input is decided once more at margin below and above the
# bracket, so a decision that depends on the order of the inputs by more
# than margin cannot pass unseen.
proc ::decflash::find_threshold {decide center step limit resolution {margin 0}} {
    variable number
    foreach {name value} [list center $center step $step limit $limit \
            resolution $resolution margin $margin] {
        if {![regexp "^$number\$" $value]} {
            return -code error "$name '$value' is not a number"
        }
    }
    if {!($step > 0 && $resolution > 0 && $limit >= $step && $margin >= 0)} {
        return -code error "need step > 0, resolution > 0, limit >= step and margin >= 0"
    }
    set count 0
    set width $step
    set low [expr {$center - $width}]
    set high [expr {$center + $width}]
    set at_low [Decision $decide $low count]
    set at_high [Decision $decide $high count]
    if {$at_low && !$at_high} {
        return -code error [format "decision falls from 1 at %g to 0 at %g" $low $high]
    }

    # widen
    while {$at_low || !$at_high} {
        set width [expr {2.0 * $width}]
        if {$width > $limit} {
            set side [expr {$at_low ? [format "1 down to %g" $low] : [format "0 up to %g" $high]}]
            return -code error [format "no threshold within %g of %g: decision %s" \
                $limit $center $side]
        }
        if {$at_low} {
            set high $low
            set low [expr {$center - $width}]
            set at_low [Decision $decide $low count]
        } else {
            set low $high
            set high [expr {$center + $width}]
            set at_high [Decision $decide $high count]
        }
    }

    # narrow
    while {$high - $low > $resolution} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[Decision $decide $middle count]} {
            set high $middle
        } else {
            set low $middle
        }
    }

    set below [expr {$low - $margin}]
    set above [expr {$high + $margin}]
    if {[Decision $decide $below count] != 0 || [Decision $decide $above count] != 1} {
        return -code error [format "decisions at %g and %g did not repeat" $below $above]
    }
    dict create threshold [expr {0.5 * ($low + $high)}] low $low high $high \
        decisions $count
}

# Takes a dict of signed errors by node and returns the node of largest
# magnitude with its error.
proc ::decflash::worst_node {errors} {
    if {[dict size $errors] == 0} {
        return -code error "worst of no nodes"
    }
    lassign [worst_abs [dict values $errors]] value index
    list [lindex [dict keys $errors] $index] $value
}

# ---------------------------------------------------------------------------
# Reference pins
# ---------------------------------------------------------------------------

# Takes the reference pin voltages read in a run (a dict of vrefp and vrefn,
# in volts), the nominal ones, and the largest plausible gain error, a
# fraction. Returns the span between the pins and its gain error against the
# nominal span, a fraction. A pin not read, a value that is not a number, or
# a span further off its nominal than tolerance fails.
proc ::decflash::reference_span {pins nominal_vrefp nominal_vrefn tolerance} {
    variable number
    foreach {name value} [list nominal_vrefp $nominal_vrefp nominal_vrefn $nominal_vrefn \
            tolerance $tolerance] {
        if {![regexp "^$number\$" $value]} {
            return -code error "$name '$value' is not a number"
        }
    }
    if {!($nominal_vrefp > $nominal_vrefn && $tolerance > 0)} {
        return -code error "need nominal_vrefp > nominal_vrefn and tolerance > 0"
    }
    foreach pin {vrefp vrefn} {
        if {[catch {dict get $pins $pin} value]} {
            return -code error "no $pin voltage"
        }
        if {![regexp "^$number\$" $value]} {
            return -code error "$pin voltage '$value' is not a number"
        }
        set $pin $value
    }
    set nominal_span [expr {$nominal_vrefp - $nominal_vrefn}]
    set span [expr {$vrefp - $vrefn}]
    set gain_error [expr {$span / $nominal_span - 1.0}]
    if {!(abs($gain_error) <= $tolerance)} {
        return -code error [format "pins %.6g V apart, %.4g %% off their nominal %.6g V" \
            $span [expr {100.0 * $gain_error}] $nominal_span]
    }
    dict create span $span gain_error $gain_error
}

# The ladder divides the span between the reference pins into eight, and
# node i compares tap i with tap 8 - i, so its ideal threshold is (i - 4) / 4
# of the span.
proc ::decflash::ideal_threshold {node span} {
    variable number
    if {![string is integer -strict $node] || $node < 0 || $node > 8} {
        return -code error "node '$node' outside 0 .. 8"
    }
    if {![regexp "^$number\$" $span] || !($span > 0)} {
        return -code error "span '$span' is not a positive voltage"
    }
    expr {($node - 4) * $span / 4.0}
}

# ---------------------------------------------------------------------------
# Offset figures
# ---------------------------------------------------------------------------

# Takes a dict of codes (by slice), signed threshold errors before and after
# calibration (by node, in volts), and the gain error of the reference pins
# (a fraction); the nodes before calibration may be a few of those after,
# and each node after calibration needs its slice's code. Returns figure
# names and values: each preamp's code and their mean, the gain error in
# percent, each node's thresholds, and the worst node.
proc ::decflash::offset_figures {result} {
    variable number
    variable cal_top_code
    foreach key {codes before after gain_error} {
        if {[catch {dict exists $result $key} present] || !$present} {
            return -code error "no $key"
        }
    }
    set figures {}
    set code_sum 0
    dict for {slice code} [dict get $result codes] {
        if {![string is integer -strict $code] || $code < 0 || $code > $cal_top_code} {
            return -code error "code '$code' of slice $slice outside 0 .. $cal_top_code"
        }
        lappend figures code_node$slice $code
        incr code_sum $code
    }
    set before [dict get $result before]
    set after [dict get $result after]
    if {[dict size $after] == 0 || [dict size $before] == 0} {
        return -code error "no nodes measured"
    }
    foreach node [dict keys $before] {
        if {![dict exists $after $node]} {
            return -code error "node $node measured before calibration alone"
        }
    }
    foreach node [dict keys $after] {
        if {![dict exists $result codes $node]} {
            return -code error "node $node measured without its code"
        }
    }
    set gain_error [dict get $result gain_error]
    if {![regexp "^$number\$" $gain_error]} {
        return -code error "gain error '$gain_error' is not a number"
    }
    lappend figures code_mean \
        [format %.2f [expr {double($code_sum) / [dict size [dict get $result codes]]}]] \
        reference_gain_error_pct [format %.3f [expr {100.0 * $gain_error}]]
    foreach errors [list $before $after] {
        dict for {node error} $errors {
            if {![regexp "^$number\$" $error]} {
                return -code error "error '$error' of node $node is not a number"
            }
        }
    }
    foreach node [lsort -integer [dict keys $after]] {
        if {[dict exists $before $node]} {
            set error_before [expr {1e3 * [dict get $before $node]}]
            lappend figures threshold_before_mv_node$node [format %.4f $error_before] \
                before_mv_node$node [format %.4f [expr {abs($error_before)}]]
        }
        set error_after [expr {1e3 * [dict get $after $node]}]
        lappend figures threshold_mv_node$node [format %.4f $error_after] \
            residual_mv_node$node [format %.4f [expr {abs($error_after)}]]
    }
    lassign [worst_node $before] node error
    lappend figures before_mv [format %.4f [expr {1e3 * abs($error)}]]
    lassign [worst_node $after] node error
    lappend figures residual_mv [format %.4f [expr {1e3 * abs($error)}]]
    return $figures
}

# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

# Scalars written by print, 'name = number' a line. Each name asked for must
# appear exactly once, with a number.
proc ::decflash::parse_print {text names} {
    variable number
    set wanted [lmap name $names {string tolower $name}]
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $wanted} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            return -code error "ngspice printed '$line', which is not a number"
        }
        if {[dict exists $found $name]} {
            return -code error "ngspice printed $name twice"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            return -code error "ngspice printed no value for $name"
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# ngspice session
# ---------------------------------------------------------------------------

# One interactive ngspice on a pipe, run in folder, with its whole transcript
# in log. The circuit and its models are loaded once, and a paused transient
# can be changed with alter and resumed. A command batch that gives no answer
# within timeout seconds fails.
proc ::decflash::spice_open {folder log {timeout 300}} {
    variable spice_sessions
    if {![file isdirectory $folder]} {
        return -code error "$folder: no such folder"
    }
    set transcript [open $log w]
    if {[catch {open |[list stdbuf -oL ngspice -p 2>@1] r+} channel]} {
        close $transcript
        return -code error "ngspice would not start: $channel"
    }
    fconfigure $channel -buffering line -blocking 0 -translation lf
    set spice_sessions($channel) [dict create transcript $transcript count 0 \
        timeout $timeout]
    spice_send $channel [list "cd $folder"]
    return $channel
}

# Sends the commands and reads up to a marker echoed after them. Returns what
# the commands printed. ngspice puts its prompt before each command's echo,
# and after an error before the output itself, so the prompt is cut off and
# the echoes are left out.
proc ::decflash::spice_send {channel commands} {
    variable spice_sessions
    variable spice_errors
    set session $spice_sessions($channel)
    set transcript [dict get $session transcript]
    set count [expr {[dict get $session count] + 1}]
    dict set spice_sessions($channel) count $count
    set marker "@@decflash $count"
    foreach command $commands {
        if {[string first \n $command] >= 0} {
            return -code error "command '$command' spans lines"
        }
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel

    set output {}
    set problems {}
    while {1} {
        if {[catch {ReadLine $channel [dict get $session timeout]} line]} {
            return -code error "ngspice $line before '$marker'[Problems $problems]"
        }
        puts $transcript $line
        regsub {^(ngspice \d+ -> )+} $line {} line
        if {$line eq $marker} {
            break
        }
        if {$line in $commands || $line eq "echo $marker"} {
            continue
        }
        if {[regexp -nocase -- $spice_errors $line]} {
            lappend problems [string trim $line]
        }
        lappend output $line
    }
    flush $transcript
    if {[llength $problems]} {
        return -code error "ngspice:[Problems $problems]"
    }
    join $output \n
}

proc ::decflash::ReadLine {channel timeout} {
    variable ready
    while {[gets $channel line] < 0} {
        if {[eof $channel]} {
            return -code error "ended"
        }
        set ready waiting
        fileevent $channel readable [list set [namespace current]::ready line]
        set timer [after [expr {int(1000 * $timeout)}] [list set [namespace current]::ready timeout]]
        vwait [namespace current]::ready
        after cancel $timer
        fileevent $channel readable {}
        if {$ready eq "timeout"} {
            return -code error "gave no answer within $timeout s"
        }
    }
    return $line
}

proc ::decflash::Problems {lines} {
    if {[llength $lines] == 0} {
        return ""
    }
    return " [join [lrange $lines 0 2] {; }]"
}

proc ::decflash::spice_close {channel} {
    variable spice_sessions
    set transcript [dict get $spice_sessions($channel) transcript]
    unset spice_sessions($channel)
    catch {
        puts $channel quit
        flush $channel
        while {1} {
            puts $transcript [ReadLine $channel 30]
        }
    }
    catch {close $channel}
    close $transcript
}
