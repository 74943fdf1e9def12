# ---------------------------------------------------------------------------
# trim_curve.tcl    slice 4 threshold against trim code, three corners
# ---------------------------------------------------------------------------
# usage: tclsh doc/plots/trim_curve.tcl OUTPUT.png
#
# Runs the trim bench's own search over all 32 codes, from a copy of
# benches/trim.sp made under build/plots, at tt, ss and ff on the extracted
# slice, and plots the thresholds with gnuplot.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/trim_curve.tcl OUTPUT.png"
    exit 2
}
set output [file normalize [lindex $argv 0]]
set work [file join build plots trim_curve]
file delete -force $work
file mkdir $work

proc fail {message} {
    puts stderr "trim_curve: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Deck and configuration
# ---------------------------------------------------------------------------

set channel [open benches/trim.sp]
set deck [read $channel]
close $channel
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
set edits [list \
    ".include slices.inc" ".include [file join $root benches slices.inc]" \
    "foreach code 0 15 16 31" "foreach code $codes" \
    "  let ops\$code = count" "  let ops\$code = count\n  let thr_mv = 1000*thr\$code\n  echo \"trim_threshold \$code \$&thr_mv\""]
foreach {old new} $edits {
    if {[string first $old $deck] < 0} {
        fail "benches/trim.sp no longer holds '$old'"
    }
    set deck [string map [list $old $new] $deck]
}
set channel [open [file join $work trim_curve.sp] w]
puts -nonewline $channel $deck
close $channel

set channel [open [file join $work trim_curve.toml] w]
puts $channel "include = \"signoff/decflash.toml\""
puts $channel "\[\[bench\]\]"
puts $channel "name = \"trim_curve\""
puts $channel "deck = \"$work/trim_curve.sp\""
close $channel

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

set corners {tt ss ff}
foreach corner $corners {
    if {[catch {exec signoff sim [file join $work trim_curve.toml] trim_curve \
            --corner $corner 2>@1} log]} {
        fail "signoff sim at $corner failed:\n$log"
    }
    set logs [glob -nocomplain build/signoff/trim_curve.sim.trim_curve/spec/trim_curve/*/run.log]
    if {[llength $logs] != 1} {
        fail "$corner left [llength $logs] run logs, one is needed"
    }
    set channel [open [lindex $logs 0]]
    set log [read $channel]
    close $channel
    set points {}
    foreach line [split $log \n] {
        if {[regexp {^trim_threshold (\d+) ([-+0-9.eE]+)$} [string trim $line] -> code value]} {
            lappend points $code $value
        }
    }
    if {[llength $points] != 64} {
        fail "$corner gave [expr {[llength $points] / 2}] thresholds, 32 are needed"
    }
    set channel [open [file join $work $corner.dat] w]
    foreach {code value} $points {
        puts $channel "$code $value"
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

set plot [open [file join $work trim_curve.gp] w]
puts $plot "set terminal pngcairo size 640,420 font 'sans,10'
set output '$output'
set xlabel 'Trim code'
set ylabel 'Slice 4 threshold (mV, input-referred)'
set grid
set key top right
set xrange \[0:31\]
plot '$work/tt.dat' with linespoints title 'tt, 1.8 V, 27 C', \\
     '$work/ss.dat' with linespoints title 'ss, 1.7 V, -40 C', \\
     '$work/ff.dat' with linespoints title 'ff, 1.9 V, 85 C'"
close $plot
if {[catch {exec gnuplot [file join $work trim_curve.gp] 2>@1} log]} {
    fail "gnuplot failed:\n$log"
}
puts "trim_curve: wrote $output"
