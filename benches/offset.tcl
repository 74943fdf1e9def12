# ---------------------------------------------------------------------------
# offset.tcl    node threshold before and after calibration
# ---------------------------------------------------------------------------

set bench_folder [file normalize [file dirname [info script]]]
lappend auto_path [file join [file dirname $bench_folder] tcl]
package require decflash

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

# Preamp i compares with (i - 4) / 4 of the span between the reference pins
# (tap i against tap 8 - i), nominally (i - 4) x 100 mV. The whole core is
# simulated, so node 0 sees the end link and every node its real neighbours.
# The nodes are measured in turn, so the input moves 100 mV from one to the
# next.
set slices         {0 1 2 3 4 5 6 7 8}
set measured_nodes {0 1 2 3 4 5 6 7 8}
set prefix         xcore.

# Each threshold is referred to the taps that the run's own pin voltages
# set. The 10 Ohm source resistors against the 8 kOhm ladder compress the
# span between the pins by about 0.25 %, so a span further than this from
# its nominal means a pin misread or miswired.
set reference_tolerance 0.02

# The offsets before calibration are printed only, so one node stands for
# them, to keep CI's offset runs within their time.
set before_nodes {4}

# Rising clock edges at 10 ns + 20 ns k, as in offset.inc. Each cycle pauses
# 1 ns into the precharge phase: the SR latches hold the decision there, and
# a new input or code has 9 ns to settle before the next strobe.
set period     20e-9
set first_edge 10e-9
set read_delay 11e-9
set stop_time  10e-6
set time_step  1e-9

# Threshold search after calibration, differential volts. The residuals lie
# within a few millivolts, so the first bracket is +-0.75 mV. The search
# stops at a bracket of 0.1875 mV, whose middle lies within 0.094 mV of the
# threshold, the size of the integration error (offset.inc): a node within
# 1.5 mV takes 7 decisions, one within 3 mV 9, with the two checks.
set search_step  0.75e-3
set search_limit 64e-3
set resolution   0.2e-3

# Offsets before calibration are printed only, so they start wider and stop
# coarser.
set search_step_before 4e-3
set resolution_before  2e-3

# A new input is applied 1 ns into the precharge phase and decided at the
# next strobe, 9 ns later. The gate node's pole is near 1 GHz at ss, -40 C
# and the preamp output's time constant under 1 ns, so a step of the search
# has settled to far below its resolution by then. A decision near the
# threshold can still depend on the one before (design notes, 1.16 and
# 1.17), so the bracket is checked this far out.
set repeat_margin 0.5e-3

# Each node's search starts after the input has sat at its ideal threshold
# for this many cycles. After CAL falls a saturated preamp's bias node
# recovers over about 150 ns, and the input then moves 400 mV to node 0, so
# node 0 keeps six cycles (its output lay 0.08 mV from its final value at
# 100 ns, tt and ss without mismatch). A 100 mV move to the next node had
# settled within 0.23 mV at 20 ns and 0.03 mV at 80 ns. Two cycles left
# every threshold within 0.094 mV of a run with six; with one, nodes 3 and 7
# moved by 0.19 mV. Before calibration, with its coarser resolution, three.
set idle_cycles_cal    6
set idle_cycles_next   2
set idle_cycles_before 3

# A latch input this far from zero must give its sign as the decision.
set polarity_margin 0.05

proc fail {message} {
    puts stderr "offset: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Bench state
# ---------------------------------------------------------------------------

# Alters wait in pending until the next cycle is run.
set pending     {}
set cycle       -1
set bits        [dict create]
set split_votes 0

proc queue {command} {
    lappend ::pending $command
}

proc set_input {volts} {
    global vcm
    queue [format "alter vinp dc = %.9g" [expr {$vcm + 0.5 * $volts}]]
    queue [format "alter vinn dc = %.9g" [expr {$vcm - 0.5 * $volts}]]
}

proc set_cal {on} {
    queue "alter vcal dc = [expr {$on ? $::vdd : 0}]"
}

# codes: dict of slice and code. Only bits that change are altered.
proc set_codes {codes} {
    global bits vdd
    dict for {slice code} $codes {
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($code >> $bit) & 1}]
            set name vtrim$slice$bit
            if {![dict exists $bits $name] || [dict get $bits $name] != $level} {
                queue "alter $name dc = [expr {$level ? $vdd : 0}]"
                dict set bits $name $level
            }
        }
    }
}

proc every_slice {code} {
    set codes [dict create]
    foreach slice $::slices {
        dict set codes $slice $code
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Clock cycles
# ---------------------------------------------------------------------------

# Sends the pending alters and runs to the next pause. Returns the node
# latches' decisions and the preamp outputs (OUTP - OUTN), by slice, and the
# reference pin voltages.
proc run_cycle {} {
    global spice cycle pending slices period first_edge read_delay vdd prefix
    incr cycle
    set pause [expr {$first_edge + $cycle * $period + $read_delay}]
    set start [expr {$cycle == 0 ? "tran $::time_step $::stop_time" : "resume"}]
    set commands [list {*}$pending "delete all" [format "stop when time > %.6e" $pause] \
        $start "let n = length(time)" "let now = time\[n-1\]"]
    set pending {}
    lappend commands "let pinp = v(vrefp)\[n-1\]" "let pinn = v(vrefn)\[n-1\]"
    set names {now pinp pinn}
    foreach slice $slices {
        lappend commands "let d$slice = v(q${slice}0)\[n-1\]" \
            "let o$slice = v(${prefix}outp$slice)\[n-1\] - v(${prefix}outn$slice)\[n-1\]"
        lappend names d$slice o$slice
    }
    lappend commands "print [join $names]"
    set values [decflash::parse_print [decflash::spice_send $spice $commands] $names]

    # The first point past the pause, one time step later at most.
    set now [dict get $values now]
    if {$now < $pause || $now > $pause + 2.0 * $::time_step} {
        error [format "cycle %d paused at %.4g ns, not just after %.4g ns" \
            $cycle [expr {1e9 * $now}] [expr {1e9 * $pause}]]
    }
    set result [dict create pins [dict create vrefp [dict get $values pinp] \
        vrefn [dict get $values pinn]]]
    foreach slice $slices {
        if {[catch {decflash::logic_level [dict get $values d$slice] $vdd} level]} {
            error [format "node %d, cycle %d at %.4g ns: %s" $slice $cycle [expr {1e9 * $now}] $level]
        }
        dict set result level $slice $level
        dict set result output $slice [dict get $values o$slice]
    }
    puts $::log [format "cycle %3d %8.3f ns  %s  %s" $cycle [expr {1e9 * $now}] \
        [join [dict values [dict get $result level]] {}] \
        [join [lmap value [dict values [dict get $result output]] {format %+.4f $value}]]]
    return $result
}

proc decide {node input} {
    set_input $input
    set level [dict get [run_cycle] level $node]
    puts $::log [format "node %d at %+.5f mV: %d" $node [expr {1e3 * $input}] $level]
    return $level
}

proc idle {cycles} {
    for {set count 0} {$count < $cycles} {incr count} {
        run_cycle
    }
}

# The span between the reference pins read in a cycle's result, checked
# against the nominal span.
proc read_reference {result} {
    global vrefp vrefn reference_tolerance
    set pins [dict get $result pins]
    set reference [decflash::reference_span $pins $vrefp $vrefn $reference_tolerance]
    puts $::log [format "cycle %d: VREFP %.6f V, VREFN %.6f V, gain error %+.4f %%" \
        $::cycle [dict get $pins vrefp] [dict get $pins vrefn] \
        [expr {100.0 * [dict get $reference gain_error]}]]
    return $reference
}

# Signed threshold errors of nodes, against the ideal thresholds of span.
# The input sits at the first node's ideal threshold for idle_first cycles
# before its search, and at each later node's for idle_next.
proc threshold_errors {nodes span idle_first idle_next step resolution} {
    global search_limit repeat_margin
    set errors [dict create]
    set idle_cycles $idle_first
    foreach node $nodes {
        set ideal [decflash::ideal_threshold $node $span]
        set_input $ideal
        idle $idle_cycles
        set idle_cycles $idle_next
        if {[catch {decflash::find_threshold [list decide $node] $ideal $step \
                $search_limit $resolution $repeat_margin} found]} {
            error "threshold of node $node: $found"
        }
        dict set errors $node [expr {[dict get $found threshold] - $ideal}]
    }
    return $errors
}

# ---------------------------------------------------------------------------
# Polarity
# ---------------------------------------------------------------------------

# Q0 must be high when the latch input OUTP - OUTN is positive, and every
# node's input must move that input the same way. Two cycles judge all nine
# nodes: the input sits search_limit below the lowest ideal threshold, then
# search_limit above the highest, so every preamp output must leave the
# polarity margin on the input's side and every latch decide its sign.
proc check_latches {} {
    global slices search_limit polarity_margin nominal_span
    set lowest [decflash::ideal_threshold [lindex $slices 0] $nominal_span]
    set highest [decflash::ideal_threshold [lindex $slices end] $nominal_span]
    foreach input [list [expr {$lowest - $search_limit}] [expr {$highest + $search_limit}]] {
        set_input $input
        set result [run_cycle]
        foreach slice $slices {
            set output [dict get $result output $slice]
            set level [dict get $result level $slice]
            if {!(abs($output) > $polarity_margin) || ($output > 0) != ($input > 0)} {
                error [format "node %d output %.4g V at input %.4g V" $slice $output $input]
            }
            if {$level != ($output > 0)} {
                error [format "node %d decided %d with its latch input at %.4g V" \
                    $slice $level $output]
            }
        }
    }
}

# A higher code must move each preamp output up, so that decision 1 means
# the code is too high.
proc check_trim {} {
    global slices
    set_cal 1
    set_codes [every_slice 31]
    set high [dict get [run_cycle] output]
    set_codes [every_slice 0]
    set low [dict get [run_cycle] output]
    foreach slice $slices {
        if {!([dict get $high $slice] > [dict get $low $slice])} {
            error [format "node %d output %.4g V at code 31 and %.4g V at code 0" \
                $slice [dict get $high $slice] [dict get $low $slice]]
        }
    }
}

# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

# Whether two decisions taken so far differ in any of the slices.
proc split_in {votes slices} {
    foreach slice $slices {
        if {[llength [lsort -unique [dict get $votes $slice]]] > 1} {
            return 1
        }
    }
    return 0
}

# As rtl/decflash_cal.sv: set the trial codes, let one cycle settle, take
# three decisions and keep the majority. Every preamp takes the common moves,
# then each group finishes in turn while the others hold. The logic counts
# no settling cycle in step 0, but its first strobe after reset release is
# not counted either, so the bench keeps one cycle there after cal rises.
#
# Where the first two decisions of every active slice agree, the third
# cannot change the majority, so the bench does not run its cycle: the
# logic's third strobe only holds the codes one cycle longer before the
# next step's settling cycle. A split in any active slice takes the third
# decision, as the logic does.
proc calibrate {} {
    global slices
    set codes [every_slice $decflash::cal_start_code]
    set_cal 1
    for {set step 0} {$step < [decflash::cal_step_count]} {incr step} {
        set_codes $codes
        run_cycle
        set active [lmap slice $slices {
            expr {[decflash::cal_active $slice $step] ? $slice : [continue]}
        }]
        set votes [dict create]
        for {set vote 0} {$vote < 3} {incr vote} {
            if {$vote == 2 && ![split_in $votes $active]} {
                break
            }
            set levels [dict get [run_cycle] level]
            foreach slice $active {
                dict lappend votes $slice [dict get $levels $slice]
            }
        }
        foreach slice $active {
            set slice_votes [dict get $votes $slice]
            if {[llength $slice_votes] == 2} {
                lappend slice_votes [lindex $slice_votes 0]
            } else {
                incr ::split_votes [expr {[llength [lsort -unique $slice_votes]] > 1}]
            }
            dict set codes $slice [decflash::cal_next_code [dict get $codes $slice] \
                [decflash::majority $slice_votes] $step $slice]
        }
        puts $::log "step $step: [dict values $codes]"
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Core run
# ---------------------------------------------------------------------------

# One ngspice session: check the latches and the trim, measure the thresholds
# at the reset code, calibrate, and measure them again. Each search refers
# its thresholds to the reference pins read in a cycle before it.
proc measure {} {
    global env bench_folder folder slices measured_nodes before_nodes spice log cycle \
        split_votes prefix nominal_span \
        idle_cycles_cal idle_cycles_next search_step resolution \
        idle_cycles_before search_step_before resolution_before
    set deck [file join $folder offset_core.sp]
    set channel [open $deck w]
    puts $channel "* offset bench, the whole converter core"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"[file join $bench_folder offset.inc]\""
    puts $channel ".include \"[file join $bench_folder offset_core.inc]\""
    puts $channel ".include \"[file join $bench_folder .. spice core.spice]\""
    puts $channel ".end"
    close $channel

    set log [open [file join $folder offset_core.log] w]
    fconfigure $log -buffering line
    set result [catch {
        set spice [decflash::spice_open $folder [file join $folder ngspice_core.log]]
        decflash::spice_send $spice [list "source $deck"]
        set saved {}
        foreach slice $slices {
            lappend saved v(q${slice}0) v(${prefix}outp$slice) v(${prefix}outn$slice)
        }
        lappend saved v(vrefp) v(vrefn)
        decflash::spice_send $spice [list "save [join $saved]"]

        # The first strobes settle the SR latches, which start undecided.
        set_cal 0
        set_codes [every_slice $decflash::cal_start_code]
        set_input [decflash::ideal_threshold [lindex $measured_nodes 0] $nominal_span]
        run_cycle
        set reference [read_reference [run_cycle]]
        check_latches
        check_trim

        set_cal 0
        set_codes [every_slice $decflash::cal_start_code]
        set before [threshold_errors $before_nodes [dict get $reference span] \
            $idle_cycles_before $idle_cycles_before $search_step_before $resolution_before]
        puts $log "before: $before, cycle $cycle"

        # The references are static, so the pins read in the cycle in which
        # CAL falls set every threshold after calibration and the gain error.
        set codes [calibrate]
        set_cal 0
        set_codes $codes
        set reference [read_reference [run_cycle]]
        set after [threshold_errors $measured_nodes [dict get $reference span] \
            $idle_cycles_cal $idle_cycles_next $search_step $resolution]
        puts $log "after: $after, cycle $cycle"

        set cpu [decflash::cpu_seconds [pid $spice] self]
    } message options]
    if {[info exists spice]} {
        decflash::spice_close $spice
        unset spice
    }
    close $log
    if {$result} {
        return -options $options $message
    }
    dict create codes $codes before $before after $after \
        gain_error [dict get $reference gain_error] cycles [expr {$cycle + 1}] \
        split_votes $split_votes cpu $cpu
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM \
        SIGNOFF_VREFP SIGNOFF_VREFN} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_VDD SIGNOFF_VCM SIGNOFF_VREFP SIGNOFF_VREFN} {
    if {![string is double -strict $env($name)] || !($env($name) > 0 && $env($name) < 10)} {
        fail "$name '$env($name)' is not a voltage"
    }
}
set vdd   $env(SIGNOFF_VDD)
set vcm   $env(SIGNOFF_VCM)
set vrefp $env(SIGNOFF_VREFP)
set vrefn $env(SIGNOFF_VREFN)
if {!($vrefp > $vrefn)} {
    fail "SIGNOFF_VREFP $vrefp V is not above SIGNOFF_VREFN $vrefn V"
}
set nominal_span [expr {$vrefp - $vrefn}]
set folder $env(SIGNOFF_DIR)
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $bench_folder offset.inc] \
        [file join $bench_folder offset_core.inc] [file join $bench_folder .. spice core.spice]] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
if {![file isdirectory $folder]} {
    fail "$folder: no such folder"
}

# A failure fails the run before any figure is printed.
if {[catch {measure} result]} {
    fail "core: $result"
}
if {[catch {decflash::offset_figures $result} figures]} {
    fail $figures
}

# ---------------------------------------------------------------------------
# Figures, in input-referred millivolts
# ---------------------------------------------------------------------------

foreach {name value} $figures {
    puts "$name = $value"
}
puts [format "offset: %d clock cycles, %d split votes, ngspice %.1f s of CPU" \
    [dict get $result cycles] [dict get $result split_votes] [dict get $result cpu]]
exit 0
