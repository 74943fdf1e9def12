# ---------------------------------------------------------------------------
# dynamic.test    latch thresholds on the slopes of a sine
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build tcl tests dynamic]
file mkdir $scratch
lappend auto_path [file join $root tcl]
package require decflash

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# A full-scale 23 MHz sine strobed at 50 MS/s, 471 cycles in 1024 strobes,
# in LSB. The strobes step 0.1 LSB near zero, so a threshold comes back
# within 0.05 LSB.
set lsb       1.0
set amplitude 16.0
set frequency [expr {50e6 * 471 / 1024.0}]
set period    20e-9
set pi        [expr {acos(-1)}]
set omega     [expr {2.0 * $pi * $frequency}]

# A latch at threshold that decides on the input delay seconds before its
# strobe.
proc sine_latch {threshold delay {count 1024}} {
    global amplitude omega period
    set inputs {}
    set slopes {}
    set decisions {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$n * $period}]
        lappend inputs [expr {$amplitude * sin($omega * $time)}]
        lappend slopes [expr {$omega * $amplitude * cos($omega * $time)}]
        lappend decisions [expr {$amplitude * sin($omega * ($time - $delay)) > $threshold}]
    }
    list $inputs $slopes $decisions
}

# exact thresholds of that latch on each slope
proc expected {threshold delay} {
    global amplitude omega
    set angle [expr {asin($threshold / $amplitude)}]
    list [expr {$amplitude * sin($angle + $omega * $delay)}] \
        [expr {$amplitude * sin($angle - $omega * $delay)}]
}

# found minus exact, rising then falling, each within tolerance
proc close_to {found threshold delay {tolerance 0.05}} {
    lassign [expected $threshold $delay] rising falling
    list [expr {abs([dict get $found rising threshold] - $rising) <= $tolerance}] \
        [expr {abs([dict get $found falling threshold] - $falling) <= $tolerance}]
}

proc rounded {value {digits 3}} {
    format %.${digits}f $value
}

# Transistor table: rows every 0.25 ns, clk high for the first half of each
# 20 ns period from 10 ns, the input a sine in volts, and one output that
# shows from 1 ns after each strobe the decision of the input at the strobe
# against threshold.
proc strobe_table {threshold {vdd 1.8} {cycles 40}} {
    global omega
    set names {time clk vin q}
    foreach name $names {
        set column($name) {}
    }
    for {set row 0} {$row <= 80 * $cycles} {incr row} {
        set time [expr {0.25e-9 * $row}]
        set edge [expr {($row - 40) / 80}]
        set phase [expr {$row - 40 - 80 * $edge}]
        set latched [expr {$phase < 4 ? $edge - 1 : $edge}]
        set strobe [expr {10e-9 + 20e-9 * $latched}]
        if {$edge < 0} {
            set clock 0.0
        } elseif {$phase == 0} {
            set clock [expr {$vdd / 2.0}]
        } else {
            set clock [expr {$phase < 40 ? $vdd : 0.0}]
        }
        lappend column(time) $time
        lappend column(clk) $clock
        lappend column(vin) [expr {0.4 * sin($omega * $time)}]
        lappend column(q) [expr {$latched >= 0 && 0.4 * sin($omega * $strobe) > $threshold \
            ? $vdd : 0.0}]
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

# Model record of 0.4 sin(2 pi f n T) from conversion 0, after cal_rows
# conversions of calibration, with therm15 deciding against threshold and
# every other latch low. held moves the recorded input that many seconds
# back along the sine.
proc write_sine_record {path threshold {count 64} {held 0.0} {cal_rows 3}} {
    global omega period
    set channel [open $path w]
    for {set index -$cal_rows} {$index < 0} {incr index} {
        puts $channel "$index 0.0 [lrepeat 33 0] 1 0"
    }
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $period}]
        set input [expr {0.4 * sin($omega * $time)}]
        set latches [lrepeat 33 0]
        lset latches 16 [expr {$input > $threshold}]
        puts $channel [format "%d %.9e %s 0 1" $index \
            [expr {0.4 * sin($omega * ($time - $held))}] $latches]
    }
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# One latch on a sine
# ---------------------------------------------------------------------------

test slope-still "a latch without delay gives its threshold on both slopes" -body {
    lassign [sine_latch 2.0 0.0] inputs slopes decisions
    close_to [decflash::slope_thresholds $inputs $slopes $decisions 0.5] 2.0 0.0
} -result {1 1}

test slope-delay "a delay moves the rising threshold up and the falling one down" -body {
    lassign [sine_latch 2.0 0.4e-9] inputs slopes decisions
    set found [decflash::slope_thresholds $inputs $slopes $decisions 0.5]
    list {*}[close_to $found 2.0 0.4e-9] \
        [rounded [dict get $found rising threshold] 1] [rounded [dict get $found falling threshold] 1]
} -result {1 1 2.9 1.1}

test slope-delay-twice "twice the delay is not taken for it" -body {
    lassign [sine_latch 2.0 0.8e-9] inputs slopes decisions
    set found [decflash::slope_thresholds $inputs $slopes $decisions 0.5]
    list [close_to $found 2.0 0.8e-9] [close_to $found 2.0 0.4e-9]
} -result {{1 1} {0 0}}

test slope-below-zero "a negative threshold keeps its sign" -body {
    lassign [sine_latch -3.0 0.4e-9] inputs slopes decisions
    close_to [decflash::slope_thresholds $inputs $slopes $decisions 0.5] -3.0 0.4e-9
} -result {1 1}

test slope-sides "slopes of either sign are counted apart" -body {
    lassign [sine_latch 1.0 0.2e-9] inputs slopes decisions
    set found [decflash::slope_thresholds $inputs $slopes $decisions 0.5]
    list [dict get $found rising samples] [dict get $found falling samples] \
        [expr {[dict get $found rising step] < 0.11 && [dict get $found falling step] < 0.11}]
} -result {512 512 1}

test slope-swapped "a latch with its slopes swapped reads the other way" -body {
    lassign [sine_latch 2.0 0.4e-9] inputs slopes decisions
    set found [decflash::slope_thresholds $inputs \
        [lmap slope $slopes {expr {-$slope}}] $decisions 0.5]
    expr {[dict get $found rising threshold] < [dict get $found falling threshold]}
} -result 1

test slope-flat "a strobe on a flat top belongs to neither slope" -body {
    set found [decflash::slope_thresholds {-1.0 1.0 16.0 1.0 -1.0} {1 1 0 -1 -1} {0 1 1 1 0} 0.5]
    list [dict get $found rising samples] [dict get $found falling samples]
} -result {2 2}

test slope-one-way "a latch that never decides 1 on a slope fails" -body {
    lassign [sine_latch 17.0 0.0] inputs slopes decisions
    decflash::slope_thresholds $inputs $slopes $decisions 0.5
} -returnCodes error -result {the latch never decides 1 on the rising slope}

test slope-wrong-way "a decision far on the wrong side fails" -body {
    lassign [sine_latch 2.0 0.0] inputs slopes decisions
    set index [lsearch -exact [lmap input $inputs {expr {$input > 10.0}}] 1]
    lset decisions $index 0
    decflash::slope_thresholds $inputs $slopes $decisions 0.5
} -returnCodes error -match glob -result {decision 0 at * on the * slope, more than 0.5 from the threshold at *}

test slope-lengths "lists of unequal length fail" -body {
    decflash::slope_thresholds {0.0 1.0 2.0} {1 1 1} {0 1} 0.5
} -returnCodes error -match glob -result {inputs, slopes and decisions differ in length*}

test slope-garbled-input "an input that is not a number fails" -body {
    decflash::slope_thresholds {0.0 1.x 2.0 1.0} {1 1 -1 -1} {0 1 1 0} 0.5
} -returnCodes error -result {'1.x' is not a number}

test slope-garbled-decision "a decision that is not 0 or 1 fails" -body {
    decflash::slope_thresholds {0.0 1.0 2.0 1.0} {1 1 -1 -1} {0 1 x 0} 0.5
} -returnCodes error -result {decision 'x' is not 0 or 1}

test slope-no-window "a window that is not positive fails" -body {
    decflash::slope_thresholds {0.0 1.0 2.0 1.0} {1 1 -1 -1} {0 1 1 0} 0
} -returnCodes error -result {window '0' is not a positive number}

test slope-empty "no strobes fail" -body {
    decflash::slope_thresholds {} {} {} 0.5
} -returnCodes error -result {the latch never decides 0 on the rising slope}

# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

test error-known "half-differences and their difference in LSB" -body {
    set result [decflash::slope_error [dict create therm15 {0.070 0.020}] \
        [dict create therm15 {0.050 0.010}] 0.025]
    set entry [dict get $result latches therm15]
    list [rounded [dict get $entry model]] [rounded [dict get $entry transistors]] \
        [rounded [dict get $entry error]] [dict get $result worst_name]
} -result {1.000 0.800 0.200 therm15}

test error-offsets "a static offset on either side does not count" -body {
    set result [decflash::slope_error [dict create therm16 {0.100 0.040}] \
        [dict create therm16 {0.030 0.010}] 0.025]
    rounded [dict get $result worst]
} -result 0.800

test error-sign "model minus transistors, with its sign" -body {
    set result [decflash::slope_error [dict create therm16 {0.030 0.010}] \
        [dict create therm16 {0.100 0.040}] 0.025]
    rounded [dict get $result worst]
} -result -0.800

test error-worst-first "the larger error wins when it comes first" -body {
    set result [decflash::slope_error \
        [dict create therm15 {0.030 -0.030} therm16 {0.035 0.015}] \
        [dict create therm15 {0.010 -0.010} therm16 {0.030 0.020}] 0.025]
    list [rounded [dict get $result worst]] [dict get $result worst_name]
} -result {0.800 therm15}

test error-worst-last "the larger error wins when it comes last" -body {
    set result [decflash::slope_error \
        [dict create therm16 {0.035 0.015} therm15 {0.030 -0.030}] \
        [dict create therm16 {0.030 0.020} therm15 {0.010 -0.010}] 0.025]
    list [rounded [dict get $result worst]] [dict get $result worst_name]
} -result {0.800 therm15}

test error-worst-negative "a larger negative error beats a smaller positive one" -body {
    set result [decflash::slope_error \
        [dict create therm17 {0.010 0.000} therm18 {0.000 0.000}] \
        [dict create therm17 {0.000 0.000} therm18 {0.020 0.000}] 0.025]
    list [rounded [dict get $result worst]] [dict get $result worst_name]
} -result {-0.400 therm18}

test error-spread "the spread from the reference latch leaves a common lag out" -body {
    set result [decflash::slope_error \
        [dict create therm15 {0.060 -0.040} therm16 {0.090 -0.030}] \
        [dict create therm15 {0.010 -0.010} therm16 {0.050 0.010}] 0.025 therm15]
    list [rounded [dict get $result worst]] [rounded [dict get $result worst_spread]] \
        [dict get $result worst_spread_name] \
        [rounded [dict get $result latches therm15 spread]]
} -result {1.600 0.000 therm15 0.000}

test error-spread-first "the larger spread wins when it comes first" -body {
    set result [decflash::slope_error \
        [dict create therm15 {0.0 0.0} therm16 {0.030 -0.030} therm17 {0.010 0.000}] \
        [dict create therm15 {0.0 0.0} therm16 {0.010 -0.010} therm17 {0.000 0.000}] \
        0.025 therm15]
    list [rounded [dict get $result worst_spread]] [dict get $result worst_spread_name]
} -result {0.800 therm16}

test error-spread-last "the larger spread wins when it comes last" -body {
    set result [decflash::slope_error \
        [dict create therm15 {0.0 0.0} therm17 {0.010 0.000} therm16 {0.030 -0.030}] \
        [dict create therm15 {0.0 0.0} therm17 {0.000 0.000} therm16 {0.010 -0.010}] \
        0.025 therm15]
    list [rounded [dict get $result worst_spread]] [dict get $result worst_spread_name]
} -result {0.800 therm16}

test error-spread-sign "the spread keeps its sign against the reference" -body {
    set result [decflash::slope_error \
        [dict create therm15 {0.020 -0.020} therm16 {0.0 0.0}] \
        [dict create therm15 {0.0 0.0} therm16 {0.0 0.0}] 0.025 therm15]
    rounded [dict get $result worst_spread]
} -result -0.800

test error-reference "a reference latch that is not compared fails" -body {
    decflash::slope_error [dict create therm15 {0 0}] [dict create therm15 {0 0}] 0.025 therm19
} -returnCodes error -result {no reference latch therm19}

test error-latches "latches that differ between the two fail" -body {
    decflash::slope_error [dict create therm15 {0 0}] [dict create therm16 {0 0}] 0.025
} -returnCodes error -result {the model has latches therm15, the transistors therm16}

test error-count "a latch without both thresholds fails" -body {
    decflash::slope_error [dict create therm15 {0.01}] [dict create therm15 {0.01 0.0}] 0.025
} -returnCodes error -result {model, therm15: 1 thresholds, not 2}

test error-garbled "a threshold that is not a number fails" -body {
    decflash::slope_error [dict create therm15 {0.01 0.0}] [dict create therm15 {nan 0.0}] 0.025
} -returnCodes error -result {transistors, therm15: threshold 'nan' is not a number}

test error-empty "no latches fail" -body {
    decflash::slope_error {} {} 0.025
} -returnCodes error -result {no latches}

# ---------------------------------------------------------------------------
# Transistor strobes
# ---------------------------------------------------------------------------

test strobe-known "inputs, slopes and decisions at the strobes" -body {
    set table [strobe_table 0.05]
    set samples [decflash::strobe_samples $table 1.8 2 30 15e-9 q]
    set strobes [dict get $samples strobes]
    list [llength $strobes] [rounded [expr {1e9 * [lindex $strobes 0]}] 2] \
        [rounded [expr {1e9 * [lindex $strobes end]}] 2] \
        [expr {[dict get $samples decisions q] eq [lmap input [dict get $samples inputs] \
            {expr {$input > 0.05}}]}] \
        [expr {[lmap slope [dict get $samples slopes] {expr {$slope > 0}}] eq \
            [lmap strobe $strobes {expr {cos($omega * $strobe) > 0}}]}]
} -result {30 50.00 630.00 1 1}

test strobe-slope "the slope is in volts a second" -body {
    set table [strobe_table 0.05]
    set samples [decflash::strobe_samples $table 1.8 0 1 15e-9 q]
    set strobe [lindex [dict get $samples strobes] 0]
    set exact [expr {0.4 * $omega * cos($omega * $strobe)}]
    expr {abs([lindex [dict get $samples slopes] 0] / $exact - 1.0) < 0.01}
} -result 1

test strobe-jitter "an edge a little off the period is put back on it" -body {
    set table [strobe_table 0.05]
    set times [dict get $table time]
    set clock [dict get $table clk]
    set row [lsearch -exact -real $times 110e-9]
    lset clock $row 0.0
    lset clock [expr {$row + 1}] 1.8
    dict set table clk $clock
    set samples [decflash::strobe_samples $table 1.8 2 30 15e-9 q 200e-12]
    set strobes [dict get $samples strobes]
    list [expr {abs([lindex $strobes 3] - 110e-9) < 15e-12}] \
        [expr {[dict get $samples jitter] > 100e-12 && [dict get $samples jitter] < 130e-12}]
} -result {1 1}

test strobe-off-period "an edge far off the period fails" -body {
    set table [strobe_table 0.05]
    set times [dict get $table time]
    set clock [dict get $table clk]
    set row [lsearch -exact -real $times 110e-9]
    lset clock $row 0.0
    lset clock [expr {$row + 1}] 0.0
    lset clock [expr {$row + 2}] 1.8
    dict set table clk $clock
    decflash::strobe_samples $table 1.8 2 30 15e-9 q 200e-12
} -returnCodes error -match glob -result {clk edge at 110.3* ns lies * ps off the fitted period}

test strobe-short "too few clock edges fail" -body {
    decflash::strobe_samples [strobe_table 0.05] 1.8 4 40 15e-9 q
} -returnCodes error -result {clk rises 40 times, not 44}

test strobe-missing "a missing output fails" -body {
    decflash::strobe_samples [strobe_table 0.05] 1.8 2 30 15e-9 {q q41}
} -returnCodes error -result {no column q41}

test strobe-unresolved "an output between the rails fails" -body {
    set table [strobe_table 0.05]
    dict set table q [lmap value [dict get $table q] {expr {0.9}}]
    decflash::strobe_samples $table 1.8 2 30 15e-9 q
} -returnCodes error -match glob -result {q at 65 ns: latch output at 0.9 V has not resolved}

test strobe-time "time that does not increase fails" -body {
    set table [strobe_table 0.05]
    dict set table time [lreplace [dict get $table time] 5 5 0.0]
    decflash::strobe_samples $table 1.8 2 30 15e-9 q
} -returnCodes error -match glob -result {time does not increase at *}

test strobe-table "a garbled table fails before any sample" -body {
    decflash::read_table [file join $cases dynamic_garbled.dat] {time clk vin q40}
} -returnCodes error -match glob -result {*field '0.9v' is not a number}

# ---------------------------------------------------------------------------
# Model record
# ---------------------------------------------------------------------------

test model-known "inputs come from the sine, decisions from the record" -body {
    set path [write_sine_record [file join $scratch sine.rec] 0.02 64 125e-12]
    set samples [decflash::model_sine_samples $path $frequency 0.4 $period 64 therm15 130e-12]
    list [llength [dict get $samples inputs]] \
        [expr {[dict get $samples decisions therm15] eq \
            [lmap input [dict get $samples inputs] {expr {$input > 0.02}}]}] \
        [expr {abs([lindex [dict get $samples slopes] 0] / (0.4 * $omega) - 1.0) < 1e-9}] \
        [expr {[lindex [dict get $samples held] 0] < [lindex [dict get $samples inputs] 0]}]
} -result {64 1 1 1}

test model-stale "a record further off the sine than the stimulus step fails" -body {
    set path [write_sine_record [file join $scratch stale.rec] 0.02 64 250e-12]
    decflash::model_sine_samples $path $frequency 0.4 $period 64 therm15 130e-12
} -returnCodes error -match glob -result {conversion * holds * V where the sine is at * V}

test model-count "a record of another length fails" -body {
    set path [write_sine_record [file join $scratch short.rec] 0.02 60]
    decflash::model_sine_samples $path $frequency 0.4 $period 64 therm15 130e-12
} -returnCodes error -result {the record holds 60 conversions, not 64}

test model-name "an unknown latch fails" -body {
    set path [write_sine_record [file join $scratch name.rec] 0.02 64]
    decflash::model_sine_samples $path $frequency 0.4 $period 64 therm31 130e-12
} -returnCodes error -result {no latch therm31}

test model-calibrating "a conversion during calibration fails" -body {
    decflash::model_sine_samples [file join $cases dynamic_calibrating.rec] \
        $frequency 0.4 $period 4 therm15 130e-12
} -returnCodes error -result {conversion 1 before calibration ends}

test model-garbled "a garbled record fails" -body {
    decflash::model_sine_samples [file join $cases dynamic_garbled.rec] \
        $frequency 0.4 $period 4 therm15 130e-12
} -returnCodes error -match glob -result {*line 3: 'x' is not 0 or 1}

test model-missing "a missing record fails" -body {
    decflash::model_sine_samples [file join $scratch none.rec] \
        $frequency 0.4 $period 4 therm15 130e-12
} -returnCodes error -match glob -result {*: no such record}

cleanupTests
