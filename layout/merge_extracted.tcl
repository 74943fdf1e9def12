# ---------------------------------------------------------------------------
# merge_extracted.tcl    extracted slice with parallel fingers merged
# ---------------------------------------------------------------------------

lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require decflash

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh merge_extracted.tcl EXTRACTED MERGED"
    exit 2
}
lassign $argv source target

if {[catch {
    set channel [open $source]
    set text [read $channel]
    close $channel
    lassign [decflash::merge_parallel $text] merged dropped
} message]} {
    puts stderr "merge_extracted: $source: $message"
    exit 1
}

set channel [open $target w]
puts $channel "* written by layout/merge_extracted.tcl from $source"
puts -nonewline $channel $merged
close $channel

set count [regexp -all -line {^[xX]} $merged]
puts "merge_extracted: $count instances, $dropped dummies left out"
