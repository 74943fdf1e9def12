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
# CPU time that runs printed
# ---------------------------------------------------------------------------

# Writes text into a log of a run folder, made if need be.
proc write_log {spec bench run name text} {
    set folder [file join $spec $bench $run]
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test printed-1.1 {a command bench's count, two parts added, a deck's transient} -body {
    set spec [fresh_spec printed]
    set offset [write_log $spec offset tt_sample_1 command.log \
        "residual_mv = 0.9\noffset: 111 clock cycles, 0 split votes, ngspice 736.5 s of CPU\n"]
    set agreement [write_log $spec agreement tt command.log \
        "agreement: transistor ramp in two pieces, ngspice 1743 s of CPU\nagreement: model characterisation and ramp, 264 s of CPU\n"]
    set ramp [write_log $spec ramp tt_sample_1 run.log \
        "Transient iterations = 151481\n\nTransient analysis time = 2459.57\npower_mw = 3.37\n"]
    list [decflash::run_cpu $offset] [decflash::run_cpu $agreement] [decflash::run_cpu $ramp]
} -result {736.5 2007 2459.57}

test printed-1.2 {a run that printed no CPU time gives an empty string} -body {
    decflash::run_cpu [write_log [fresh_spec silent] trim tt run.log "gain = 4.1\n"]
} -result {}

test printed-1.3 {per bench: runs that printed, added up, whichever run printed} -body {
    set spec [fresh_spec partial]
    write_log $spec ramp ss_sample_1 run.log "Transient analysis time = 600\n"
    write_log $spec ramp ss_sample_2 run.log "timed out\n"
    write_log $spec trim tt run.log "gain = 4.1\n"
    set first [decflash::cpu_times $spec {ramp {{ss_sample_1 10} {ss_sample_2 20}} trim {{tt 5}}}]
    set second [decflash::cpu_times $spec {ramp {{ss_sample_2 20} {ss_sample_1 10}} trim {{tt 5}}}]
    list $first $second
} -result {{ramp {printed 1 cpu 600.0} trim {printed 0 cpu 0.0}} {ramp {printed 1 cpu 600.0} trim {printed 0 cpu 0.0}}}

test printed-2.1 {a garbled count fails} -body {
    decflash::run_cpu [write_log [fresh_spec garbled] offset tt_sample_1 command.log \
        "offset: 111 clock cycles, ngspice 7x6.5 s of CPU\n"]
} -returnCodes error -result {tt_sample_1/command.log: CPU time '7x6.5' is not a count of seconds}

test printed-2.2 {a transient time with no number fails} -body {
    decflash::run_cpu [write_log [fresh_spec blank] ramp tt_sample_1 run.log \
        "Transient analysis time = \n"]
} -returnCodes error -result {tt_sample_1/run.log: CPU time '' is not a count of seconds}

test printed-2.3 {a garbled count fails the bench's sum with the bench named} -body {
    set spec [fresh_spec garbled_bench]
    write_log $spec ramp tt_sample_1 run.log "Transient analysis time = -5\n"
    decflash::cpu_times $spec {ramp {{tt_sample_1 10}}}
} -returnCodes error -result {ramp/tt_sample_1/run.log: CPU time '-5' is not a count of seconds}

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
