# ---------------------------------------------------------------------------
# model.tcl    block characterisation, then the model's SNDR
# ---------------------------------------------------------------------------

set bench_folder [file normalize [file dirname [info script]]]
lappend auto_path [file join [file dirname $bench_folder] tcl]
package require decflash

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

# 941 cycles in 2048 samples at 50 MS/s is 22.97 MHz, and 941 is prime, so
# every sample falls on its own phase.
set sample_rate 50e6
set samples     2048
set cycles      941
set amplitude   0.4
set code_count  32

# The linearity record is a slow sine, 131 cycles (prime) in 8192 samples,
# 0.80 MHz, driven 2 % past full scale so that both end codes are hit.
set linearity_samples   8192
set linearity_cycles    131
set linearity_amplitude 0.408

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not a folder"
}
set folder $env(SIGNOFF_DIR)
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}

if {[catch {decflash::model::characterise $folder} parameters]} {
    fail "characterisation: $parameters"
}
set characterised [decflash::cpu_seconds [pid] all]

set frequency [expr {$sample_rate * $cycles / double($samples)}]
set stimulus [dict create kind sine frequency $frequency amplitude $amplitude \
    samples $samples seed $seed]
# one build of the model for both runs
if {[catch {decflash::model::compile $folder} binary]} {
    fail "model build: $binary"
}
if {[catch {decflash::model::simulate $parameters $stimulus $folder $binary} record]} {
    fail "model run: $record"
}

set slow_folder [file join $folder linearity]
file mkdir $slow_folder
set slow_stimulus [dict create kind sine \
    frequency [expr {$sample_rate * $linearity_cycles / double($linearity_samples)}] \
    amplitude $linearity_amplitude samples $linearity_samples seed $seed]
if {[catch {decflash::model::simulate $parameters $slow_stimulus $slow_folder $binary} slow_record]} {
    fail "model linearity run: $slow_record"
}

proc record_codes {record count} {
    set codes [dict get [decflash::model::record_codes [decflash::model::read_record $record]] codes]
    if {[llength $codes] != $count} {
        error "[file tail $record]: [llength $codes] conversions, not $count"
    }
    return $codes
}

if {[catch {
    set codes [record_codes $record $samples]
    set fit [decflash::model::sine_sndr $codes [expr {double($cycles) / $samples}]]
    set slow_codes [record_codes $slow_record $linearity_samples]
    set transitions [decflash::model::sine_histogram_transitions $slow_codes $code_count]
    set linearity [decflash::dnl_inl $transitions]
    set trim [decflash::model::read_trim $record]
    set slow_trim [decflash::model::read_trim $slow_record]
    if {$trim ne $slow_trim} {
        error "the two model runs trimmed to $trim and $slow_trim"
    }
} message]} {
    fail $message
}
set total [decflash::cpu_seconds [pid] all]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

puts [format "sndr_db = %.3f" [dict get $fit sndr_db]]
puts [format "model_amplitude_lsb = %.3f" [dict get $fit amplitude]]
puts [format "model_dnl_lsb = %.3f" [lindex [decflash::worst_abs [dict get $linearity dnl]] 0]]
puts [format "model_inl_lsb = %.3f" [lindex [decflash::worst_abs [dict get $linearity inl]] 0]]
puts "model DNL by code: [lmap value [dict get $linearity dnl] {format %+.2f $value}]"
puts "model INL by transition: [lmap value [dict get $linearity inl] {format %+.2f $value}]"
puts "model trim codes, preamps 0 to 8: $trim"
set summary $decflash::model::summary
puts [format "model blocks: node bandwidth %.1f MHz, tap delays %s ps, latch inputs at %.3f V" \
    [expr {[dict get $summary node_bandwidth] / 1e6}] \
    [lmap delay [dict get $summary tap_delays] {format %.0f [expr {1e12 * $delay}]}] \
    [dict get $summary latch_common_mode]]
puts [format "model latches: delay %s ps at %s mV, fitted %.0f ps + %.1f ps ln(1 V / overdrive); preamp and string noise at taps 0 to 3 %s mV rms, the latches' own left out" \
    [lmap delay [dict get $summary latch_delays] {format %.0f [expr {1e12 * $delay}]}] \
    [lmap overdrive $decflash::model::overdrives {format %g [expr {1e3 * $overdrive}]}] \
    [expr {1e12 * [dict get $summary latch_delay]}] [expr {1e12 * [dict get $summary latch_regeneration]}] \
    [lmap noise [dict get $summary tap_noise] {format %.2f [expr {1e3 * $noise}]}]]
set apertures [dict get $summary latch_apertures]
puts [format "model latch apertures after CLK at the pin: %.0f to %.0f ps over %d latches, node 4's %.0f ps, clock pins %s ps after the source" \
    [expr {1e12 * [tcl::mathfunc::min {*}$apertures]}] [expr {1e12 * [tcl::mathfunc::max {*}$apertures]}] \
    [llength $apertures] [expr {1e12 * [lindex $apertures 16]}] \
    [lmap delay [dict get $summary clock_pin_delays] {format %.0f [expr {1e12 * $delay}]}]]
puts [format "model drawn latch at node 4: samples %.0f ps after CLK at the slices (10 to 90%% rise %.0f ps), schematic latches %.0f ps after the pin on average; node pole %.0f ps from node 4's phase at 23 MHz" \
    [expr {1e12 * [dict get $summary drawn_aperture]}] [expr {1e12 * [dict get $summary drawn_clock_rise]}] \
    [expr {1e12 * [tcl::mathop::+ {*}[dict get $summary schematic_apertures]] / 36.0}] \
    [expr {1e12 * [dict get $summary node_tau]}]]
set clock [dict get $summary clock_wiring]
puts [format "model latch clock: %s on the CLK pin, the core's %s into 36 latches, 3 dummies, %.1f fF of wiring (nine drawn slices' CLK) and the core's %.0f fF trunk estimate, 10 to 90%% rise %.0f ps, %.0f ps from the pin's edge" \
    $decflash::model::pin_driver [dict get $clock cell] \
    [expr {1e15 * $decflash::model::clock_slices * [dict get $clock slice_wiring]}] \
    [expr {1e15 * [dict get $clock trunk]}] [expr {1e12 * [dict get $summary clock_rise]}] \
    [expr {1e12 * [dict get $summary clock_buffer_delay]}]]
puts "model tap shares of node 4: [lmap share [dict get $summary tap_shares] {format %.4f $share}]"
puts "model parameters: $parameters"
puts [format "model: SNDR by a sine fit at %.3f MHz over %d samples, DNL and INL from a sine histogram of %d samples at %.3f MHz" \
    [expr {$frequency / 1e6}] $samples $linearity_samples \
    [expr {[dict get $slow_stimulus frequency] / 1e6}]]
puts [format "model: characterisation %.1f s and whole bench %.1f s of CPU" $characterised $total]
exit 0
