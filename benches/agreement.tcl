# ---------------------------------------------------------------------------
# agreement.tcl    model against transistors on the ramp
# ---------------------------------------------------------------------------

set bench_folder [file normalize [file dirname [info script]]]
set root [file dirname $bench_folder]
lappend auto_path [file join $root tcl]
package require decflash

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

set lsb         0.025
set min_samples 100

# A latch output further than one LSB from its own transition is a broken
# read-out, not noise.
set window 0.025

set ramp_deck  [file join $bench_folder ramp.sp]
set cosim_lib  [file join $root build cosim decflash_cal_cosim.so]
set core_deck  [file join $root spice core.spice]

# The transistor ramp runs as two pieces side by side, each after its own
# calibration, so that the bench ends in about half the time: at tt the
# pieces took 1195 s of CPU against 1174 s for one ramp. The split falls
# 0.525 LSB above zero, half way between two ideal transitions.
set split_cycles 165

# The model's ramp is run this many times, each moved up by a further
# fraction of one sample, so that its transitions are found to an eighth of
# the transistor ramp's sample. The model runs without its tap noise, as the
# transistors run without noise.
set model_shifts 8

# transition offsets printed for both halves, as the ramp prints them
set end_latches {range_lo therm0 therm1 therm2 therm3 therm27 therm28 therm29 therm30 range_hi}

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Transistor deck
# ---------------------------------------------------------------------------

# The ramp deck's own text behind the sign-off header and netlist, and the
# ramp's stimulus for the model, read from the same text.
proc transistor_deck {text header netlist} {
    global root
    set deck [decflash::converter_deck $text $root $header $netlist]
    foreach name {vlow vhigh} {
        if {![regexp -line -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value]} {
            error "ramp.sp has no numeric .param $name"
        }
        set $name $value
    }
    if {![regexp -line -nocase {^\.param\s+ramp_off\s*=\s*\{ramp_on\s*\+\s*(\d+)\s*\*\s*period\}\s*$} \
            $text -> cycles]} {
        error "ramp.sp has no ramp_off of the form {ramp_on + N*period}"
    }
    list $deck [dict create kind ramp cycles $cycles low $vlow high $vhigh]
}

# Each piece of the transistor ramp runs in its own ngspice process, in its
# own folder, while the model is characterised and run beside them.
# start_transistors returns the pipe; finish_transistors waits for it,
# checks the log and reads the piece.
proc start_transistors {folder deck} {
    file mkdir $folder
    set path [file join $folder agreement_ramp.sp]
    set log [file join $folder agreement_ramp.log]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    file delete [file join $folder ramp.dat]
    open |[list sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $path $log] r
}

# Returns the piece's conversions and the trim codes that its calibration
# left.
proc finish_transistors {pipe folder vdd} {
    set log [file join $folder agreement_ramp.log]
    read $pipe
    if {[catch {close $pipe} message]} {
        error "ngspice failed ($message), see $log"
    }
    decflash::spice_log_errors $log
    set text [decflash::read_text $log]
    set codes [decflash::ramp_log_codes $text]
    set table [decflash::read_table [file join $folder ramp.dat] \
        [list time clk rst_n done vin {*}[decflash::latch_names]]]
    list [decflash::ramp_latch_samples $table $vdd] $codes
}

proc stop_transistors {pipe} {
    catch {exec kill [pid $pipe]}
    catch {close $pipe}
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Characterises the model, then runs its shifted ramps, each in its own
# folder, from one build. Returns their conversions together and the CPU.
proc run_model {folder stimulus shifts} {
    file mkdir $folder
    set before [decflash::cpu_seconds [pid] children]
    set params [decflash::model::characterise $folder]
    set quiet [decflash::quiet_parameters $params [file join $folder model_parameters_quiet.txt]]
    set binary [decflash::model::compile $folder]
    set runs {}
    set index 0
    foreach ramp [decflash::shifted_ramps $stimulus $shifts] {
        set run_folder [file join $folder shift_$index]
        file mkdir $run_folder
        lappend runs [decflash::read_model_record \
            [decflash::model::simulate $quiet $ramp $run_folder $binary]]
        incr index
    }
    set cpu [expr {[decflash::cpu_seconds [pid] children] - $before}]
    list [decflash::join_samples $runs] $cpu
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {[catch {decflash::converter_supply} vdd]} {
    fail $vdd
}
set folder $env(SIGNOFF_DIR)
if {![file isdirectory $folder]} {
    fail "$folder: no such folder"
}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $ramp_deck $core_deck $cosim_lib] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}

# The model is checked before the transistor ramp is started on a run that
# cannot be compared.
foreach command {::decflash::model::characterise ::decflash::model::simulate} {
    if {[llength [info commands $command]] == 0} {
        fail "the package has no $command"
    }
}

set ramp_text [decflash::read_text $ramp_deck]
if {[catch {transistor_deck $ramp_text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} built]} {
    fail $built
}
lassign $built deck stimulus

if {[catch {decflash::split_ramp $deck $split_cycles} pieces]} {
    fail "ramp pieces: $pieces"
}
lassign $pieces lower_deck upper_deck split

# Children's CPU counts once each is waited for: the model's runs end
# inside run_model, each piece when its pipe is closed.
set pipes {}
foreach piece {lower upper} {
    if {[catch {start_transistors [file join $folder $piece] [set ${piece}_deck]} pipe]} {
        foreach started $pipes {
            stop_transistors $started
        }
        fail "transistors, $piece piece: $pipe"
    }
    lappend pipes $pipe
}
if {[catch {run_model [file join $folder model] $stimulus $model_shifts} result]} {
    foreach pipe $pipes {
        stop_transistors $pipe
    }
    fail "model: $result"
}
lassign $result model_samples model_cpu
set before [decflash::cpu_seconds [pid] children]
set found {}
set piece_codes {}
foreach piece {lower upper} pipe $pipes {
    if {[catch {finish_transistors $pipe [file join $folder $piece] $vdd} finished]} {
        foreach other $pipes {
            stop_transistors $other
        }
        fail "transistors, $piece piece: $finished"
    }
    lappend found [lindex $finished 0]
    lappend piece_codes [lindex $finished 1]
}
# The two pieces are one ramp only if both calibrated alike.
if {[lindex $piece_codes 0] ne [lindex $piece_codes 1]} {
    fail "the lower piece calibrated to codes [lindex $piece_codes 0] and the upper to\
        [lindex $piece_codes 1]"
}
puts "agreement: both transistor pieces calibrated to codes [lindex $piece_codes 0]"
if {[catch {decflash::merge_ramp_samples {*}$found} transistor_samples]} {
    fail "transistors: $transistor_samples"
}
set transistor_cpu [expr {[decflash::cpu_seconds [pid] children] - $before}]
puts [format "agreement: transistor ramp in two pieces split at %.4f V, ngspice %.0f s of CPU" \
    $split $transistor_cpu]
puts [format "agreement: model characterisation and ramp, %.0f s of CPU" $model_cpu]

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

set transitions [dict create]
foreach {half samples} [list transistor $transistor_samples model $model_samples] {
    set count [llength [dict get $samples inputs]]
    if {$count < $min_samples} {
        fail "$half: $count conversions after done, at least $min_samples are needed"
    }
    if {[catch {decflash::ramp_transitions $samples $window} found]} {
        fail "$half: $found"
    }
    dict set transitions $half $found
}
if {[catch {decflash::compare_transitions [dict get $transitions model] \
        [dict get $transitions transistor] $lsb} comparison]} {
    fail $comparison
}

proc fixed {value} {
    format %.4f [expr {round($value * 1e4) / 1e4}]
}

# A transistor transition is read to within half a ramp sample, and a model
# transition to within half of the model's finer sample, so the figure is
# the worst difference with both bounds added.
set sample_lsb [expr {([dict get $stimulus high] - [dict get $stimulus low]) \
    / double([dict get $stimulus cycles]) / $lsb}]
set bound [expr {0.5 * $sample_lsb + 0.5 * $sample_lsb / $model_shifts}]
puts "transition_error_lsb = [fixed [expr {abs([dict get $comparison worst]) + $bound}]]"
puts "difference_worst_lsb = [fixed [expr {abs([dict get $comparison worst])}]]"
puts "readout_bound_lsb = [fixed $bound]"
puts [format "agreement: worst transition %s, %.4f LSB apart, read to within %.4f LSB\
    (half a transistor sample of %.4f LSB and half a model sample of %.4f LSB)" \
    [dict get $comparison worst_name] [expr {abs([dict get $comparison worst])}] $bound \
    $sample_lsb [expr {$sample_lsb / $model_shifts}]]
foreach name [decflash::latch_names] difference [dict get $comparison differences] {
    puts "difference_${name}_lsb = [fixed $difference]"
}
set names [decflash::latch_names]
foreach half {transistor model} {
    foreach name $end_latches {
        set index [lsearch -exact $names $name]
        set ideal [expr {$index - 16}]
        set offset [expr {[lindex [dict get $transitions $half] $index] / $lsb - $ideal}]
        puts "${half}_end_${name}_lsb = [fixed $offset]"
    }
}
puts [format "agreement: %d transistor and %d model conversions" \
    [llength [dict get $transistor_samples inputs]] [llength [dict get $model_samples inputs]]]
exit 0
