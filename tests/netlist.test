# ---------------------------------------------------------------------------
# netlist.test    merging of extracted fingers
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require decflash

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

# X1 is drawn with its drain on B, so its areas and perimeters cross over.
test merge-1.1 {fingers merged, one drawn reversed, other length kept apart} -body {
    lassign [decflash::merge_parallel [read_case merge_fingers.spice]] text dropped
    lsearch -all -inline -regexp [split $text \n] {^X}
} -result {{X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.75 pd=10.5 as=2.25 ps=13.5 w=6 l=0.5 nf=3} {X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=1 nf=1} {X4 A B VSS sky130_fd_pr__res_high_po_0p35 l=6.2}}

test merge-1.2 {dummies on one net are left out and counted} -body {
    lindex [decflash::merge_parallel [read_case merge_fingers.spice]] 1
} -result 2

test merge-1.3 {capacitors and subcircuit cards pass unchanged} -body {
    set text [lindex [decflash::merge_parallel [read_case merge_fingers.spice]] 0]
    lsearch -all -inline -regexp [split $text \n] {^(C|\.)}
} -result {{.subckt decflash_test A B G VSS} {Cw0 A B 5.5e-15} {Cw1 A VSS 1e-16} {.ends decflash_test}}

test merge-1.4 {a different gate keeps fingers apart} -body {
    set text "X0 A G B VSS nfet w=1 l=1\nX1 A H B VSS nfet w=1 l=1"
    llength [lsearch -all -regexp [split [lindex [decflash::merge_parallel $text] 0] \n] {^X}]
} -result 2

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test merge-2.1 {a garbled width fails} -body {
    decflash::merge_parallel "X0 A G B VSS nfet w=1.2x l=1"
} -returnCodes error -result {X0: w '1.2x' is not a number}

test merge-2.2 {an element of another kind fails} -body {
    decflash::merge_parallel "R1 A B 1k"
} -returnCodes error -result {unexpected line 'R1 A B 1k'}

test merge-2.3 {a MOSFET with three nets fails} -body {
    decflash::merge_parallel "X0 A G B nfet w=1 l=1"
} -returnCodes error -result {X0: a MOSFET needs four nets, not 3}

test merge-2.4 {a MOSFET without its width fails} -body {
    decflash::merge_parallel "X0 A G B VSS nfet l=1"
} -returnCodes error -result {X0: no w}

test merge-2.5 {a continuation line first fails} -body {
    decflash::merge_parallel "+ w=1"
} -returnCodes error -result {continuation line first}

cleanupTests
