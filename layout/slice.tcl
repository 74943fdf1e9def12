# ----------------------------------------------------------------------------
# slice.tcl    decflash_slice layout from the kit's device generators
# ----------------------------------------------------------------------------

# The script runs itself once under catch, so that any error ends Magic with
# a failure instead of leaving it at a prompt.
if {![info exists slice_running]} {
    set slice_running 1
    if {[catch {uplevel #0 [list source [info script]]} message]} {
        puts stderr "slice.tcl: $message"
        exit 1
    }
    quit -noprompt
}

# ============================================================================
# Device sizes
# ============================================================================
# model, total W, L and nf as in the schematic; a finger is W/nf wide

set size {
    XPRE/XRL1   {res_high_po_0p35   0.35  6.2   1}
    XPRE/XRL2   {res_high_po_0p35   0.35  6.2   1}
    XPRE/XM1    {nfet_01v8_lvt      32    0.5   8}
    XPRE/XM2    {nfet_01v8_lvt      32    0.5   8}
    XPRE/XM3    {nfet_01v8_lvt      32    0.5   8}
    XPRE/XM4    {nfet_01v8_lvt      32    0.5   8}
    XPRE/XM5    {nfet_01v8          18    1     2}
    XPRE/XM6    {nfet_01v8          234   1     24}
    XPRE/XM7    {nfet_01v8          234   1     24}
    XPRE/XM52   {nfet_01v8_lvt      128   0.5   8}
    XPRE/XM10   {nfet_01v8          3     1     1}
    XPRE/XM11   {nfet_01v8          6     1     2}
    XPRE/XM12   {nfet_01v8          12    1     4}
    XPRE/XM13   {nfet_01v8          24    1     8}
    XPRE/XM14   {nfet_01v8          48    1     16}
    XPRE/XM15   {nfet_01v8          1.5   1     1}
    XPRE/XM20   {nfet_01v8          0.42  0.15  1}
    XPRE/XM21   {nfet_01v8          0.42  0.15  1}
    XPRE/XM22   {nfet_01v8          0.42  0.15  1}
    XPRE/XM23   {nfet_01v8          0.42  0.15  1}
    XPRE/XM24   {nfet_01v8          0.42  0.15  1}
    XPRE/XM25   {nfet_01v8          0.42  0.15  1}
    XPRE/XM26   {nfet_01v8          0.84  0.15  1}
    XPRE/XM27   {nfet_01v8          0.84  0.15  1}
    XPRE/XM28   {nfet_01v8          1.68  0.15  1}
    XPRE/XM29   {nfet_01v8          1.68  0.15  1}
    XPRE/XM30   {nfet_01v8          0.42  0.15  1}
    XPRE/XM31   {pfet_01v8          0.84  0.15  1}
    XPRE/XM32   {nfet_01v8          0.42  0.15  1}
    XPRE/XM33   {pfet_01v8          0.84  0.15  1}
    XPRE/XM34   {nfet_01v8          0.42  0.15  1}
    XPRE/XM35   {pfet_01v8          0.84  0.15  1}
    XPRE/XM36   {nfet_01v8          0.42  0.15  1}
    XPRE/XM37   {pfet_01v8          0.84  0.15  1}
    XPRE/XM38   {nfet_01v8          0.42  0.15  1}
    XPRE/XM39   {pfet_01v8          0.84  0.15  1}
    XPRE/XM40   {nfet_01v8          1     0.15  1}
    XPRE/XM41   {pfet_01v8          2     0.15  1}
    XPRE/XM42   {nfet_01v8_lvt      16    0.15  2}
    XPRE/XM43   {pfet_01v8_lvt      24    0.35  4}
    XPRE/XM44   {nfet_01v8_lvt      2     0.15  1}
    XPRE/XM45   {pfet_01v8_lvt      4     0.35  1}
    XPRE/XM46   {nfet_01v8_lvt      16    0.15  2}
    XPRE/XM47   {pfet_01v8_lvt      24    0.35  4}
    XPRE/XM48   {nfet_01v8_lvt      2     0.15  1}
    XPRE/XM49   {pfet_01v8_lvt      4     0.35  1}
    XPRE/XM50   {nfet_01v8          0.42  0.15  1}
    XPRE/XM51   {nfet_01v8          0.42  0.15  1}
    XSTR/XRP1   {res_high_po_0p35   0.35  5.63  1}
    XSTR/XRP2   {res_high_po_0p35   0.35  5.30  1}
    XSTR/XRP3   {res_high_po_0p35   0.35  5.30  1}
    XSTR/XRP4   {res_high_po_0p35   0.35  5.63  1}
    XSTR/XRN1   {res_high_po_0p35   0.35  5.63  1}
    XSTR/XRN2   {res_high_po_0p35   0.35  5.30  1}
    XSTR/XRN3   {res_high_po_0p35   0.35  5.30  1}
    XSTR/XRN4   {res_high_po_0p35   0.35  5.63  1}
    XL/XM1      {nfet_01v8          0.42  0.15  1}
    XL/XM2      {pfet_01v8          0.84  0.15  1}
    XL/XM3      {nfet_01v8          0.5   0.15  1}
    XL/XM4      {pfet_01v8          1     0.15  1}
    XL/XM5      {nfet_01v8          0.7   0.15  1}
    XL/XM6      {nfet_01v8          3.4   0.3   1}
    XL/XM7      {nfet_01v8          3.4   0.3   1}
    XL/XM8      {nfet_01v8          1.5   0.15  1}
    XL/XM9      {nfet_01v8          1.5   0.15  1}
    XL/XM10     {pfet_01v8          1     0.15  1}
    XL/XM11     {pfet_01v8          1     0.15  1}
    XL/XM12     {pfet_01v8          0.42  0.25  1}
    XL/XM13     {pfet_01v8          0.42  0.25  1}
    XL/XM14     {pfet_01v8          0.42  0.25  1}
    XL/XM15     {pfet_01v8          0.42  0.25  1}
    XL/XM16     {pfet_01v8          0.42  0.15  1}
    XL/XM17     {pfet_01v8          0.42  0.15  1}
    XL/XM18     {nfet_01v8          0.84  0.15  1}
    XL/XM19     {nfet_01v8          0.84  0.15  1}
    XL/XM20     {pfet_01v8          0.42  0.15  1}
    XL/XM21     {pfet_01v8          0.42  0.15  1}
    XL/XM22     {nfet_01v8          0.84  0.15  1}
    XL/XM23     {nfet_01v8          0.84  0.15  1}
}

set ports {VDD VSS VINP VINN REFP REFN CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS
           CLK NEXTP NEXTN OUTP OUTN Q3 Q2 Q1 Q0}

# ============================================================================
# Drawing rules
# ============================================================================
# Pieces sit in rows. Source and drain columns drop on metal2 to metal3
# tracks below their row and gates rise to tracks above it, the other way
# round in a flipped row. A net that spans several track channels gets one
# metal4 column.

set rule(gap)         0.36    ;# diffusion gap between pieces
set rule(well)        1.60    ;# between pmos and other pieces
set rule(apart)       1.00    ;# between nmos and resistors
set rule(track)       0.70    ;# metal3 track pitch
set rule(column)      1.00    ;# metal4 column pitch
set rule(clearance)   0.60    ;# row edge to its first track
set rule(channel)     0.90    ;# between the gate and the drain channels
set rule(overhang)    0.30    ;# track past its last via
set rule(track_gap)   0.40    ;# end to end on one track

set root   [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout]

# ============================================================================
# Paint
# ============================================================================

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# metal1 reaches 0.085 past the cut along the given direction
proc via1 {x y {direction v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$direction eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ============================================================================
# Device pieces
# ============================================================================
# A piece is one generated cell. Its pins are {net x y direction}, relative
# to the cell's origin; "down" pins go to the channel below the row.

proc generate {model parameters} {
    set name [string map {. p} "${model}_[join [dict values $parameters] _]"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set device sky130::sky130_fd_pr__${model}
        set values [dict merge [${device}_defaults] $parameters]
        cellname create $name
        pushstack $name
        ${device}_draw $values
        popstack
    }
    return $name
}

# A flipped row (flip 1) is drawn upside down: gates go to the channel below
# it and sources and drains to the one above.
# A row with flush 1 has its pieces level at the lower edge, which keeps
# every down pin of the row close to the channel below it.
proc row {name {flip 0} {flush 0}} {
    global rows floor
    lappend floor $name
    set rows($name) [dict create pieces {} flip $flip flush $flush]
}

proc add_piece {row piece} {
    global rows
    if {[dict get $rows($row) flip] && [dict exists $piece low]} {
        set pins {}
        foreach pin [dict get $piece pins] {
            lassign $pin net x y direction bend
            lappend pins [list $net $x [expr {-$y}] \
                [expr {$direction eq "up" ? "down" : "up"}] $bend]
        }
        set low [dict get $piece low]
        dict set piece pins $pins
        dict set piece low [expr {-[dict get $piece high]}]
        dict set piece high [expr {-$low}]
        if {[dict get $piece strap] ne {}} {
            lassign [dict get $piece strap] layer x0 y0 x1 y1
            dict set piece strap [list $layer $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
        }
    }
    dict lappend rows($row) pieces $piece
}

proc count {device fingers} {
    global drawn
    if {![info exists drawn($device)]} {set drawn($device) 0}
    incr drawn($device) $fingers
}

# nets: d, g and s, columns alternating s and d from the left; "rise s"
# takes the source columns to the gate's channel
proc mos {row device nets {fingers 0} {role device}} {
    global size rows
    lassign [dict get $size $device] model width length nf
    if {$fingers == 0} {set fingers $nf}
    set finger_width [expr {double($width) / $nf}]

    # Short gates with several fingers get contacts on alternate sides, so
    # those devices are drawn as single fingers in parallel.
    if {$fingers > 1 && $length < 0.26} {
        for {set i 0} {$i < $fingers} {incr i} {
            mos $row $device $nets 1 $role
        }
        return
    }
    if {$role eq "device"} {count $device $fingers}

    set pmos [string match p* $model]
    set to_contact [expr {$pmos ? 0.32 : 0.275}]
    set centre     [expr {$pmos ? -0.18 : -0.155}]
    set well       [expr {$pmos ? 0.18 : 0.0}]
    set pitch      [expr {$length + 0.29}]
    set bottom     [expr {$centre - $finger_width / 2.0}]
    set top        [expr {$centre + $finger_width / 2.0}]
    set gate_y     [expr {$top + $to_contact}]

    set flip [dict get $rows($row) flip]
    set cell [generate $model [dict create w [on_grid $finger_width] l $length \
        nf $fingers guard 0 topc [expr {!$flip}] botc $flip]]
    set pins {}
    set rise [expr {[dict exists $nets rise] ? [dict get $nets rise] : ""}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x    [expr {($k - $fingers / 2.0) * $pitch}]
        set role [expr {$k % 2 ? "d" : "s"}]
        set net  [dict get $nets $role]
        if {$role eq $rise} {
            lappend pins [list $net $x [expr {$top - 0.16}] up]
        } else {
            lappend pins [list $net $x [expr {$bottom + 0.16}] down]
        }
    }
    set first [expr {(0.5 - $fingers / 2.0) * $pitch}]
    set last  [expr {-$first}]
    lappend pins [list [dict get $nets g] $first $gate_y up h]

    set edge [expr {$fingers / 2.0 * $pitch + 0.145}]
    add_piece $row [dict create cell $cell kind [expr {$pmos ? "p" : "n"}] \
        left -$edge right $edge low [expr {$bottom - 0.13 - $well}] \
        high [expr {$gate_y + 0.165}] \
        pins $pins \
        strap [list metal1 [expr {$first - 0.145}] [expr {$gate_y - 0.115}] \
                           [expr {$last + 0.145}]  [expr {$gate_y + 0.115}]]]
}

# nets: the upper end, then the lower end
proc res {row device upper lower {role device}} {
    global size
    lassign [dict get $size $device] model width length
    if {$role eq "device"} {count $device 1}
    set cell [generate $model [dict create l $length guard 0]]
    set pin [expr {$length / 2.0 + 2.05 - 0.16}]
    add_piece $row [dict create cell $cell kind r left -0.635 right 0.635 \
        low [expr {-$length / 2.0 - 2.28}] high [expr {$length / 2.0 + 2.28}] \
        pins [list [list $upper 0 $pin up] [list $lower 0 -$pin down]] strap {}]
}

# substrate tap beside nmos (n) or resistors (r), well tap beside pmos (p)
proc tap {row kind} {
    set pmos [expr {$kind eq "p"}]
    set net  [expr {$pmos ? "VDD" : "VSS"}]
    set name [expr {$pmos ? "ntap" : "ptap"}]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        rect [expr {$pmos ? "nsd" : "psd"}] -0.205 -0.5 0.205 0.5
        rect [expr {$pmos ? "nsc" : "psc"}] -0.085 -0.38 0.085 0.38
        rect locali  -0.085 -0.46 0.085 0.46
        rect mcon    -0.085 -0.38 0.085 0.38
        rect metal1  -0.13  -0.44 0.13  0.44
        popstack
    }
    # resistors abut each other, so the tap keeps its own distance
    set margin [expr {$kind eq "r" ? 0.6 : 0.0}]
    add_piece $row [dict create cell $name kind $kind \
        left [expr {-0.205 - $margin}] right [expr {0.205 + $margin}] \
        low [expr {-0.5 - $margin}] high [expr {0.5 + $margin}] \
        pins [list [list $net 0 -0.28 down]] strap {}]
}

# the next piece of row starts level with the end of other, as it stands now
proc align {row other} {
    global rows
    add_piece $row [dict create kind mark other $other \
        index [llength [dict get $rows($other) pieces]] pins {}]
}

# ============================================================================
# Floor plan, bottom to top
# ============================================================================
# Each row starts at x = 0. The quad rows continue with the switches, and
# the string sits among the latch nmos, which are flipped so that their
# inputs meet the preamp outputs in the channel below them.

set floor {}
row tails     0 1
row dac       0 1
row quad_low  0 1
row quad_high 0 1
row latch_n   1
row latch_p

# ============================================================================
# Latches
# ============================================================================
# Each latch is mirrored about its tail: input pair, cross-coupled pairs and
# the two SR halves sit side by side. Latches 0 and 1 are left of the string
# and latches 2 and 3 right of it.

proc latch {k} {
    lassign [lindex {{OUTP OUTN Q0} {TP1 TN1 Q1} {TP2 TN2 Q2} {TP3 TN3 Q3}} $k] inp inn q
    set n L$k.

    tap latch_n n
    mos latch_n XL/XM1  [list d ${n}clkb g CLK        s VSS]
    mos latch_n XL/XM19 [list d ${n}sq   g ${n}outn   s VSS]
    mos latch_n XL/XM18 [list d $q       g ${n}qb     s ${n}sq]
    mos latch_n XL/XM8  [list d ${n}outn g ${n}outp   s ${n}xp]
    mos latch_n XL/XM6  [list d ${n}xp   g $inp       s ${n}tail]
    mos latch_n XL/XM5  [list d ${n}tail g ${n}clki   s VSS]
    mos latch_n XL/XM7  [list d ${n}tail g $inn       s ${n}xn]
    mos latch_n XL/XM9  [list d ${n}xn   g ${n}outn   s ${n}outp]
    mos latch_n XL/XM22 [list d ${n}sqb  g $q         s ${n}qb]
    mos latch_n XL/XM23 [list d VSS      g ${n}outp   s ${n}sqb]
    mos latch_n XL/XM3  [list d VSS      g ${n}clkb   s ${n}clki]

    tap latch_p p
    mos latch_p XL/XM2  [list d ${n}clkb g CLK        s VDD]
    mos latch_p XL/XM16 [list d $q       g ${n}outn   s VDD]
    mos latch_p XL/XM17 [list d VDD      g ${n}qb     s $q]
    mos latch_p XL/XM12 [list d ${n}outn g ${n}clki   s VDD]
    mos latch_p XL/XM14 [list d ${n}xp   g ${n}clki   s VDD]
    mos latch_p XL/XM10 [list d ${n}outn g ${n}outp   s VDD]
    mos latch_p XL/XM11 [list d VDD      g ${n}outn   s ${n}outp]
    mos latch_p XL/XM15 [list d VDD      g ${n}clki   s ${n}xn]
    mos latch_p XL/XM13 [list d VDD      g ${n}clki   s ${n}outp]
    mos latch_p XL/XM21 [list d ${n}qb   g $q         s VDD]
    mos latch_p XL/XM20 [list d VDD      g ${n}outp   s ${n}qb]
    mos latch_p XL/XM4  [list d VDD      g ${n}clkb   s ${n}clki]
}

latch 0
latch 1
tap latch_n n
tap latch_p p

# ============================================================================
# Interpolation string and loads
# ============================================================================
# Between latches 1 and 2. Outer and inner segments alternate between the
# two sides, with a dummy of the neighbour's length at each end and between
# the loads and the string. The row is flipped, so the first net of each
# resistor faces the channel below, with the preamp outputs.

tap latch_n r
res latch_n XPRE/XRL1 VSS  VSS dummy
res latch_n XPRE/XRL1 OUTP VDD
res latch_n XPRE/XRL2 OUTN VDD
res latch_n XPRE/XRL2 VSS  VSS dummy
res latch_n XSTR/XRP1 OUTP TP1
res latch_n XSTR/XRN1 OUTN TN1
res latch_n XSTR/XRP2 TP2  TP1
res latch_n XSTR/XRN2 TN2  TN1
res latch_n XSTR/XRP3 TP2  TP3
res latch_n XSTR/XRN3 TN2  TN3
res latch_n XSTR/XRP4 NEXTP TP3
res latch_n XSTR/XRN4 NEXTN TN3
res latch_n XSTR/XRN4 VSS  VSS dummy
tap latch_n r

align latch_p latch_n
latch 2
latch 3
tap latch_n n
tap latch_p p

# ============================================================================
# Input quad
# ============================================================================
# Two-finger units in a common centroid over two rows; every device has two
# units in each row, placed symmetrically about the centre. The drain is the
# middle column of a unit, and the tails leave upwards with the gates, so
# the outputs share no channel with them.

set quad [dict create \
    A {XPRE/XM1 {d OUTN g GP   s TAIL1 rise s}} \
    B {XPRE/XM2 {d OUTP g REFP s TAIL1 rise s}} \
    C {XPRE/XM3 {d OUTP g GN   s TAIL2 rise s}} \
    D {XPRE/XM4 {d OUTN g REFN s TAIL2 rise s}}]
set dummy {d VSS g VSS s VSS}

foreach {name order} {quad_low {A B C D D C B A} quad_high {C D A B B A D C}} {
    tap $name n
    mos $name XPRE/XM1 $dummy 2 dummy
    foreach unit $order {
        lassign [dict get $quad $unit] device nets
        mos $name $device $nets 2
    }
    mos $name XPRE/XM1 $dummy 2 dummy
    tap $name n
}

# ============================================================================
# Trim DAC and tails
# ============================================================================
# One row of two-finger units, drain in the middle. The binary bits fill a
# ruler pattern on each side of the centre, where the diode, the LSB, the
# half unit and the halves of bit 1 sit as single fingers.

proc ruler {bits} {
    global size
    foreach device $bits {
        lappend left [expr {[lindex [dict get $size $device] 3] / 4}]
    }
    set total 0
    foreach units $left {incr total $units}
    set order {}
    for {set p 1} {$p <= $total} {incr p} {
        set rank 0
        while {$p % (2 << $rank) == 0} {incr rank}
        if {$rank >= [llength $bits]} {set rank [expr {[llength $bits] - 1}]}
        while {[lindex $left $rank] == 0} {set rank [expr {($rank + 1) % [llength $bits]}]}
        lset left $rank [expr {[lindex $left $rank] - 1}]
        lappend order [lindex $bits $rank]
    }
    return $order
}

set dac_nets [dict create XPRE/XM14 DAC4 XPRE/XM13 DAC3 XPRE/XM12 DAC2 \
    XPRE/XM11 DAC1 XPRE/XM10 DAC0 XPRE/XM15 DACH XPRE/XM5 DIODE]
set side [ruler {XPRE/XM14 XPRE/XM13 XPRE/XM12}]
set centre {XPRE/XM11 XPRE/XM10 XPRE/XM5 XPRE/XM15 XPRE/XM11}

# Substrate taps split each side, to keep every diffusion within the
# latch-up distance of a tap.
proc units {devices {fingers 2}} {
    global dac_nets
    foreach device $devices {
        set nets [list d [dict get $dac_nets $device] g IBIAS s VSS]
        if {$device in {XPRE/XM10 XPRE/XM11 XPRE/XM15}} {
            mos dac $device $nets 1
        } else {
            mos dac $device $nets $fingers
        }
    }
}
set half [expr {[llength $side] / 2}]

tap dac n
mos dac XPRE/XM14 $dummy 1 dummy
units [lrange [lreverse $side] 0 [expr {$half - 1}]]
tap dac n
units [lrange [lreverse $side] $half end]
tap dac n
units $centre
tap dac n
units [lrange $side 0 [expr {[llength $side] - $half - 1}]]
tap dac n
units [lrange $side [expr {[llength $side] - $half}] end]
mos dac XPRE/XM14 $dummy 1 dummy
tap dac n

# The tails alternate in quarter pieces, ABBA twice, with a tap after
# every second piece. The diode's cascode sits between the two halves.
proc tail_pair {devices} {
    global size
    set piece [expr {[lindex [dict get $size XPRE/XM6] 3] / 4}]
    foreach device $devices {
        set tail [expr {$device eq "XM6" ? "TAIL1" : "TAIL2"}]
        mos tails XPRE/$device [list d $tail g IBIAS s VSS] $piece
    }
    tap tails n
}

tap tails n
mos tails XPRE/XM6 $dummy 1 dummy
tail_pair {XM6 XM7}
tail_pair {XM7 XM6}
mos tails XPRE/XM52 {d IBIAS g IBIAS s DIODE}
tap tails n
tail_pair {XM6 XM7}
tail_pair {XM7 XM6}
mos tails XPRE/XM6 $dummy 1 dummy
tap tails n

# ============================================================================
# Trim switches and calibration switches
# ============================================================================
# Each steering pair shares its DAC column, and every other pair is
# mirrored, so that neighbouring pairs meet on the same output and OUTP
# never sits beside OUTN.

tap quad_low n
for {set bit 0} {$bit < 5} {incr bit} {
    set low  XPRE/XM[expr {20 + 2 * $bit}]
    set high XPRE/XM[expr {21 + 2 * $bit}]
    if {$bit % 2 == 0} {
        mos quad_low $low  [list d DAC$bit g TRIM$bit s OUTN]
        mos quad_low $high [list d OUTP    g TB$bit   s DAC$bit]
    } else {
        mos quad_low $high [list d DAC$bit g TB$bit   s OUTP]
        mos quad_low $low  [list d OUTN    g TRIM$bit s DAC$bit]
    }
}
mos quad_low XPRE/XM50 {d DACH g CAL  s OUTP}
mos quad_low XPRE/XM51 {d OUTN g CALB s DACH}
mos quad_low XPRE/XM44 {d REFP g CAL  s GP}
mos quad_low XPRE/XM42 {d VINP g CALB s GP}
mos quad_low XPRE/XM46 {d GN   g CALB s VINN}
mos quad_low XPRE/XM48 {d GN   g CAL  s REFN}
for {set bit 0} {$bit < 5} {incr bit} {
    mos quad_low XPRE/XM[expr {30 + 2 * $bit}] [list d TB$bit g TRIM$bit s VSS]
}
mos quad_low XPRE/XM40 {d CALB g CAL  s VSS}
tap quad_low n

tap quad_high p
for {set bit 0} {$bit < 5} {incr bit} {
    mos quad_high XPRE/XM[expr {31 + 2 * $bit}] [list d TB$bit g TRIM$bit s VDD]
}
mos quad_high XPRE/XM41 {d CALB g CAL  s VDD}
mos quad_high XPRE/XM45 {d REFP g CALB s GP}
mos quad_high XPRE/XM43 {d VINP g CAL  s GP}
mos quad_high XPRE/XM47 {d GN   g CAL  s VINN}
mos quad_high XPRE/XM49 {d GN   g CALB s REFN}
tap quad_high p

# ============================================================================
# Assembly
# ============================================================================

# every device drawn whole, the latch four times
dict for {device entry} $size {
    set expected [expr {[string match XL/* $device] ? 4 : 1} * [lindex $entry 3]]
    if {![info exists drawn($device)] || $drawn($device) != $expected} {
        error "$device: [expr {[info exists drawn($device)] ? $drawn($device) : 0}] fingers drawn, $expected expected"
    }
}

# pieces left to right from x = 0
proc spacing {a b} {
    global rule
    if {$a eq $b} {return [expr {$a eq "r" ? 0 : $rule(gap)}]}
    if {"p" in [list $a $b]} {return $rule(well)}
    return $rule(apart)
}

set width 0
foreach name $floor {
    set x 0
    set kind {}
    set placed {}
    foreach piece [dict get $rows($name) pieces] {
        if {[dict get $piece kind] eq "mark"} {
            set other [lindex [dict get $rows([dict get $piece other]) pieces] \
                [expr {[dict get $piece index] - 1}]]
            set x [expr {max($x, [dict get $other x] + [dict get $other right]) + $rule(well)}]
            set kind {}
            continue
        }
        if {$kind ne {}} {set x [expr {$x + [spacing $kind [dict get $piece kind]]}]}
        set kind [dict get $piece kind]
        dict set piece x [on_grid [expr {$x - [dict get $piece left]}]]
        lappend placed $piece
        set x [expr {[dict get $piece x] + [dict get $piece right]}]
    }
    if {[dict get $rows($name) flush]} {
        set bottom 0
        foreach piece $placed {set bottom [expr {min($bottom, [dict get $piece low])}]}
        set level {}
        foreach piece $placed {
            set shift [on_grid [expr {$bottom - [dict get $piece low]}]]
            set pins {}
            foreach pin [dict get $piece pins] {
                lset pin 2 [expr {[lindex $pin 2] + $shift}]
                lappend pins $pin
            }
            dict set piece pins $pins
            dict set piece low  [expr {[dict get $piece low] + $shift}]
            dict set piece high [expr {[dict get $piece high] + $shift}]
            dict set piece shift $shift
            if {[dict get $piece strap] ne {}} {
                lassign [dict get $piece strap] layer x0 y0 x1 y1
                dict set piece strap [list $layer $x0 [expr {$y0 + $shift}] $x1 [expr {$y1 + $shift}]]
            }
            lappend level $piece
        }
        set placed $level
    }
    dict set rows($name) pieces $placed
    set width [expr {max($width, $x)}]
}

# channels: the nets of each row's down pins and up pins, with their x
foreach name $floor {
    set low 0
    set high 0
    foreach piece [dict get $rows($name) pieces] {
        set low  [expr {min($low,  [dict get $piece low])}]
        set high [expr {max($high, [dict get $piece high])}]
        foreach pin [dict get $piece pins] {
            lassign $pin net x y direction
            set channel $name.$direction
            dict lappend channels($channel) $net [expr {[dict get $piece x] + $x}]
            if {![info exists seen($net)] || $channel ni $seen($net)} {
                lappend seen($net) $channel
            }
        }
    }
    dict set rows($name) low  $low
    dict set rows($name) high $high
}

# One metal4 column for each net in more than one channel, where its tracks
# need the least extension. The supplies choose first, then the signal
# pairs, which keep two columns apart from each other and three from their
# own partner. Each latch's outputs are a quiet signal pair: two columns
# apart, with no other net in a column beside either. A clock, Q or QB
# column beside one output alone gave the latch an offset and a decision
# that depended on the one before (design notes, 1.17).
set signal {OUTP OUTN GP GN TP1 TN1 TP2 TN2 TP3 TN3}
set quiet {}
for {set k 0} {$k < 4} {incr k} {
    lappend signal L$k.outp L$k.outn
    lappend quiet L$k.outp L$k.outn
}
foreach {a b} $signal {
    set partner($a) $b
    set partner($b) $a
}
set order {}
foreach net [lsort [array names seen]] {
    if {[llength $seen($net)] < 2} continue
    set spans {}
    set xs {}
    foreach channel $seen($net) {
        set pins [lsort -real [dict get $channels($channel) $net]]
        lappend spans [list [lindex $pins 0] [lindex $pins end]]
        lappend xs {*}$pins
    }
    set xs [lsort -real $xs]
    set rank [expr {$net in {VDD VSS} ? 0 : $net in $signal ? 1 : 2}]
    lappend order [list $net $rank [expr {[lindex $xs end] - [lindex $xs 0]}] $spans]
}
# The quiet columns' neighbours leave too few within the widest row, so the
# last two columns stand just past it.
set columns [expr {int(floor($width / $rule(column))) + 2}]
foreach item [lsort -integer -index 1 [lsort -real -index 2 $order]] {
    lassign $item net rank extent spans
    set best -1
    for {set k 0} {$k < $columns} {incr k} {
        if {[info exists taken($k)]} continue
        set near 0
        foreach side [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {![info exists taken($side)] || $taken($side) in {VDD VSS}} continue
            if {$net in $quiet || $taken($side) in $quiet} {set near 1}
        }
        foreach other $signal {
            if {$net ni $signal || $other eq $net || ![info exists slot($other)]} continue
            set limit [expr {[info exists partner($net)] && $partner($net) eq $other && $net ni $quiet ? 3 : 2}]
            if {abs($k - $slot($other)) < $limit} {set near 1}
        }
        if {$near} continue
        set x [expr {($k + 0.5) * $rule(column)}]
        set cost 0.0
        foreach span $spans {
            lassign $span a b
            set cost [expr {$cost + max(0.0, $a - $x, $x - $b)}]
        }
        if {$best < 0 || $cost < $best_cost} {
            set best $k
            set best_x $x
            set best_cost $cost
        }
    }
    if {$best < 0} {error "no metal4 column left for $net"}
    set taken($best) $net
    set slot($net) $best
    set column($net) [on_grid $best_x]
}

# Tracks: each net's span in a channel, packed left to right. The signal
# pairs take the tracks next to the row first, then the DAC nodes that the
# switches hang on them. A signal keeps the tracks on either side of it
# empty along its span, which also puts a free track between the two sides
# of a pair; a neighbour at minimum spacing would add more to the preamp
# output than the wire itself.
set loads {DAC0 DAC1 DAC2 DAC3 DAC4 DACH}
foreach channel [lsort [array names channels]] {
    set spans {}
    dict for {net xs} $channels($channel) {
        if {[info exists column($net)]} {lappend xs $column($net)}
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - $rule(overhang)}]
        set x1 [expr {max([lindex $xs end] + $rule(overhang), $x0 + 1.0)}]
        lappend spans [list $net $x0 $x1 [expr {$net in $signal ? 0 : $net in $loads ? 1 : 2}]]
    }
    set used {}
    foreach span [lsort -integer -index 3 [lsort -real -index 1 $spans]] {
        lassign $span net x0 x1 rank
        set lo [expr {$x0 - $rule(track_gap)}]
        set hi [expr {$x1 + $rule(track_gap)}]
        set quiet [expr {$rank == 0}]
        for {set index 0} {1} {incr index} {
            set free 1
            foreach neighbour [expr {$quiet ? [list [expr {$index - 1}] $index [expr {$index + 1}]] : $index}] {
                if {$neighbour < 0 || $neighbour >= [llength $used]} continue
                foreach busy [lindex $used $neighbour] {
                    lassign $busy a b
                    if {$a < $hi && $b > $lo} {set free 0}
                }
            }
            if {$free} break
        }
        while {[llength $used] <= $index + 1} {lappend used {}}
        lset used $index [concat [lindex $used $index] [list [list $lo $hi]]]
        if {$quiet} {
            foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$neighbour >= 0} {
                    lset used $neighbour [concat [lindex $used $neighbour] [list [list $lo $hi]]]
                }
            }
        }
        dict set track($channel) $net [list $index $x0 $x1]
    }
    set count 0
    dict for {net span} $track($channel) {set count [expr {max($count, [lindex $span 0] + 1)}]}
    set tracks($channel) $count
}

# rows and channels stacked upwards
set y 0
foreach name $floor {
    set below [expr {[info exists tracks($name.down)] ? $tracks($name.down) : 0}]
    set base($name.down) $y
    set y [expr {$y + $below * $rule(track) + $rule(clearance)}]
    set centre [on_grid [expr {$y - [dict get $rows($name) low]}]]
    dict set rows($name) y $centre
    set y [expr {$centre + [dict get $rows($name) high] + $rule(clearance)}]
    set above [expr {[info exists tracks($name.up)] ? $tracks($name.up) : 0}]
    set base($name.up) $y
    set y [expr {$y + $above * $rule(track) + $rule(channel)}]
}
set height $y
foreach name $floor {
    set last [lindex [dict get $rows($name) pieces] end]
    puts [format "row %-10s y %7.2f  width %6.2f" $name [dict get $rows($name) y] \
        [expr {[dict get $last x] + [dict get $last right]}]]
}
puts [format "block %.2f x %.2f um, %d metal4 columns of %d" $width $height \
    [array size column] [expr {int(floor($width / $rule(column)))}]]

# track 0 lies next to the row in both channels
proc track_y {channel net} {
    global track tracks base rule
    set index [lindex [dict get $track($channel) $net] 0]
    if {[string match *.down $channel]} {set index [expr {$tracks($channel) - 1 - $index}]}
    return [on_grid [expr {$base($channel) + 0.17 + $index * $rule(track)}]]
}

# ============================================================================
# Drawing
# ============================================================================

proc draw {} {
    global floor rows track column rule ports output

    load slice_pieces
    foreach name $floor {
        set y0 [dict get $rows($name) y]
        foreach piece [dict get $rows($name) pieces] {
            set x0 [dict get $piece x]
            set cell_y [on_grid [expr {$y0 + ([dict exists $piece shift] ? [dict get $piece shift] : 0)}]]
            box values 0 0 0 0
            getcell [dict get $piece cell] child 0 0 parent ${x0}um ${cell_y}um
            set strap [dict get $piece strap]
            if {$strap ne {}} {
                lassign $strap layer a b c d
                rect $layer [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]
            }
            foreach pin [dict get $piece pins] {
                lassign $pin net x y direction bend
                set x [expr {$x0 + $x}]
                set y [expr {$y0 + $y}]
                set to [track_y $name.$direction $net]
                via1 $x $y [expr {$bend eq "h" ? "h" : "v"}]
                rect metal2 [expr {$x - 0.1}] [expr {min($y, $to)}] [expr {$x + 0.1}] [expr {max($y, $to)}]
                via2 $x $to
            }
        }
        # one well for each run of pmos, past the generated wells and the taps
        set run {}
        foreach piece [concat [dict get $rows($name) pieces] {{kind end}}] {
            if {[dict get $piece kind] eq "p"} {
                lappend run $piece
                continue
            }
            if {$run eq {}} continue
            set low 0
            set high 0
            foreach member $run {
                set low  [expr {min($low,  [dict get $member low])}]
                set high [expr {max($high, [dict get $member high])}]
            }
            set first [lindex $run 0]
            set last  [lindex $run end]
            rect nwell [expr {[dict get $first x] + [dict get $first left] - 0.3}] \
                [expr {$y0 + $low - 0.3}] \
                [expr {[dict get $last x] + [dict get $last right] + 0.3}] \
                [expr {$y0 + $high + 0.3}]
            set run {}
        }
    }

    foreach channel [array names track] {
        dict for {net span} $track($channel) {
            lassign $span index x0 x1
            set y [track_y $channel $net]
            rect metal3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
            if {[info exists column($net)]} {
                via3 $column($net) $y
                lappend reach($net) $y
            }
        }
    }
    foreach net [array names reach] {
        set ys [lsort -real $reach($net)]
        set x $column($net)
        rect metal4 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] \
            [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
    }

    # Generated pieces share implant and well edges, so the block is written
    # flat and the implants are merged across piece boundaries.
    flatten decflash_slice
    load decflash_slice

    set index 1
    foreach port $ports {
        if {[info exists reach($port)]} {
            set ys [lsort -real $reach($port)]
            set x $column($port)
            set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
            set layer metal4
        } else {
            foreach channel [array names track] {
                if {[dict exists $track($channel) $port]} break
            }
            lassign [dict get $track($channel) $port] slot x0 x1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [track_y $channel $port]
            set layer metal3
        }
        box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
            [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
        label $port c $layer
        port make $index
        incr index
    }

    file mkdir $output
    cd $output
    save decflash_slice
    gds write decflash_slice
}

draw
