# ---------------------------------------------------------------------------
# dynamic.tcl    slice 4's slope thresholds, model against transistors
# ---------------------------------------------------------------------------

set bench_folder [file normalize [file dirname [info script]]]
lappend auto_path [file join [file dirname $bench_folder] tcl]
package require decflash

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

# 471 cycles in 1024 samples at 50 MS/s is 23.00 MHz. 471 and 1024 share no
# factor, so the strobes fall on 1024 evenly spaced phases, and near zero a
# full-scale sine moves 0.1 LSB from one phase to the next. Each latch of
# slice 4 sits within 3 LSB of zero and gets about 10 strobes an LSB on each
# slope.
set sample_rate 50e6
set period      20e-9
set first_edge  10e-9
set samples     1024
set cycles      471
set amplitude   0.4
set lsb         0.025

# The first strobes settle the SR latches, which start undecided.
set lead 4

# A TSTEP of 1 ns caps the step at a twentieth of the clock period. On a
# 400 ns piece at ss, -40 C, 0.5 ns moved node 4's lag behind the input by
# under 10 ps and cost little more CPU, since the clock edges set the steps.
set time_step 1e-9

# A decision is read three quarters of a period after its strobe, while the
# SR latch holds it.
set read_delay 15e-9

# A decision further than this from its latch's threshold fails the bench.
set window [expr {0.5 * $lsb}]

# Slice 4's latches and their places in the converter's thermometer code
set latches {
    q40 therm15
    q41 therm16
    q42 therm17
    q43 therm18
}

proc fail {message} {
    puts stderr "dynamic: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

# slices.inc with its VINP source replaced by the sine. EINN still mirrors
# VINN about vcm, so the difference swings 0.8 V peak to peak. The input is
# read at the sources, behind the 100 Ohm, because the model's pole is
# characterised from there. The strobe is CLK at the slices, which the kit
# buffer delays by about 0.6 ns at ss, -40 C. The model's clock stands for
# that net once its apertures lose the core's clock buffer delay.
proc transistor_deck {path frequency stop} {
    global env bench_folder first_edge period time_step latches
    set lines [split [decflash::read_text [file join $bench_folder slices.inc]] \n]
    set found [lsearch -all -regexp $lines {^VINP\s}]
    if {[llength $found] != 1} {
        error "slices.inc has [llength $found] VINP lines, not one"
    }
    set sine [format "VINP      INPS   0      sin({vcm} %.9g %.9g 0 0 0)" \
        [expr {$::amplitude / 2.0}] $frequency]
    set lines [lreplace $lines [lindex $found 0] [lindex $found 0] $sine]

    set outputs [dict keys $latches]
    set control [list .control "set num_threads=1" "option noinit" \
        "save clk inps inns vinp vinn $outputs" \
        [format "tran %.6g %.9g" $time_step $stop] "rusage tranpoints traniter trantime" \
        "let vin = v(inps) - v(inns)" "let pins = v(vinp) - v(vinn)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file rootname $path].dat clk vin pins $outputs" .endc]

    set channel [open $path w]
    puts $channel "* dynamic bench, slices 3 to 6 under a full-scale sine"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel [join $lines \n]
    puts $channel "* calibration off, clock through the kit buffer"
    puts $channel "VCAL      CAL    0      0"
    puts $channel [format "VCLK      CLKS   0      pulse(0 {vdd} %.6g 100p 100p %.6g %.6g)" \
        $first_edge [expr {$period / 2.0 - 100e-12}] $period]
    puts $channel ".options klu"
    puts $channel [join $control \n]
    puts $channel ".end"
    close $channel
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![string is double -strict $env(SIGNOFF_VDD)] || !($env(SIGNOFF_VDD) > 0 && $env(SIGNOFF_VDD) < 10)} {
    fail "SIGNOFF_VDD '$env(SIGNOFF_VDD)' is not a voltage"
}
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
if {![file isdirectory $folder]} {
    fail "$folder: no such folder"
}
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}
set frequency [expr {$sample_rate * $cycles / double($samples)}]

# transient
set deck [file join $folder dynamic.sp]
set stop [expr {$first_edge + ($lead + $samples - 1) * $period + $read_delay + 2e-9}]
if {[catch {transistor_deck $deck $frequency $stop} message]} {
    fail "deck: $message"
}
set log [file join $folder dynamic.log]
set start [decflash::cpu_seconds [pid] children]
if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh \
        $folder $deck $log} message]} {
    fail "ngspice failed ($message), see $log"
}
set transistor_cpu [expr {[decflash::cpu_seconds [pid] children] - $start}]
set text [decflash::read_text $log]
if {[regexp -nocase -line {^.*(error|aborted|timestep too small).*$} $text line]} {
    fail "ngspice: [string trim $line]"
}
if {![regexp -line {^Transient timepoints\s*=\s*(\d+)} $text -> timepoints]} {
    fail "ngspice reported no transient timepoints, see $log"
}

# model
set model_folder [file join $folder model]
file mkdir $model_folder
set start [decflash::cpu_seconds [pid] children]
if {[catch {decflash::model::characterise $model_folder} parameters]} {
    fail "characterisation: $parameters"
}

# The model's apertures count from the CLK pin, ahead of the core's clock
# buffer, while the slices here are clocked straight from the kit buffer.
set buffer_delay [dict get $decflash::model::summary clock_buffer_delay]
if {[catch {decflash::map_parameter $parameters [file join $model_folder model_parameters_slices.txt] \
        latch_aperture [list {value} "expr {\$value - $buffer_delay}"]} parameters]} {
    fail "apertures at the slices: $parameters"
}
set stimulus [dict create kind sine frequency $frequency amplitude $amplitude \
    samples $samples seed $seed]
if {[catch {decflash::model::simulate $parameters $stimulus $model_folder} record]} {
    fail "model run: $record"
}
set model_cpu [expr {[decflash::cpu_seconds [pid] children] - $start}]

# thresholds of both, in volts
if {[catch {
    set outputs [dict keys $latches]
    set table [decflash::read_table [file rootname $deck].dat [list time clk vin pins {*}$outputs]]
    set transistors [decflash::strobe_samples $table $vdd $lead $samples $read_delay $outputs]
    dict set table vin [dict get $table pins]
    set pins [decflash::strobe_samples $table $vdd $lead $samples $read_delay $outputs]
    # The model's stimulus is updated 1 ps before each strobe.
    set model [decflash::model_sine_samples $record $frequency $amplitude $period $samples \
        [dict values $latches] 2e-12]
    set found [dict create]
    set thresholds [dict create transistors {} pins {} model {} held {}]
    dict for {output name} $latches {
        foreach {label source inputs} [list transistors $transistors inputs \
                pins $pins inputs model $model inputs held $model held] {
            set key [expr {$label in {transistors pins} ? $output : $name}]
            set slope [decflash::slope_thresholds [dict get $source $inputs] \
                [dict get $source slopes] [dict get $source decisions $key] $window]
            dict set found $label $name $slope
            dict set thresholds $label $name [list \
                [dict get $slope rising threshold] [dict get $slope falling threshold]]
        }
    }
    set comparison [decflash::slope_error [dict get $thresholds model] \
        [dict get $thresholds transistors] $lsb therm15]

    # the same at the pins, and with the input the model's record holds
    set at_pins [decflash::slope_error [dict get $thresholds model] \
        [dict get $thresholds pins] $lsb]
    set as_held [decflash::slope_error [dict get $thresholds held] \
        [dict get $thresholds transistors] $lsb]

    # the clock edge at the slices, for the one the latch deck gave the model
    set slice_edge [decflash::edge_times [dict get $table time] [dict get $table clk] $vdd \
        [expr {$first_edge + ($lead - 0.25) * $period}]]
    set slice_rise [expr {[dict get $slice_edge high] - [dict get $slice_edge low]}]
} message]} {
    fail $message
}

# ---------------------------------------------------------------------------
# Figures, in LSB of the input
# ---------------------------------------------------------------------------

# A lag common to every latch only moves the sampling instant, so the
# spread from node 4's latch, which the taps set, is printed beside the
# whole half-difference.
puts [format "dynamic_error_lsb = %.4f" [dict get $comparison worst]]
puts [format "dynamic_spread_error_lsb = %.4f" [dict get $comparison worst_spread]]
dict for {output name} $latches {
    foreach label {transistors model} {
        foreach side {rising falling} {
            puts [format "%s_%s_%s_lsb = %.4f" $label $name $side \
                [expr {[dict get $found $label $name $side threshold] / $lsb}]]
        }
    }
    set entry [dict get $comparison latches $name]
    puts [format "dynamic: %s half-difference %.4f LSB in the model, %.4f LSB on transistors,\
        error %+.4f LSB, %+.4f LSB from therm15's" $name [dict get $entry model] \
        [dict get $entry transistors] [dict get $entry error] [dict get $entry spread]]
}
dict for {output name} $latches {
    set steps {}
    foreach label {transistors model} {
        foreach side {rising falling} {
            lappend steps [format "%s %s %.3f (%d strobes)" $label $side \
                [expr {[dict get $found $label $name $side step] / $lsb}] \
                [dict get $found $label $name $side samples]]
        }
    }
    puts "dynamic: $name bracket widths in LSB: [join $steps {, }]"
}
puts [format "dynamic: worst %s; against the input at the pins, %+.4f LSB (%s);\
    with the model's held input, %+.4f LSB (%s)" \
    [dict get $comparison worst_name] \
    [dict get $at_pins worst] [dict get $at_pins worst_name] \
    [dict get $as_held worst] [dict get $as_held worst_name]]
set summary $decflash::model::summary
set apertures [dict get $summary latch_apertures]
puts [format "dynamic: CLK 10 to 90%% rise %.0f ps at the slices, %.0f ps at the model's characterised latches;\
    apertures %.0f to %.0f ps after CLK at the pin, node 4's %.0f ps" \
    [expr {1e12 * $slice_rise}] [expr {1e12 * [dict get $summary clock_rise]}] \
    [expr {1e12 * [tcl::mathfunc::min {*}$apertures]}] [expr {1e12 * [tcl::mathfunc::max {*}$apertures]}] \
    [expr {1e12 * [lindex $apertures 16]}]]
puts [format "dynamic: drawn latch at node 4 samples %.0f ps after CLK at the slices, the schematic latches %.0f ps;\
    node pole %.0f ps from node 4's phase at 23 MHz, %.0f ps from its bandwidth" \
    [expr {1e12 * [dict get $summary drawn_aperture]}] \
    [expr {1e12 * [tcl::mathop::+ {*}[dict get $summary schematic_apertures]] / 36.0}] \
    [expr {1e12 * [dict get $summary node_tau]}] \
    [expr {1e12 / (2.0 * acos(-1) * [dict get $summary node_bandwidth])}]]
puts [format "dynamic: %.3f MHz sine, %d strobes, CLK edges within %.1f ps of the fitted period,\
    %s transient timepoints, ngspice %.1f s and model %.1f s of CPU" [expr {$frequency / 1e6}] \
    $samples [expr {1e12 * [dict get $transistors jitter]}] $timepoints $transistor_cpu $model_cpu]
exit 0
