# ---------------------------------------------------------------------------
# deck.test    converter decks from the ramp deck's text
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require decflash

set text [join {
    {* ramp.sp    a short deck}
    {.include ../spice/core.spice}
    {VINP INPS 0 pwl(0 0.69 1u 1.11)}
    {.model cal_logic d_cosim simulation="$ROOT/build/lib.so"}
    {.control}
    {tran 1n 1u}
    {.endc}
} \n]

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test deck-1.1 {header, netlist and absolute core come before the body} -body {
    lrange [split [decflash::converter_deck $text /top /h.spice /n.spice] \n] 0 4
} -result {{* ramp.sp    a short deck} {.include "/h.spice"} {.include "/n.spice"} {.include "/top/spice/core.spice"} {VINP INPS 0 pwl(0 0.69 1u 1.11)}}

test deck-1.2 {$ROOT is made absolute and the deck ends} -body {
    set lines [split [decflash::converter_deck $text /top /h.spice /n.spice] \n]
    list [lindex $lines 5] [lindex $lines end]
} -result {{.model cal_logic d_cosim simulation="/top/build/lib.so"} .end}

test deck-1.3 {a line and the control block are replaced} -body {
    set deck [decflash::converter_deck $text /top /h.spice /n.spice \
        [list {^VINP} "VINP INPS 0 0.7" {^\.control} ".control\nop\n.endc"]]
    lrange [split $deck \n] 4 8
} -result {{VINP INPS 0 0.7} {.model cal_logic d_cosim simulation="/top/build/lib.so"} .control op .endc}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test deck-2.1 {no title line fails} -body {
    decflash::converter_deck [string range $text 2 end] /top /h /n
} -returnCodes error -result {the deck does not start with a title line}

test deck-2.2 {a pattern that matches no line fails} -body {
    decflash::converter_deck $text /top /h /n {{^VINN} "VINN INNS 0 1.1"}
} -returnCodes error -result {'^VINN' matches 0 lines, not one}

test deck-2.3 {a pattern that matches several lines fails} -body {
    decflash::converter_deck $text /top /h /n {{^[.]} "x"}
} -returnCodes error -match glob -result {*matches 4 lines, not one}

test deck-2.4 {a control block without its end fails} -body {
    decflash::converter_deck [string map {.endc {}} $text] /top /h /n {{^\.control} "x"}
} -returnCodes error -result {the control block has no .endc}

test deck-2.5 {no core include fails} -body {
    decflash::converter_deck [string map {core.spice other.spice} $text] /top /h /n
} -returnCodes error -result {the deck includes core.spice 0 times, not once}

# ---------------------------------------------------------------------------
# Batch runs
# ---------------------------------------------------------------------------

proc write_deck {name text} {
    set folder [file join [temporaryDirectory] spice_batch]
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test deck-3.1 {a deck that runs leaves its output in the log} -body {
    set deck [write_deck divider "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end"]
    set log [file rootname $deck].log
    decflash::spice_batch [file dirname $deck] $deck $log
    set text [decflash::read_text $log]
    regexp {v\(b\) = ([-+0-9.e]+)} $text -> value
    format %.4f $value
} -result 0.7500

test deck-3.2 {an error line in the log fails} -body {
    set deck [write_deck missing "* missing\n.include nowhere.spice\n.control\nop\n.endc\n.end"]
    decflash::spice_batch [file dirname $deck] $deck [file rootname $deck].log
} -returnCodes error -match glob -result {ngspice*}

test deck-3.3 {a clean log passes the error check} -body {
    set path [file join [temporaryDirectory] spice_batch clean.log]
    set channel [open $path w]
    puts $channel "Circuit: divider\nv(b) = 7.5e-01"
    close $channel
    decflash::spice_log_errors $path
} -result {}

test deck-3.4 {an error line in a log written beside the bench fails} -body {
    set path [file join [temporaryDirectory] spice_batch error.log]
    set channel [open $path w]
    puts $channel "Circuit: ramp\nError: no such vector ramp\n"
    close $channel
    decflash::spice_log_errors $path
} -returnCodes error -match glob -result {ngspice: Error: no such vector ramp, see *}

test deck-3.5 {a log that is not there fails} -body {
    decflash::spice_log_errors [file join [temporaryDirectory] spice_batch nolog.log]
} -returnCodes error -match glob -result {*nolog.log: no such file}

# Runs converter_supply with the four names set as given; - leaves one out.
proc supply_with {folder header netlist vdd} {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} value \
            [list $folder $header $netlist $vdd] {
        unset -nocomplain env($name)
        if {$value ne "-"} {
            set env($name) $value
        }
    }
    set code [catch {decflash::converter_supply} result]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        unset -nocomplain env($name)
    }
    array set env $saved
    return -code $code $result
}

test supply-1.1 {the supply comes back when all four are set} -body {
    supply_with /run /h.spice /n.spice 1.7
} -result 1.7

test supply-1.2 {a name that is not set fails, naming it} -body {
    supply_with /run - /n.spice 1.7
} -returnCodes error -result {SIGNOFF_HEADER is not set}

test supply-1.3 {an empty name fails as one not set} -body {
    supply_with /run /h.spice "" 1.7
} -returnCodes error -result {SIGNOFF_NETLIST is not set}

test supply-1.4 {a supply that is not a number fails} -body {
    supply_with /run /h.spice /n.spice 1.7V
} -returnCodes error -result {SIGNOFF_VDD '1.7V' is not a supply voltage}

test supply-1.5 {a supply of ten volts or more fails} -body {
    supply_with /run /h.spice /n.spice 18
} -returnCodes error -result {SIGNOFF_VDD '18' is not a supply voltage}

cleanupTests
