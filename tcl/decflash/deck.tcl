# ---------------------------------------------------------------------------
# deck.tcl    converter decks built from the ramp deck's text
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export converter_deck converter_supply
}

# The ramp deck's body behind the sign-off header and netlist, for a command
# bench that runs it in its own folder. The core include and $ROOT become
# absolute. edits is a list of pairs: a regular expression that must match
# exactly one line of the body, and the text that replaces that line. The
# pattern {^\.control} replaces the whole control block up to .endc.
proc ::decflash::converter_deck {text root header netlist {edits {}}} {
    set lines [split $text \n]
    if {![string match {\**} [lindex $lines 0]]} {
        return -code error "the deck does not start with a title line"
    }
    set title [lindex $lines 0]

    set body {}
    set includes 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\S*core\.spice\s*$} $line]} {
            set line ".include \"[file join $root spice core.spice]\""
            incr includes
        }
        lappend body $line
    }
    if {$includes != 1} {
        return -code error "the deck includes core.spice $includes times, not once"
    }

    foreach {pattern replacement} $edits {
        set found [lsearch -all -regexp $body $pattern]
        if {[llength $found] != 1} {
            return -code error "'$pattern' matches [llength $found] lines, not one"
        }
        set first [lindex $found 0]
        set last $first
        if {$pattern eq {^\.control}} {
            set last [lsearch -start $first -regexp $body {^\.endc}]
            if {$last < 0} {
                return -code error "the control block has no .endc"
            }
        }
        set body [lreplace $body $first $last {*}[split $replacement \n]]
    }

    set body [join $body \n]
    if {[string first {$ROOT} $body] < 0} {
        return -code error "the deck does not name the d_cosim library under \$ROOT"
    }
    set body [string map [list {$ROOT} $root] $body]
    join [list $title ".include \"$header\"" ".include \"$netlist\"" $body ".end"] \n
}

# Runs ngspice on deck in folder, its output in log. A non-zero exit or any
# error line in the log fails.
proc ::decflash::spice_batch {folder deck log} {
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh \
            $folder $deck $log} message]} {
        return -code error "ngspice failed ($message), see $log"
    }
    spice_log_errors $log
}

# Fails on the first line of an ngspice log that reports an error, or on a
# log that is not there.
proc ::decflash::spice_log_errors {log} {
    variable spice_errors
    set text [decflash::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase -- $spice_errors $line]} {
            return -code error "ngspice: [string trim $line], see $log"
        }
    }
}

# The supply of a converter bench's run, once the folder, header, netlist
# and supply that signoff sets are all there.
proc ::decflash::converter_supply {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            return -code error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < 10)} {
        return -code error "SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    return $vdd
}
