# ---------------------------------------------------------------------------
# logic_reset.test    reset bench against planted unknowns
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tcl tests logic_reset]
file delete -force $scratch
file mkdir $scratch
source [file join $root benches logic_reset.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# A copy of the logic under build/ with one edit, in place of rtl/decflash_cal.sv
# in the bench's source list.
proc planted_sources {name pattern replacement} {
    set source [file join $::root rtl decflash_cal.sv]
    set text [decflash::read_text $source]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "pattern '$pattern' matched no line once"
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    set copy [file join $folder decflash_cal.sv]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    lmap path [logic_reset::sources] {
        expr {[file tail $path] eq "decflash_cal.sv" ? $copy : $path}
    }
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

test logic_reset-1.1 {the shipped logic has no unknown output after reset} -body {
    logic_reset::count_unknown [logic_reset::sources] [file join $scratch clean]
} -result 0

test logic_reset-1.2 {trim registers without reset leave all 45 trim bits unknown} -body {
    logic_reset::count_unknown \
        [planted_sources no_code_reset {^\s*code\s*<= \{CHANNELS\{START_CODE\}\};$} ""] \
        [file join $scratch no_code_reset]
} -result 45

test logic_reset-1.3 {done register without reset is caught} -body {
    set count [logic_reset::count_unknown \
        [planted_sources no_settled_reset {^\s*settled\s*<= 1'b0;$} ""] \
        [file join $scratch no_settled_reset]]
    expr {$count > 0}
} -result 1

test logic_reset-2.1 {a source that Icarus rejects fails} -body {
    logic_reset::count_unknown \
        [planted_sources syntax {^\s*assign cal  = !finished;$} "assign cal = ;"] \
        [file join $scratch syntax]
} -returnCodes error -match glob -result {iverilog failed, see *}

test logic_reset-2.2 {a log without its end line fails} -body {
    logic_reset::parse_log "unknown_bits 0\n"
} -returnCodes error -result {the testbench did not finish}

test logic_reset-2.3 {a count that disagrees with the listed bits fails} -body {
    logic_reset::parse_log "unknown_bits 2\nunknown_output 5\nreset_test_end\n"
} -returnCodes error -result {the testbench counted 2 unknown outputs and listed 1}

test logic_reset-2.4 {a log with two counts fails} -body {
    logic_reset::parse_log "unknown_bits 0\nunknown_bits 0\nreset_test_end\n"
} -returnCodes error -result {the testbench printed 2 counts, not 1}

cleanupTests
