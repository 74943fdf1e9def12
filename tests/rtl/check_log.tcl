# ---------------------------------------------------------------------------
# check_log.tcl    testbench log verdict against listed misses
# ---------------------------------------------------------------------------

namespace eval check_log {}

# Known-miss list
proc check_log::parse_known {text} {
    set known [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "known miss without a reason: $line"
        }
        if {[dict exists $known $name]} {
            error "known miss listed twice: $name"
        }
        dict set known $name $reason
    }
    return $known
}

# Returns {verdict messages}, verdict pass or fail. A log without exactly one
# closing line as its last line, or with a failed count that does not match
# its MISS lines, fails whatever the misses are.
proc check_log::judge {log_text known_text} {
    set messages {}
    if {[catch {parse_known $known_text} known]} {
        return [list fail [list $known]]
    }

    set misses {}
    set closings {}
    set last ""
    foreach line [split $log_text \n] {
        if {[string trim $line] eq ""} continue
        set last $line
        if {[regexp {^MISS (\S+)} $line -> name]} {
            lappend misses $name
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
            lappend closings [list $passed $failed]
        }
    }

    if {[llength $closings] != 1} {
        return [list fail [list "expected one closing line, found [llength $closings]"]]
    }
    lassign [lindex $closings 0] passed failed
    if {![regexp {^\d+ passed, \d+ failed$} $last]} {
        return [list fail [list "closing line is not the last line"]]
    }
    if {$passed + $failed == 0} {
        return [list fail [list "no cases ran"]]
    }
    if {$failed != [llength $misses]} {
        return [list fail [list "closing line counts $failed failed, log has [llength $misses] MISS lines"]]
    }

    set verdict pass
    foreach name $misses {
        if {[dict exists $known $name]} {
            lappend messages "listed miss: $name ([dict get $known $name])"
        } else {
            lappend messages "unlisted miss: $name"
            set verdict fail
        }
    }

    # A listed case that passes must come off the list.
    dict for {name reason} $known {
        if {$name ni $misses} {
            lappend messages "listed case did not miss: $name"
            set verdict fail
        }
    }
    lappend messages "$passed passed, $failed failed, [dict size $known] listed"
    return [list $verdict $messages]
}

proc check_log::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Command line
if {[info exists ::argv0] &&
        [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh check_log.tcl LOG KNOWN_MISSES"
        exit 2
    }
    lassign $::argv log_path known_path
    foreach path [list $log_path $known_path] {
        if {![file readable $path]} {
            puts stderr "check_log: cannot read $path"
            exit 1
        }
    }
    lassign [check_log::judge [check_log::read_file $log_path] \
                 [check_log::read_file $known_path]] verdict messages
    foreach message $messages {
        puts "check_log: $message"
    }
    puts "check_log: $verdict"
    exit [expr {$verdict eq "pass" ? 0 : 1}]
}
