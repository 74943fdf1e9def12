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

# ---------------------------------------------------------------------------
# Distances by group
# ---------------------------------------------------------------------------

# Ten distances in group 0 besides one beyond the probe, and two in group 1:
# group 0's 90th percentile is its ninth magnitude of ten, 0.9, and its
# worst the -1.0 whatever its sign; a swap of the groups or of the two
# figures shows.
set group_case {
    {a 0 0.1 0} {a 3 -0.2 0} {a 6 0.3 0} {b 0 0.4 0} {b 3 0.5 0}
    {b 6 -0.6 0} {c 0 0.7 0} {c 3 0.8 0} {c 6 -0.9 0} {e 0 -1.0 0}
    {d 0 5.0 1} {a 1 0.25 0} {b 4 -0.05 0}
}

test group-known "each group's 90th percentile and worst" -body {
    logic_judge::group_distances $group_case {{0 3 6} {1 4 7}}
} -result {{0.9 1.0 10} {0.25 0.25 2}}

test group-order "groups given the other way round" -body {
    logic_judge::group_distances $group_case {{1 4 7} {0 3 6}}
} -result {{0.25 0.25 2} {0.9 1.0 10}}

foreach {name distances groups message} {
    no_group   {{a 2 0.1 0}}            {{0 3 6}}         "channel 2 of a is in no group"
    two_groups {{a 0 0.1 0}}            {{0 3} {3 6}}     "channel 3 is in two groups"
    empty      {{a 0 0.1 0}}            {{0} {1}}         "group 1 holds no distance"
    garbled    {{a 0 x 0}}              {{0}}             "distance 'a 0 x 0' is not {case channel codes beyond}"
    short      {{a 0 0.1}}              {{0}}             "distance 'a 0 0.1' is not {case channel codes beyond}"
} {
    test group-$name "a bad distance list fails ($name)" -body {
        logic_judge::group_distances $distances $groups
    } -returnCodes error -result $message
}

cleanupTests
