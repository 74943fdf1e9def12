# ---------------------------------------------------------------------------
# release.tcl    RANGE_LO from DONE with the input parked at node 0
# ---------------------------------------------------------------------------

set bench_folder [file normalize [file dirname [info script]]]
set root [file dirname $bench_folder]
lappend auto_path [file join $root tcl]
package require decflash

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

# Node 0's ideal threshold is -16 LSB. Its calibrated threshold is found on a
# staircase that starts long after DONE, when the bias nodes kicked by CAL's
# fall have settled; two more runs then park the input 1 mV either side of it
# from the start and read RANGE_LO at every cycle from DONE.
set lsb           0.025
set ideal         -0.4
set stair_start   2000e-9
set stair_span    3e-3
set stair_step    0.1e-3
set park_margin   1e-3
set period        20e-9
set first_edge    10e-9
set settled       30

proc fail {message} {
    puts stderr "release: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# vin: a list of time and differential volts
proc input_sources {points} {
    set positive {}
    set negative {}
    foreach {time volts} $points {
        lappend positive [format %.6g $time] "{vcm+[format %.9g [expr {$volts / 2.0}]]}"
        lappend negative [format %.6g $time] "{vcm-[format %.9g [expr {$volts / 2.0}]]}"
    }
    list "VINP      INPS   0      pwl([join $positive])" \
        "VINN      INNS   0      pwl([join $negative])"
}

proc build_deck {name points stop} {
    global ramp_text root env
    lassign [input_sources $points] positive negative
    set control [join [list .control "option noinit" \
        "save clk rsts done vinp vinn range_lo" \
        [format "tran 1n %.6g" $stop] \
        "linearize clk rsts done vinp vinn range_lo" \
        "let rst_n = v(rsts)" "let vin = v(vinp) - v(vinn)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.dat clk rst_n done vin range_lo" .endc] \n]
    set deck [decflash::converter_deck $ramp_text $root $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) [list {^VINP } $positive {^VINN } $negative \
        {^\.control} $control]]
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

proc run_deck {name points stop} {
    global env
    set deck [build_deck $name $points $stop]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {[catch {decflash::spice_batch $env(SIGNOFF_DIR) $deck $log} message]} {
        fail "$name: $message"
    }
    decflash::read_table [file join $env(SIGNOFF_DIR) $name.dat] \
        {time clk rst_n done vin range_lo}
}

# Rising clock edges, DONE's rise, and RANGE_LO half a period after each edge
# from the first edge after DONE.
proc cycles_from_done {table} {
    global vdd
    set level [expr {$vdd / 2.0}]
    set times [dict get $table time]
    set edges [decflash::crossings $times [dict get $table clk] $level rising]
    set done_rises [decflash::crossings $times [dict get $table done] $level rising]
    if {[llength $done_rises] == 0} {
        fail "done never rises"
    }
    set done_time [lindex $done_rises 0]
    set strobes [lmap edge $edges {expr {$edge > $done_time ? $edge : [continue]}}]
    set reads [lmap edge $strobes {expr {$edge + 0.5 * $::period}}]
    set reads [lmap read $reads {expr {$read < [lindex $times end] ? $read : [continue]}}]
    set strobes [lrange $strobes 0 [llength $reads]-1]
    list $done_time $strobes \
        [decflash::logic_levels [decflash::sample_at $times [dict get $table range_lo] $reads] $level] \
        [decflash::sample_at $times [dict get $table vin] $strobes]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {[catch {decflash::converter_supply} vdd]} {
    fail $vdd
}
set ramp_text [decflash::read_text [file join $bench_folder ramp.sp]]

# staircase, one step a cycle, each applied 1 ns into the precharge phase
# before the edge that decides it
set steps [expr {int(round(2 * $stair_span / $stair_step))}]
set low [expr {$ideal - $stair_span}]
set cycle0 [expr {int(ceil(($stair_start - $first_edge) / $period))}]
set points [list 0 $low]
for {set step 1} {$step <= $steps} {incr step} {
    set change [expr {$first_edge + ($cycle0 + $step) * $period - 0.5 * $period + 1e-9}]
    lappend points $change [expr {$low + ($step - 1) * $stair_step}] \
        [expr {$change + 100e-12}] [expr {$low + $step * $stair_step}]
}
set stop [expr {$first_edge + ($cycle0 + $steps + 1) * $period}]
lassign [cycles_from_done [run_deck staircase $points $stop]] done_time strobes bits inputs
if {$done_time > $stair_start - $settled * $period} {
    fail [format "done rises at %.1f ns, less than %d cycles before the staircase" \
        [expr {$done_time * 1e9}] $settled]
}

# threshold: between the last low and the first high on the staircase
set last_low {}
set first_high {}
set flips 0
set previous {}
foreach strobe $strobes bit $bits input $inputs {
    if {$strobe < $stair_start} {
        continue
    }
    if {$previous ne "" && $bit != $previous} {
        incr flips
    }
    set previous $bit
    if {!$bit} {
        set last_low $input
    } elseif {$first_high eq ""} {
        set first_high $input
    }
}
if {$first_high eq "" || $last_low eq ""} {
    fail "RANGE_LO does not change on the staircase"
}
set threshold [expr {($last_low + $first_high) / 2.0}]

# parked runs, 1 mV above and below
set stop [expr {$first_edge + ($cycle0 - 1) * $period}]
set results {}
foreach {name offset expected} [list above $park_margin 1 below [expr {-$park_margin}] 0] {
    set level [expr {$threshold + $offset}]
    lassign [cycles_from_done [run_deck $name [list 0 $level] $stop]] done_time strobes bits
    set wrong 0
    foreach bit $bits {
        if {$bit != $expected} {
            incr wrong
        }
    }
    dict set results $name [dict create bits [join $bits {}] wrong $wrong count [llength $bits]]
}

puts [format "threshold_mv = %.3f" [expr {1000 * ($threshold - $ideal)}]]
puts "staircase_flips = $flips"
puts [format "done_ns = %.1f" [expr {$done_time * 1e9}]]
foreach name {above below} {
    puts "release: RANGE_LO $name, each cycle from DONE: [dict get $results $name bits]"
    puts "cycles_$name = [dict get $results $name count]"
    puts "wrong_$name = [dict get $results $name wrong]"
}
puts "wrong_decisions = [expr {[dict get $results above wrong] + [dict get $results below wrong]}]"
exit 0
