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

# ---------------------------------------------------------------------------
# Link latches
# ---------------------------------------------------------------------------

set latch_ports [dict create tp1 TP1 tn1 TN1 Q1 Q1 CLK CLK VDD VDD VSS VSS]

test wiring-1.1 {latch 1's MOSFETs renamed, latch 2 and the string left out} -body {
    set text [decflash::latch_wiring [read_case latch_wiring.spice] xl1_ l1_ $latch_ports VSS]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^X}] {lrange $line 0 4}
} -result {{X1 l1_xp TP1 l1_tail VSS} {X2 l1_xn TN1 l1_tail VSS} {X3 Q1 l1_qb VDD VDD}}

test wiring-1.2 {capacitors to other slice nets go to ground, the string's own stay out} -body {
    set text [decflash::latch_wiring [read_case latch_wiring.spice] xl1_ l1_ $latch_ports VSS]
    lsearch -all -inline -regexp [split $text \n] {^C}
} -result {{Cw0_l1 l1_xp TP1 1.5e-16} {Cw1_l1 l1_xn VSS 2e-16} {Cw3_l1 l1_qb VSS 3e-17} {Cw4_l1 l1_xp VSS 4e-16}}

test wiring-1.3 {the second latch takes its own devices and its share of a shared capacitor} -body {
    set ports [dict create tp2 TP2 VSS VSS]
    split [decflash::latch_wiring [read_case latch_wiring.spice] xl2_ l2_ $ports VSS] \n
} -result {{X4 l2_xp TP2 l2_tail VSS sky130_fd_pr__nfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=0.3 nf=1} {Cw3_l2 VSS l2_xp 3e-17}}

test wiring-2.1 {a MOSFET on a net that is no port fails} -body {
    decflash::latch_wiring [read_case latch_wiring.spice] xl1_ l1_ [dict create tp1 TP1 tn1 TN1 VSS VSS] VSS
} -returnCodes error -result {X3: net Q1 is neither in the latch nor a port}

test wiring-2.2 {a prefix with no MOSFET fails} -body {
    decflash::latch_wiring [read_case latch_wiring.spice] xl3_ l3_ $latch_ports VSS
} -returnCodes error -result {no MOSFET on a net named xl3_*}

test wiring-2.3 {a garbled capacitor line fails} -body {
    decflash::latch_wiring "X1 xl1_a g s VSS nfet w=1 l=1\nCw0 xl1_a 1e-15" xl1_ l1_ \
        [dict create g G s S VSS VSS] VSS
} -returnCodes error -result {capacitor line 'Cw0 xl1_a 1e-15' is not 'name net net value'}

cleanupTests
