# ---------------------------------------------------------------------------
# runtime.test    run times from signoff's run folders
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require decflash

# One run folder with its start and end stamps, in seconds after a base.
proc make_run {spec bench run start end {log run.log}} {
    set folder [file join $spec $bench $run]
    file mkdir $folder
    foreach {name offset} [list $log.cmd $start $log $end] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path [expr {1800000000 + $offset}]
    }
}

proc fresh_spec {name} {
    set spec [file join [temporaryDirectory] $name]
    file delete -force $spec
    file mkdir $spec
    return $spec
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test runtime-1.1 {seconds are end less start, by bench and run} -body {
    set spec [fresh_spec known]
    make_run $spec ramp tt_sample_1 0 600
    make_run $spec ramp ss_sample_1 10 1750
    make_run $spec trim tt 5 17
    make_run $spec offset tt_sample_1 3 1081 command.log
    decflash::run_times $spec
} -result {offset {{tt_sample_1 1078}} ramp {{ss_sample_1 1740} {tt_sample_1 600}} trim {{tt 12}}}

test runtime-1.2 {longest run picked whichever order the runs come in} -body {
    set first  [decflash::bench_times {ramp {{a 600} {b 1740} {c 30}}}]
    set second [decflash::bench_times {ramp {{c 30} {b 1740} {a 600}}}]
    list [dict get $first ramp] [dict get $second ramp]
} -result {{runs 3 total 2370 longest 1740 longest_run b} {runs 3 total 2370 longest 1740 longest_run b}}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test runtime-2.1 {a missing spec folder fails} -body {
    decflash::run_times [file join [temporaryDirectory] no_such_spec]
} -returnCodes error -match glob -result {*no such folder}

test runtime-2.2 {a run without its end log fails} -body {
    set spec [fresh_spec unfinished]
    make_run $spec ramp tt_sample_1 0 600
    file delete [file join $spec ramp tt_sample_1 run.log]
    decflash::run_times $spec
} -returnCodes error -result {ramp/tt_sample_1: no run.log or command.log with its .cmd}

test runtime-2.3 {an end before the start fails} -body {
    set spec [fresh_spec reversed]
    make_run $spec ramp tt_sample_1 600 0
    decflash::run_times $spec
} -returnCodes error -match glob -result {*run.log is older than run.log.cmd}

test runtime-2.4 {a folder with no runs fails} -body {
    decflash::run_times [fresh_spec empty]
} -returnCodes error -match glob -result {*no bench runs}

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

# utime 250, stime 50, cutime 1200, cstime 300 ticks of 10 ms
set stat_line {4242 (tclsh (a) b) S 1 4242 4242 0 -1 4194560 100 0 0 0 250 50 1200 300 20 0 1 0 10 0}

test cpu-1.1 {own, children's and both, with a name holding brackets} -body {
    list [decflash::stat_cpu_seconds $stat_line self] \
        [decflash::stat_cpu_seconds $stat_line children] \
        [decflash::stat_cpu_seconds $stat_line all]
} -result {3.0 15.0 18.0}

test cpu-1.2 {this process reads as a time} -body {
    expr {[decflash::cpu_seconds [pid] self] >= 0}
} -result 1

test cpu-2.1 {a line cut short fails} -body {
    decflash::stat_cpu_seconds {4242 (tclsh) S 1 4242} self
} -returnCodes error -match glob -result {*fields after its name}

test cpu-2.2 {a garbled count fails} -body {
    decflash::stat_cpu_seconds [string map {" 250 " " 2x0 "} $stat_line] self
} -returnCodes error -result {clock ticks '2x0' are not a count}

test cpu-2.3 {an unknown kind fails} -body {
    decflash::stat_cpu_seconds $stat_line wall
} -returnCodes error -result {'wall' is not self, children or all}

test cpu-2.4 {no such process fails} -body {
    decflash::cpu_seconds 999999999 self
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
