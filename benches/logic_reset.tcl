# ---------------------------------------------------------------------------
# logic_reset.tcl    unknown outputs of decflash_cal after reset
# ---------------------------------------------------------------------------

namespace eval ::logic_reset {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench [file join $root tests rtl decflash_cal_reset_tb.sv]
}
lappend auto_path [file join $::logic_reset::root tcl]
package require decflash

# Synthesised sources, then the simulation models, as rtl/rules.mk lists them
proc ::logic_reset::sources {} {
    variable root
    set lists [decflash::rtl_files $root]
    lmap path [concat [dict get $lists sources] [dict get $lists models]] {
        file join $root $path
    }
}

# Reads the testbench's log: the count of output bits ever unknown, and the
# bits themselves.
proc ::logic_reset::parse_log {text} {
    if {![regexp -line {^reset_test_end$} $text]} {
        return -code error "the testbench did not finish"
    }
    set counts [regexp -all -inline -line {^unknown_bits (\d+)$} $text]
    if {[llength $counts] != 2} {
        return -code error "the testbench printed [expr {[llength $counts] / 2}] counts, not 1"
    }
    set count [lindex $counts 1]
    set bits [regexp -all -inline -line {^unknown_output (\d+)$} $text]
    if {[llength $bits] != 2 * $count} {
        return -code error "the testbench counted $count unknown outputs and listed [expr {[llength $bits] / 2}]"
    }
    return $count
}

# Compiles the sources with the reset testbench in folder, runs it, and
# returns the count of unknown outputs. Any Icarus failure is an error.
proc ::logic_reset::count_unknown {sources folder} {
    variable bench
    file mkdir $folder
    set binary [file join $folder decflash_cal_reset_tb.vvp]
    set log [file join $folder decflash_cal_reset_tb.log]
    file delete $binary $log
    if {[catch {exec iverilog -g2012 -Wno-timescale -o $binary {*}$sources $bench \
            > [file join $folder iverilog.log] 2>@1}]} {
        return -code error "iverilog failed, see [file join $folder iverilog.log]"
    }
    if {[catch {exec vvp -n $binary > $log 2>@1}]} {
        return -code error "vvp failed, see $log"
    }
    set text [decflash::read_text $log]
    parse_log $text
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

if {[info exists ::argv0] &&
        [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        puts stderr "logic_reset: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        logic_reset::count_unknown [logic_reset::sources] \
            [file join $::env(SIGNOFF_DIR) logic_reset]
    } count]} {
        puts stderr "logic_reset: $count"
        exit 1
    }
    puts "unknown_outputs = $count"
    exit 0
}
