# ---------------------------------------------------------------------------
# agreement.test    latch transitions, model against transistors
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build tcl tests agreement]
file mkdir $scratch
lappend auto_path [file join $root tcl]
package require decflash

set lsb 0.025

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Ideal transitions in volts, with errors in LSB added by latch name.
proc thresholds {{errors {}}} {
    global lsb
    set result {}
    set k 0
    foreach name [decflash::latch_names] {
        set error [expr {[dict exists $errors $name] ? [dict get $errors $name] : 0.0}]
        lappend result [expr {($k - 16 + $error) * $lsb}]
        incr k
    }
    return $result
}

# Ramp of 336 samples from -16.8 LSB, 0.1 LSB apart and midway between
# multiples of 0.1 LSB, so a transition on that grid comes back exactly.
proc ramp_inputs {} {
    global lsb
    lmap i [lsort -integer [lsearch -all [lrepeat 336 x] x]] {
        expr {(-16.8 + 0.1 * $i + 0.05) * $lsb}
    }
}

proc ramp_samples {levels} {
    set inputs [ramp_inputs]
    set samples [dict create inputs $inputs]
    foreach name [decflash::latch_names] level $levels {
        dict set samples bits $name [lmap input $inputs {expr {$input > $level}}]
    }
    return $samples
}

proc rounded {values {digits 4}} {
    set scale [expr {10.0 ** $digits}]
    lmap value $values {format %.${digits}f [expr {round($value * $scale) / $scale}]}
}

proc in_lsb {values} {
    lmap value $values {expr {$value / $::lsb}}
}

# Model record: index, vin, 33 outputs, cal, done. The first cal_rows rows
# are calibration, with every output low.
proc write_record {path levels {cal_rows 3}} {
    set channel [open $path w]
    puts $channel "# synthetic model record"
    set index 0
    for {set row 0} {$row < $cal_rows} {incr row} {
        puts $channel "$index 0.0 [lrepeat 33 0] 1 0"
        incr index
    }
    foreach input [ramp_inputs] {
        set bits [lmap level $levels {expr {$input > $level}}]
        puts $channel "$index $input $bits 0 1"
        incr index
    }
    close $channel
}

# Transistor table: rows every 0.5 ns, clk rising at 10 ns + 20 ns n, rst_n
# rising at 45 ns, done rising at edge 28. The input of edge n is applied
# from half a period before it, and the latches show the input of their
# last edge from 1 ns after it.
proc transistor_table {levels {vdd 1.8}} {
    global lsb
    set names [list time clk rst_n done vin {*}[decflash::latch_names]]
    foreach name $names {
        set column($name) {}
    }
    set first [expr {28 + 2}]
    for {set row 0} {$row <= 2 * 20 * (30 + 340)} {incr row} {
        set time [expr {0.5e-9 * $row}]
        set edge [expr {int(floor(($time - 10e-9) / 20e-9))}]
        set phase [expr {$time - 10e-9 - 20e-9 * $edge}]
        set nearest [expr {int(round(($time - 10e-9) / 20e-9))}]
        set latched_edge [expr {$phase < 1e-9 ? $edge - 1 : $edge}]
        set input [expr {(-16.8 + 0.1 * max($nearest - $first, 0) + 0.05) * $lsb}]
        set latched [expr {(-16.8 + 0.1 * max($latched_edge - $first, 0) + 0.05) * $lsb}]
        lappend column(time) $time
        lappend column(clk) [expr {$edge >= 0 && $phase < 10e-9 ? $vdd : 0.0}]
        lappend column(rst_n) [expr {$time > 45e-9 ? $vdd : 0.0}]
        lappend column(done) [expr {$time > 10e-9 + 28 * 20e-9 + 1e-9 ? $vdd : 0.0}]
        lappend column(vin) $input
        foreach name [decflash::latch_names] level $levels {
            lappend column($name) [expr {$latched_edge >= 0 && $latched > $level ? $vdd : 0.0}]
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

# ---------------------------------------------------------------------------
# One latch
# ---------------------------------------------------------------------------

test latch-known "a transition on the grid comes back exactly" -body {
    set inputs [ramp_inputs]
    set bits [lmap input $inputs {expr {$input > 3.2 * $lsb}}]
    rounded [in_lsb [decflash::latch_transition $inputs $bits $lsb]]
} -result 3.2000

test latch-twice "a transition at twice the place is not taken for it" -body {
    set inputs [ramp_inputs]
    set bits [lmap input $inputs {expr {$input > 6.4 * $lsb}}]
    rounded [in_lsb [decflash::latch_transition $inputs $bits $lsb]]
} -result 6.4000

test latch-negative "a transition below zero keeps its sign" -body {
    set inputs [ramp_inputs]
    set bits [lmap input $inputs {expr {$input > -3.2 * $lsb}}]
    rounded [in_lsb [decflash::latch_transition $inputs $bits $lsb]]
} -result -3.2000

test latch-bubble "a flip within the window is counted, not refused" -body {
    set inputs [ramp_inputs]
    set bits [lmap input $inputs {expr {$input > 2.0 * $lsb}}]
    set index [lsearch -exact [rounded [in_lsb $inputs] 2] 1.95]
    lset bits $index 1
    lset bits [expr {$index + 1}] 0
    rounded [in_lsb [decflash::latch_transition $inputs $bits $lsb]]
} -result 2.0000

test latch-swapped "an output that falls on the ramp fails" -body {
    set inputs [ramp_inputs]
    set bits [lmap input $inputs {expr {$input < 2.0 * $lsb}}]
    decflash::latch_transition $inputs $bits $lsb
} -returnCodes error -match glob -result "output * more than *"

test latch-stuck-low "an output that never rises fails" -body {
    set inputs [ramp_inputs]
    decflash::latch_transition $inputs [lrepeat [llength $inputs] 0] $lsb
} -returnCodes error -result "output never goes high on the ramp"

test latch-stuck-high "an output that never falls fails" -body {
    set inputs [ramp_inputs]
    decflash::latch_transition $inputs [lrepeat [llength $inputs] 1] $lsb
} -returnCodes error -result "output never goes low on the ramp"

test latch-garbled "an output that is not 0 or 1 fails" -body {
    decflash::latch_transition {0.1 0.2 0.3} {0 x 1} $lsb
} -returnCodes error -result "output 'x' is not 0 or 1"

test latch-lengths "inputs and outputs of unequal length fail" -body {
    decflash::latch_transition {0.1 0.2 0.3} {0 1} $lsb
} -returnCodes error -result "inputs and outputs differ in length"

# ---------------------------------------------------------------------------
# Every latch
# ---------------------------------------------------------------------------

test ramp-ends "end transitions come back at their own places" -body {
    set levels [thresholds {range_lo 0.3 therm0 -0.2 range_hi -0.4}]
    set found [in_lsb [decflash::ramp_transitions [ramp_samples $levels] $lsb]]
    rounded [list [lindex $found 0] [lindex $found 1] [lindex $found 16] [lindex $found end]]
} -result {-15.7000 -15.2000 0.0000 15.6000}

test ramp-missing "a latch missing from the samples fails" -body {
    set samples [ramp_samples [thresholds]]
    dict unset samples bits therm7
    decflash::ramp_transitions $samples $lsb
} -returnCodes error -result "no outputs of therm7"

test ramp-named "a latch that fails is named" -body {
    set samples [ramp_samples [thresholds]]
    dict set samples bits therm12 [lrepeat 336 0]
    decflash::ramp_transitions $samples $lsb
} -returnCodes error -result "therm12: output never goes high on the ramp"

# ---------------------------------------------------------------------------
# Transistor table
# ---------------------------------------------------------------------------

test table-known "transitions come back from the latched outputs" -body {
    set levels [thresholds {range_lo 0.3 therm15 0.2 range_hi -0.4}]
    set samples [decflash::ramp_latch_samples [transistor_table $levels] 1.8]
    set found [in_lsb [decflash::ramp_transitions $samples $lsb]]
    list [llength [dict get $samples inputs]] \
        [rounded [list [lindex $found 0] [lindex $found 16] [lindex $found end]]]
} -result {339 {-15.7000 0.2000 15.6000}}

test table-no-done "a table where done never rises fails" -body {
    set table [transistor_table [thresholds]]
    dict set table done [lrepeat [llength [dict get $table time]] 0.0]
    decflash::ramp_latch_samples $table 1.8
} -returnCodes error -result "done never rises after rst_n"

test table-no-column "a table without a latch column fails" -body {
    set table [transistor_table [thresholds]]
    dict unset table range_hi
    decflash::ramp_latch_samples $table 1.8
} -returnCodes error -result "no column range_hi"

# ---------------------------------------------------------------------------
# Model record
# ---------------------------------------------------------------------------

test record-known "a record gives its transitions, calibration rows left out" -body {
    set path [file join $::scratch known.rec]
    write_record $path [thresholds {therm0 0.1 therm30 -0.3}]
    set samples [decflash::read_model_record $path]
    set found [in_lsb [decflash::ramp_transitions $samples $lsb]]
    list [llength [dict get $samples inputs]] \
        [rounded [list [lindex $found 1] [lindex $found 31]]]
} -result {336 {-14.9000 14.7000}}

test record-missing "a missing record fails" -body {
    decflash::read_model_record [file join $::scratch none.rec]
} -returnCodes error -match glob -result "*none.rec: no such file"

test record-empty "a record of comments alone fails" -body {
    set path [file join $::scratch empty.rec]
    set channel [open $path w]
    puts $channel "# nothing"
    close $channel
    decflash::read_model_record $path
} -returnCodes error -match glob -result "*empty.rec: no conversions"

foreach {name result} {
    short_row   "*agreement_short_row.rec:3: 36 fields, not 37"
    not_binary  "*agreement_not_binary.rec:3: '0.5' is not 0 or 1"
    index_back  "*agreement_index_back.rec:3: sample index '3' does not increase"
    no_done     "*agreement_no_done.rec: no conversion with done high and cal low"
    bad_vin     "*agreement_bad_vin.rec:3: vin 'vin' is not a voltage"
} {
    test record-$name "a garbled record fails ($name)" -body {
        decflash::read_model_record [file join $cases agreement_$name.rec]
    } -returnCodes error -match glob -result $result
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

test compare-known "the differences are model minus transistors" -body {
    set result [decflash::compare_transitions [thresholds {therm4 0.2}] [thresholds] $lsb]
    list [rounded [lindex [dict get $result differences] 5]] \
        [rounded [dict get $result worst]] [dict get $result worst_name]
} -result {0.2000 0.2000 therm4}

test compare-worst "the worst is the largest magnitude, either way round" -body {
    set model [thresholds {therm2 0.2}]
    set transistors [thresholds {therm20 0.3}]
    set forward [decflash::compare_transitions $model $transistors $lsb]
    set backward [decflash::compare_transitions $transistors $model $lsb]
    list [rounded [dict get $forward worst]] [dict get $forward worst_name] \
        [rounded [dict get $backward worst]] [dict get $backward worst_name]
} -result {-0.3000 therm20 0.3000 therm20}

test compare-ends "an end transition can be the worst" -body {
    set result [decflash::compare_transitions [thresholds {range_hi -0.26 therm9 0.1}] \
        [thresholds] $lsb]
    list [rounded [dict get $result worst]] [dict get $result worst_name]
} -result {-0.2600 range_hi}

test compare-short "a list of 32 transitions fails" -body {
    decflash::compare_transitions [lrange [thresholds] 0 end-1] [thresholds] $lsb
} -returnCodes error -result "model: 32 transitions, not 33"

test compare-garbled "a transition that is not a number fails" -body {
    set transistors [thresholds]
    lset transistors 3 nan
    decflash::compare_transitions [thresholds] $transistors $lsb
} -returnCodes error -result "transistors: transition 'nan' is not a number"

# ---------------------------------------------------------------------------
# The ramp in two pieces
# ---------------------------------------------------------------------------

set piece_text "* ramp\n.param ramp_on  = 1230n\n.param ramp_off = {ramp_on + 320*period}\n.param vlow     = -0.42\n.param vhigh    = 0.42\ntran 1n 8u\n"

test split-ramp-known {165 of 320 cycles split a ramp of -0.42 to 0.42 V at 0.013125 V} -body {
    lassign [decflash::split_ramp $piece_text 165] lower upper split
    list [format %.6f $split] \
        [regexp -all -inline -line {^\.param (?:vlow|vhigh|ramp_off).*$} $lower] \
        [regexp -all -inline -line {^\.param (?:vlow|vhigh|ramp_off).*$} $upper]
} -result {0.013125 {{.param ramp_off = {ramp_on + 165*period}} {.param vlow     = -0.42} {.param vhigh    = 0.013125}} {{.param ramp_off = {ramp_on + 155*period}} {.param vlow     = 0.013125} {.param vhigh    = 0.42}}}

test split-ramp-falling {a falling ramp splits the same way} -body {
    set text [string map {{= -0.42} {= 0.42} {= 0.42} {= -0.42}} $piece_text]
    format %.6f [lindex [decflash::split_ramp $text 80] 2]
} -result {0.210000}

test split-ramp-bounds {a split at the last cycle leaves no second piece} -body {
    decflash::split_ramp $piece_text 320
} -returnCodes error -result {a split after 320 of 320 cycles}

test split-ramp-no-vhigh {a deck without vhigh} -body {
    decflash::split_ramp [string map {vhigh vtop} $piece_text] 165
} -returnCodes error -result {the ramp deck has no single numeric .param vhigh}

test split-ramp-garbled {a ramp_off that is not N cycles} -body {
    decflash::split_ramp [string map {320*period 6.4u} $piece_text] 165
} -returnCodes error -match glob -result {the ramp deck has no single ramp_off*}

# Lower piece at 1, 2, 3 mV; the upper piece's flat start repeats 3 mV
# twice, then 4 and 5 mV.
proc piece {inputs bits} {
    dict create inputs $inputs bits [dict create therm0 $bits therm1 [lreverse $bits]]
}

test merge-ramp-known {the upper piece's flat start is left out} -body {
    set merged [decflash::merge_ramp_samples [piece {1e-3 2e-3 3e-3} {0 0 1}] \
        [piece {3e-3 3e-3 4e-3 5e-3} {1 1 1 0}]]
    list [dict get $merged inputs] [dict get $merged bits therm0] [dict get $merged bits therm1]
} -result {{1e-3 2e-3 3e-3 4e-3 5e-3} {0 0 1 1 0} {1 0 0 1 1}}

test merge-ramp-latches {pieces with different latches} -body {
    decflash::merge_ramp_samples [piece {1e-3} {0}] \
        [dict create inputs {2e-3} bits [dict create therm0 {1}]]
} -returnCodes error -result {the two pieces have different latches}

test merge-ramp-empty {an upper piece with no conversion above the lower} -body {
    decflash::merge_ramp_samples [piece {1e-3 3e-3} {0 1}] [piece {3e-3 2e-3} {1 1}]
} -returnCodes error -result {the upper piece has no conversion above 0.003 V}

test merge-ramp-missing {a piece with no conversions} -body {
    decflash::merge_ramp_samples [dict create inputs {} bits {}] [piece {1e-3} {0}]
} -returnCodes error -result {the lower piece has no conversions}

# ---------------------------------------------------------------------------
# Model transitions finer than one ramp sample
# ---------------------------------------------------------------------------

test shifted-known "shifted ramps move up by a fraction of one sample" -body {
    lmap ramp [decflash::shifted_ramps {kind ramp cycles 4 low 0 high 0.4} 2] {
        list [dict get $ramp low] [dict get $ramp high] [dict get $ramp cycles]
    }
} -result {{0 0.4 4} {0.05 0.45 4}}

test shifted-one "one shifted ramp is the ramp itself" -body {
    lmap ramp [decflash::shifted_ramps {kind ramp cycles 320 low -0.42 high 0.42} 1] {
        list [dict get $ramp low] [dict get $ramp high]
    }
} -result {{-0.42 0.42}}

foreach {name stimulus count message} {
    sine     {kind sine cycles 4 low 0 high 1}  2  "the stimulus is a sine, not a ramp"
    falling  {kind ramp cycles 4 low 1 high 0}  2  "ramp of 4 cycles from '1' to '0'"
    no_count {kind ramp cycles 4 low 0 high 1}  0  "count '0' is not a whole number of ramps"
    no_low   {kind ramp cycles 4 high 1}        2  "the stimulus has no low"
} {
    test shifted-$name "a bad ramp or count fails ($name)" -body {
        decflash::shifted_ramps $stimulus $count
    } -returnCodes error -result $message
}

# One latch at 12.3 mV on a ramp stepping 10 mV, alone and with a second
# ramp moved up by half a step: the joined conversions put the transition at
# 12.5 mV, half way between 10 and 15 mV, where the first ramp alone can
# only say 15 mV.
proc step_run {first} {
    set inputs {}
    set bits {}
    for {set k 0} {$k < 8} {incr k} {
        set input [expr {$first + 0.01 * $k}]
        lappend inputs $input
        lappend bits [expr {$input > 0.0123}]
    }
    dict create inputs $inputs bits [dict create therm0 $bits]
}

test join-finer "joined ramps find the transition to half a step" -body {
    set alone [step_run 0.0]
    set joined [decflash::join_samples [list [step_run 0.0] [step_run 0.005]]]
    list [format %.4f [decflash::latch_transition [dict get $alone inputs] \
            [dict get $alone bits therm0] 0.025]] \
        [format %.4f [decflash::latch_transition [dict get $joined inputs] \
            [dict get $joined bits therm0] 0.025]] \
        [llength [dict get $joined inputs]]
} -result {0.0150 0.0125 16}

test join-order "the order of the runs does not move the transition" -body {
    set joined [decflash::join_samples [list [step_run 0.005] [step_run 0.0]]]
    format %.4f [decflash::latch_transition [dict get $joined inputs] \
        [dict get $joined bits therm0] 0.025]
} -result 0.0125

test join-latches "runs with other latches fail" -body {
    decflash::join_samples [list [step_run 0.0] {inputs {0 0.01} bits {therm1 {0 1}}}]
} -returnCodes error -result "run 1 has other latches than run 0"

test join-length "a latch with too few outputs fails" -body {
    decflash::join_samples [list {inputs {0 0.01} bits {therm0 {0}}}]
} -returnCodes error -result "run 0: therm0 has 1 outputs for 2 inputs"

test join-empty "no runs fail" -body {
    decflash::join_samples {}
} -returnCodes error -result "no runs to join"

proc codes_text {codes} {
    set lines {"Transient analysis time = 1.0"}
    set channel 0
    foreach code $codes {
        lappend lines "code_ch$channel = $code"
        incr channel
    }
    join $lines \n
}

test codes-known "a ramp log gives its nine codes by channel" -body {
    decflash::ramp_log_codes [codes_text {14 13 12 11 10 9 8 7 31}]
} -result {14 13 12 11 10 9 8 7 31}

foreach {name text message} [list \
    missing  [codes_text {14 13 12 11 10 9 8 7}]                  "the log gives code_ch8 0 times" \
    twice    "[codes_text {1 2 3 4 5 6 7 8 9}]\ncode_ch4 = 5"       "the log gives code_ch4 2 times" \
    wide     [codes_text {14 13 12 11 10 9 8 7 32}]               "code_ch8 '32' is not a 5-bit code" \
    garbled  [codes_text {14 13 x 11 10 9 8 7 6}]                 "code_ch2 'x' is not a 5-bit code" \
] {
    test codes-$name "a log without nine clean codes fails ($name)" -body {
        decflash::ramp_log_codes $text
    } -returnCodes error -result $message
}

test quiet-known "tap noise is zeroed and the rest kept" -body {
    set in [file join $scratch params_in.txt]
    set out [file join $scratch params_out.txt]
    set channel [open $in w]
    puts $channel "tap_voltage            0 0.7\ntap_noise              0 0.0011\ntap_noise              1 0.00107\nlatch_delay            0 8.8e-10"
    close $channel
    decflash::quiet_parameters $in $out
    set text [decflash::read_text $out]
    lmap line [split [string trim $text] \n] {regexp -all -inline {\S+} $line}
} -result {{tap_voltage 0 0.7} {tap_noise 0 0} {tap_noise 1 0} {latch_delay 0 8.8e-10}}

test quiet-none "a file without tap noise fails" -body {
    set in [file join $scratch params_none.txt]
    set channel [open $in w]
    puts $channel "tap_voltage            0 0.7"
    close $channel
    decflash::quiet_parameters $in [file join $scratch params_none_out.txt]
} -returnCodes error -match glob -result "*has no tap_noise"

test quiet-missing "a missing file fails" -body {
    decflash::quiet_parameters [file join $scratch nothing.txt] [file join $scratch out.txt]
} -returnCodes error -match glob -result "*nothing.txt: no such file"

test map-shift "every latch aperture moves by the given delay, the rest kept" -body {
    set in [file join $scratch params_shift.txt]
    set out [file join $scratch params_shift_out.txt]
    set channel [open $in w]
    puts $channel "latch_aperture         0 7.5e-10\nlatch_aperture         1 8.1e-10\nlatch_delay            0 8.8e-10"
    close $channel
    decflash::map_parameter $in $out latch_aperture {{value} {expr {$value - 3e-10}}}
    lmap line [split [string trim [decflash::read_text $out]] \n] {regexp -all -inline {\S+} $line}
} -result {{latch_aperture 0 4.5e-10} {latch_aperture 1 5.1e-10} {latch_delay 0 8.8e-10}}

test map-garbled "a value that is not a number fails" -body {
    set in [file join $scratch params_garbled.txt]
    set channel [open $in w]
    puts $channel "latch_aperture         0 7.5e-10\nlatch_aperture         1 8.1x"
    close $channel
    decflash::map_parameter $in [file join $scratch params_garbled_out.txt] latch_aperture \
        {{value} {expr {$value - 3e-10}}}
} -returnCodes error -match glob -result "*latch_aperture 1 has the value '8.1x'"

cleanupTests
