# ---------------------------------------------------------------------------
# merge_extracted.tcl    extracted slice merged, and the link's latches
# ---------------------------------------------------------------------------

lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require decflash

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh merge_extracted.tcl EXTRACTED MERGED LINK_LATCHES"
    exit 2
}
lassign $argv source target link_target

# Link tap k takes slice latch k, which sits at the same place in its string.
if {[catch {
    set channel [open $source]
    set text [read $channel]
    close $channel
    lassign [decflash::merge_parallel $text] merged dropped
    set link {}
    foreach k {1 2 3} {
        set ports [dict create tp$k TP$k tn$k TN$k Q$k Q$k CLK CLK VDD VDD VSS VSS]
        lappend link "* tap $k" [decflash::latch_wiring $merged xl${k}_ l${k}_ $ports VSS]
    }
    set link [join $link \n]
} message]} {
    puts stderr "merge_extracted: $source: $message"
    exit 1
}

set channel [open $target w]
puts $channel "* written by layout/merge_extracted.tcl from $source"
puts -nonewline $channel $merged
close $channel

set channel [open $link_target w]
puts $channel "* written by layout/merge_extracted.tcl from $source"
puts $channel ".subckt decflash_link_latches VDD VSS TP1 TP2 TP3 TN1 TN2 TN3 CLK Q1 Q2 Q3"
puts $channel $link
puts $channel ".ends decflash_link_latches"
close $channel

set count [regexp -all -line {^[xX]} $merged]
puts "merge_extracted: $count instances, $dropped dummies left out,\
    [regexp -all -line {^[xX]} $link] in the link's latches"
