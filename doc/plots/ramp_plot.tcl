# ---------------------------------------------------------------------------
# ramp_plot.tcl    transfer curve, DNL and INL from a transistor ramp
# ---------------------------------------------------------------------------
# usage: tclsh doc/plots/ramp_plot.tcl RAMP_RUN_FOLDER VDD LABEL OUTPUT.png
#
# Reads ramp.dat that the ramp bench left in its run folder, takes the
# conversions as the ramp's post script does, and plots them with gnuplot.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require decflash

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh doc/plots/ramp_plot.tcl RAMP_RUN_FOLDER VDD LABEL OUTPUT.png"
    exit 2
}
lassign $argv run_folder vdd label output
set output [file normalize $output]
set lsb 0.025
set work [file join $root build plots ramp]
file delete -force $work
file mkdir $work

proc fail {message} {
    puts stderr "ramp_plot: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------

set columns [list time clk rst_n done vin {*}[decflash::latch_names]]
if {[catch {
    set table [decflash::read_table [file join $run_folder ramp.dat] $columns]
    set samples [decflash::ramp_latch_samples $table $vdd]
} message]} {
    fail $message
}
set inputs [dict get $samples inputs]
set codes {}
set index 0
foreach input $inputs {
    set code 0
    for {set k 0} {$k < 31} {incr k} {
        incr code [lindex [dict get $samples bits therm$k] $index]
    }
    lappend codes $code
    incr index
}
set transitions [decflash::histogram_transitions $codes $inputs 32]
set linearity [decflash::dnl_inl $transitions]

set channel [open [file join $work transfer.dat] w]
foreach input $inputs code $codes {
    puts $channel "[expr {$input / $lsb}] $code"
}
close $channel
set channel [open [file join $work linearity.dat] w]
set k 1
foreach dnl [dict get $linearity dnl] inl [lrange [dict get $linearity inl] 0 end-1] {
    puts $channel "$k $dnl $inl"
    incr k
}
close $channel

# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

set plot [open [file join $work ramp.gp] w]
puts $plot "set terminal pngcairo size 640,640 font 'sans,10'
set output '$output'
set multiplot layout 2,1 title '$label'
set grid
set xlabel 'Input (LSB)'
set ylabel 'Code'
set xrange \[-17:17\]
set yrange \[-1:32\]
plot '$work/transfer.dat' with steps notitle
set xlabel 'Code'
set ylabel 'LSB'
set xrange \[0:32\]
set yrange \[-0.75:0.75\]
set key top right
plot '$work/linearity.dat' using 1:2 with linespoints title 'DNL', \\
     '' using 1:3 with linespoints title 'INL'
unset multiplot"
close $plot
if {[catch {exec gnuplot [file join $work ramp.gp] 2>@1} log]} {
    fail "gnuplot failed:\n$log"
}
puts "ramp_plot: wrote $output"
