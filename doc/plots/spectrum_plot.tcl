# ---------------------------------------------------------------------------
# spectrum_plot.tcl    output spectrum of the model's 23 MHz record
# ---------------------------------------------------------------------------
# usage: tclsh doc/plots/spectrum_plot.tcl MODEL_RECORD LABEL OUTPUT.png
#
# Reads the model bench's sine record, takes the codes after the stimulus
# starts, and plots their DFT (rectangular window: the record is coherent)
# in dB below the fundamental.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require decflash

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/plots/spectrum_plot.tcl MODEL_RECORD LABEL OUTPUT.png"
    exit 2
}
lassign $argv record label output
set output [file normalize $output]
set rate 50e6
set work [file join $root build plots spectrum]
file delete -force $work
file mkdir $work

proc fail {message} {
    puts stderr "spectrum_plot: $message"
    exit 1
}

if {[catch {decflash::model::record_codes [decflash::model::read_record $record]} samples]} {
    fail $samples
}
set codes [dict get $samples codes]
set count [llength $codes]
set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]

# ---------------------------------------------------------------------------
# DFT
# ---------------------------------------------------------------------------

set pi [expr {acos(-1)}]
set powers {}
for {set bin 1} {$bin <= $count / 2} {incr bin} {
    set real 0.0
    set imaginary 0.0
    set step [expr {2.0 * $pi * $bin / $count}]
    set n 0
    foreach code $codes {
        set value [expr {$code - $mean}]
        set real [expr {$real + $value * cos($step * $n)}]
        set imaginary [expr {$imaginary - $value * sin($step * $n)}]
        incr n
    }
    lappend powers [expr {$real * $real + $imaginary * $imaginary}]
}
set peak [tcl::mathfunc::max {*}$powers]
set fundamental [expr {[lsearch -exact -real $powers $peak] + 1}]

set channel [open [file join $work spectrum.dat] w]
set bin 1
foreach power $powers {
    set level [expr {$power > 0 ? 10.0 * log10($power / $peak) : -150.0}]
    puts $channel "[expr {$bin * $rate / $count / 1e6}] [expr {max($level, -120.0)}]"
    incr bin
}
close $channel

set plot [open [file join $work spectrum.gp] w]
puts $plot "set terminal pngcairo size 640,420 font 'sans,10'
set output '$output'
set title '$label, [expr {$count}] samples, fundamental at [format %.3f [expr {$fundamental * $rate / $count / 1e6}]] MHz'
set grid
set xlabel 'Frequency (MHz)'
set ylabel 'dB below the fundamental'
set xrange \[0:25\]
set yrange \[-100:5\]
plot '$work/spectrum.dat' with lines notitle"
close $plot
if {[catch {exec gnuplot [file join $work spectrum.gp] 2>@1} log]} {
    fail "gnuplot failed:\n$log"
}
puts "spectrum_plot: wrote $output, fundamental in bin $fundamental"
