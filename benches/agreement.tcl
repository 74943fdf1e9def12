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

proc finish_transistors {pipe folder vdd} {
    set log [file join $folder agreement_ramp.log]
    read $pipe
    if {[catch {close $pipe} message]} {
        error "ngspice failed ($message), see $log"
    }
    decflash::spice_log_errors $log
    set table [decflash::read_table [file join $folder ramp.dat] \
        [list time clk rst_n done vin {*}[decflash::latch_names]]]
    decflash::ramp_latch_samples $table $vdd
}

proc stop_transistors {pipe} {
    catch {exec kill [pid $pipe]}
    catch {close $pipe}
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

proc run_model {folder stimulus} {
    file mkdir $folder
    set before [decflash::cpu_seconds [pid] children]
    set params [decflash::model::characterise $folder]
    set record [decflash::model::simulate $params $stimulus $folder]
    set cpu [expr {[decflash::cpu_seconds [pid] children] - $before}]
    list [decflash::read_model_record $record] $cpu
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < 10)} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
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

set channel [open $ramp_deck r]
set ramp_text [read $channel]
close $channel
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
if {[catch {run_model [file join $folder model] $stimulus} result]} {
    foreach pipe $pipes {
        stop_transistors $pipe
    }
    fail "model: $result"
}
lassign $result model_samples model_cpu
set before [decflash::cpu_seconds [pid] children]
set found {}
foreach piece {lower upper} pipe $pipes {
    if {[catch {finish_transistors $pipe [file join $folder $piece] $vdd} samples]} {
        foreach other $pipes {
            stop_transistors $other
        }
        fail "transistors, $piece piece: $samples"
    }
    lappend found $samples
}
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

puts "transition_error_lsb = [fixed [expr {abs([dict get $comparison worst])}]]"
puts "agreement: worst transition [dict get $comparison worst_name]"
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
