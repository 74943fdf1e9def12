# ---------------------------------------------------------------------------
# runtime.tcl    run times of signoff's bench runs
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export run_times bench_times run_cpu cpu_times
}

# signoff writes run.log.cmd (command.log.cmd for a command bench) as a run
# starts and run.log (command.log) as it ends, one folder a run under
# spec/BENCH/. Returns a dict of bench and a list of
# {run seconds} pairs.
proc ::decflash::run_times {spec_folder} {
    if {![file isdirectory $spec_folder]} {
        return -code error -errorcode {DECFLASH RUNTIME FOLDER} \
            "$spec_folder: no such folder"
    }
    set times [dict create]
    foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec_folder *]] {
        set bench [file tail $bench_folder]
        foreach run_folder [lsort [glob -nocomplain -type d -directory $bench_folder *]] {
            set run [file tail $run_folder]
            set log {}
            foreach name {run.log command.log} {
                if {[file isfile [file join $run_folder $name.cmd]]} {
                    set log $name
                }
            }
            if {$log eq "" || ![file isfile [file join $run_folder $log]]} {
                return -code error -errorcode {DECFLASH RUNTIME RUN} \
                    "$bench/$run: no run.log or command.log with its .cmd"
            }
            set start [file mtime [file join $run_folder $log.cmd]]
            set end   [file mtime [file join $run_folder $log]]
            if {$end < $start} {
                return -code error -errorcode {DECFLASH RUNTIME ORDER} \
                    "$bench/$run: $log is older than $log.cmd"
            }
            dict lappend times $bench [list $run [expr {$end - $start}]]
        }
    }
    if {[dict size $times] == 0} {
        return -code error -errorcode {DECFLASH RUNTIME EMPTY} \
            "$spec_folder: no bench runs"
    }
    return $times
}

# Per bench: run count, total seconds, longest run and its name.
proc ::decflash::bench_times {times} {
    set summary [dict create]
    dict for {bench runs} $times {
        set total 0
        set longest -1
        set longest_run {}
        foreach pair $runs {
            lassign $pair run seconds
            incr total $seconds
            if {$seconds > $longest} {
                set longest $seconds
                set longest_run $run
            }
        }
        dict set summary $bench [dict create runs [llength $runs] total $total \
            longest $longest longest_run $longest_run]
    }
    return $summary
}

# ---------------------------------------------------------------------------
# CPU time that a run printed
# ---------------------------------------------------------------------------

# The project's command benches end with a line that gives their CPU time
# as 'N s of CPU' (the agreement bench one a part), and a deck that asks
# ngspice for rusage prints 'Transient analysis time = N', its transient's
# CPU time. Returns the sum over the run's logs, or an empty string where
# the run printed neither; a count that is not a number fails.
proc ::decflash::run_cpu {run_folder} {
    variable number
    set total {}
    foreach name {run.log command.log post.log} {
        set path [file join $run_folder $name]
        if {![file isfile $path]} {
            continue
        }
        set lines [split [::decflash::read_text $path] \n]
        foreach line $lines {
            if {![regexp {(\S+) s of CPU} $line -> value]
                    && ![regexp {^\s*Transient analysis time\s*=\s*(\S*)} $line -> value]} {
                continue
            }
            if {![regexp "^$number\$" $value] || $value < 0} {
                return -code error -errorcode {DECFLASH RUNTIME CPU} \
                    "[file tail $run_folder]/$name: CPU time '$value' is not a count of seconds"
            }
            set total [expr {($total eq "" ? 0 : $total) + $value}]
        }
    }
    return $total
}

# Per bench: the CPU seconds that its runs printed added up, with the count
# of runs that printed them, from the same folders as run_times.
proc ::decflash::cpu_times {spec_folder times} {
    set summary [dict create]
    dict for {bench runs} $times {
        set total 0.0
        set printed 0
        foreach pair $runs {
            set run [lindex $pair 0]
            if {[catch {run_cpu [file join $spec_folder $bench $run]} cpu]} {
                return -code error -errorcode {DECFLASH RUNTIME CPU} "$bench/$cpu"
            }
            if {$cpu ne ""} {
                set total [expr {$total + $cpu}]
                incr printed
            }
        }
        dict set summary $bench [dict create printed $printed cpu $total]
    }
    return $summary
}

# ---------------------------------------------------------------------------
# CPU time of a process
# ---------------------------------------------------------------------------

# One line of /proc/PID/stat. The command name may hold spaces and
# brackets, so the fields are counted from the last closing bracket. what is
# self (user and system time), children (of the finished children waited
# for) or all.
proc ::decflash::stat_cpu_seconds {text what} {
    set close [string last ) $text]
    if {$close < 0} {
        return -code error "not a process stat line"
    }
    set fields [regexp -all -inline {\S+} [string range $text $close+1 end]]
    if {[llength $fields] < 15} {
        return -code error "a process stat line with [llength $fields] fields after its name"
    }
    lassign [lrange $fields 11 14] user system child_user child_system
    foreach value [list $user $system $child_user $child_system] {
        if {![string is entier -strict $value]} {
            return -code error "clock ticks '$value' are not a count"
        }
    }
    switch -- $what {
        self     {set ticks [expr {$user + $system}]}
        children {set ticks [expr {$child_user + $child_system}]}
        all      {set ticks [expr {$user + $system + $child_user + $child_system}]}
        default  {return -code error "'$what' is not self, children or all"}
    }
    expr {$ticks / 100.0}
}

proc ::decflash::cpu_seconds {process what} {
    set text [decflash::read_text /proc/$process/stat]
    stat_cpu_seconds $text $what
}
