# ---------------------------------------------------------------------------
# logic.test    logic testbench log judge
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tests logic judge.tcl]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

test log-known "a log gives its cases, steps and distances" -body {
    set log [logic_judge::parse_log [case_text logic_good.log]]
    list [dict get $log cases] [dict get $log steps] [dict get $log distances] \
        [dict get $log passed] [dict get $log failed]
} -result {{trim_step_sweep pass seed_1001 pass beyond_range miss seed_1002 pass} {0 2.30e-03 1 2.31e-03} {{seed_1001 0 0.1685 0} {seed_1001 1 -0.9000 0} {seed_1002 0 0.4000 0} {seed_1002 4 -1.5000 1}} 3 1}

test log-messages "a miss keeps its messages" -body {
    set log [logic_judge::parse_log [case_text logic_good.log]]
    dict get $log messages beyond_range
} -result {{channel 0 at code 30, null below range} {channel 3 at code 1, null above range}}

foreach {name result} {
    count_mismatch "closing line counts 1 passed and 0 failed, the log has 1 cases and 1 misses"
    no_closing     "no closing line"
    stray_line     "line 2 is not a testbench line: VCD warning: stray output"
    open_case      "line 2: case seed_1002 starts inside case seed_1001"
} {
    test log-$name "a garbled log fails ($name)" -body {
        logic_judge::parse_log [case_text logic_$name.log]
    } -returnCodes error -result $result
}

test log-empty "an empty log fails" -body {
    logic_judge::parse_log ""
} -returnCodes error -result "no closing line"

test log-no-cases "a log with no cases fails" -body {
    logic_judge::parse_log "0 passed, 0 failed\n"
} -returnCodes error -result "no cases ran"

test log-bad-step "a trim step of 1 V fails" -body {
    logic_judge::parse_log "CASE a\nSTEP 3 1.0\nPASS a\n1 passed, 0 failed\n"
} -returnCodes error -result "line 2: trim step 1.0 V of channel 3"

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

test judge-unlisted "an unlisted miss is a failure" -body {
    set log [logic_judge::parse_log [case_text logic_good.log]]
    lindex [logic_judge::judge $log {}] 0
} -result 1

test judge-listed "a listed miss is not a failure, and says why" -body {
    set log [logic_judge::parse_log [case_text logic_good.log]]
    set known [logic_judge::parse_known [case_text logic_known.txt]]
    lassign [logic_judge::judge $log $known] failures notes
    list $failures [string match "listed miss beyond_range (the probe*" [lindex $notes 0]]
} -result {0 1}

test judge-listed-passes "a listed case that passes is a failure" -body {
    set log [logic_judge::parse_log [case_text logic_good.log]]
    lassign [logic_judge::judge $log {seed_1001 reason beyond_range reason}] failures notes
    list $failures $notes
} -result {1 {{listed miss beyond_range (reason): channel 0 at code 30, null below range; channel 3 at code 1, null above range} {listed case seed_1001 passed}}}

test judge-listed-absent "a listed case that did not run is a failure" -body {
    set log [logic_judge::parse_log [case_text logic_good.log]]
    lassign [logic_judge::judge $log {beyond_range reason renamed_case reason}] failures notes
    list $failures [lindex $notes end]
} -result {1 {listed case renamed_case did not run}}

test known-no-reason "a known miss without a reason fails" -body {
    logic_judge::parse_known [case_text logic_known_no_reason.txt]
} -returnCodes error -result "known miss without a reason: beyond_range"

test known-twice "a known miss listed twice fails" -body {
    logic_judge::parse_known "a first\na second\n"
} -returnCodes error -result "known miss listed twice: a"

# ---------------------------------------------------------------------------
# Percentile
# ---------------------------------------------------------------------------

test percentile-ten "the 90th of ten magnitudes is the ninth" -body {
    logic_judge::percentile {0.1 -0.2 0.3 0.4 -0.5 0.6 0.7 0.8 -0.9 1.0} 0.9
} -result 0.9

test percentile-sign "magnitudes count, either order" -body {
    list [logic_judge::percentile {-2.0 0.5 1.0} 1.0] [logic_judge::percentile {1.0 0.5 -2.0} 1.0] \
        [logic_judge::percentile {2.0 -0.5 1.0} 0.5]
} -result {2.0 2.0 1.0}

test percentile-empty "the percentile of nothing fails" -body {
    logic_judge::percentile {} 0.9
} -returnCodes error -result "percentile of an empty list"

cleanupTests
