# ---------------------------------------------------------------------------
# measure.test    decflash measurement package
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require decflash

set lsb 0.025

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc rounded {values {digits 4}} {
    set scale [expr {10.0 ** $digits}]
    lmap value $values {format %.${digits}f [expr {round($value * $scale) / $scale}]}
}

# Ramp sampled midway between multiples of step, quantised against
# transitions given in LSB. Transitions on the step grid are then recovered
# exactly by the code-density estimate.
proc quantise_ramp {transitions {low -17} {high 17} {step 0.1}} {
    global lsb
    set codes {}
    set inputs {}
    set count [expr {int(round(($high - $low) / $step))}]
    for {set i 0} {$i < $count} {incr i} {
        set input [expr {$low + ($i + 0.5) * $step}]
        set code 0
        foreach transition $transitions {
            if {$input > $transition} {
                incr code
            }
        }
        lappend codes $code
        lappend inputs [expr {$input * $lsb}]
    }
    list $codes $inputs
}

proc ideal_transitions {} {
    set result {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend result [expr {$k - 16.0}]
    }
    return $result
}

proc measured {transitions args} {
    global lsb
    lassign [quantise_ramp $transitions {*}$args] codes inputs
    set estimate [decflash::histogram_transitions $codes $inputs 32]
    dict set result transitions [lmap value $estimate {expr {$value / $lsb}}]
    dict set result missing [decflash::missing_codes $codes 32]
    dict merge $result [decflash::dnl_inl $estimate]
}

# ---------------------------------------------------------------------------
# Code density transitions, DNL and INL
# ---------------------------------------------------------------------------

test histogram-1.1 {ideal quantiser gives ideal transitions} -body {
    rounded [dict get [measured [ideal_transitions]] transitions]
} -result [rounded [ideal_transitions]]

test histogram-1.2 {ideal quantiser gives zero DNL, INL and no missing code} -body {
    set result [measured [ideal_transitions]]
    list [rounded [lindex [decflash::worst_abs [dict get $result dnl]] 0]] \
        [rounded [lindex [decflash::worst_abs [dict get $result inl]] 0]] \
        [dict get $result missing]
} -result {0.0000 0.0000 {}}

test histogram-1.3 {code 12 widened by 0.3 LSB and code 13 narrowed} -body {
    set transitions [ideal_transitions]
    lset transitions 12 [expr {[lindex $transitions 12] + 0.3}]
    set result [measured $transitions]
    set dnl [dict get $result dnl]
    list [rounded [lrange $dnl 10 13]] [rounded [lrange [dict get $result inl] 11 13]]
} -result {{0.0000 0.3000 -0.3000 0.0000} {0.0000 0.3000 0.0000}}

test histogram-1.4 {missing code 20 gives DNL -1 there} -body {
    set transitions [ideal_transitions]
    lset transitions 20 [lindex $transitions 19]
    set result [measured $transitions]
    list [dict get $result missing] [rounded [lrange [dict get $result dnl] 18 21]]
} -result {20 {0.0000 -1.0000 1.0000 0.0000}}

test histogram-1.5 {gain error leaves terminal DNL and INL at zero} -body {
    set transitions [lmap value [ideal_transitions] {expr {1.1 * $value}}]
    set result [measured $transitions -18 18]
    list [rounded [expr {[dict get $result mean] / $lsb}]] \
        [rounded [lindex [decflash::worst_abs [dict get $result dnl]] 0]] \
        [rounded [lindex [decflash::worst_abs [dict get $result inl]] 0]]
} -result {1.1000 0.0000 0.0000}

test histogram-1.6 {offset and bow peaking at code 9 give the bow as INL} -body {
    set transitions {}
    set bow {}
    for {set k 1} {$k <= 31} {incr k} {
        set error [expr {0.1 * min($k - 1, 31 - $k, 4) + ($k == 9 ? 0.1 : 0.0)}]
        lappend bow $error
        lappend transitions [expr {$k - 16 + 0.3 + $error}]
    }
    set result [measured $transitions]
    list [expr {[rounded [dict get $result inl]] eq [rounded $bow]}] \
        [rounded [decflash::worst_abs [dict get $result inl] 1]] \
        [rounded [lindex [decflash::worst_abs [dict get $result dnl]] 0]]
} -result {1 {0.5000 9.0000} 0.1000}

test histogram-1.7 {falling and shuffled ramps give the same transitions} -body {
    lassign [quantise_ramp [ideal_transitions]] codes inputs
    set order [lsort -integer -decreasing [lsearch -all $codes *]]
    set falling_codes [lmap i $order {lindex $codes $i}]
    set falling_inputs [lmap i $order {lindex $inputs $i}]
    set shuffled [lsort -command {apply {{a b} {expr {($a * 7919) % 340 - ($b * 7919) % 340}}}} \
        [lsearch -all $codes *]]
    set shuffled_codes [lmap i $shuffled {lindex $codes $i}]
    set shuffled_inputs [lmap i $shuffled {lindex $inputs $i}]
    list \
        [expr {[rounded [decflash::histogram_transitions $falling_codes $falling_inputs 32] 6] eq
               [rounded [decflash::histogram_transitions $codes $inputs 32] 6]}] \
        [expr {[rounded [decflash::histogram_transitions $shuffled_codes $shuffled_inputs 32] 6] eq
               [rounded [decflash::histogram_transitions $codes $inputs 32] 6]}]
} -result {1 1}

test histogram-1.8 {one bit found as a two-code converter} -body {
    lassign [quantise_ramp {-16.3}] bits inputs
    rounded [expr {[decflash::histogram_transitions $bits $inputs 2] / $lsb}]
} -result -16.3000

test histogram-1.9 {code 0 never seen is a missing code} -body {
    set result [measured [ideal_transitions] -14.9 17]
    dict get $result missing
} -result 0

test histogram-1.10 {code outside the range fails} -body {
    decflash::histogram_transitions {0 1 32} {0.1 0.2 0.3} 32
} -returnCodes error -match glob -result {code '32' outside 0 .. 31}

test histogram-1.11 {codes and inputs of unequal length fail} -body {
    decflash::histogram_transitions {0 1 2} {0.1 0.2} 32
} -returnCodes error -result {codes and inputs differ in length}

test dnl_inl-1.1 {uneven transitions, terminal based} -body {
    set result [decflash::dnl_inl {0 1 3 4}]
    list [rounded [dict get $result mean]] [rounded [dict get $result dnl]] \
        [rounded [dict get $result inl]]
} -result {1.3333 {-0.2500 0.5000 -0.2500} {0.0000 -0.2500 0.2500 0.0000}}

test dnl_inl-1.2 {end transitions that do not increase fail} -body {
    decflash::dnl_inl {4 3 2 1}
} -returnCodes error -result {end transitions do not increase}

test fit_deviation-1.1 {a straight line of step 2 leaves no deviation} -body {
    set result [decflash::fit_deviation {1 3 5 7 9}]
    list [rounded [dict get $result slope]] [rounded [dict get $result deviation]]
} -result {2.0000 {0.0000 0.0000 0.0000 0.0000 0.0000}}

test fit_deviation-1.2 {one raised transition, in fitted steps} -body {
    set result [decflash::fit_deviation {0 2 5 6 8}]
    list [rounded [dict get $result slope]] [rounded [dict get $result deviation]]
} -result {2.0000 {-0.1000 -0.1000 0.4000 -0.1000 -0.1000}}

test fit_deviation-1.3 {a lowered transition gives the opposite sign} -body {
    rounded [dict get [decflash::fit_deviation {0 2 3 6 8}] deviation]
} -result {0.1000 0.1000 -0.4000 0.1000 0.1000}

test fit_deviation-1.4 {two transitions fail} -body {
    decflash::fit_deviation {0 1}
} -returnCodes error -result {need at least three transitions}

test fit_deviation-1.5 {falling transitions fail} -body {
    decflash::fit_deviation {3 2 1}
} -returnCodes error -result {transitions do not increase along the fit}

test missing_codes-1.1 {gaps and the top code are found} -body {
    decflash::missing_codes {0 1 3 3 1} 5
} -result {2 4}

test missing_codes-1.2 {code outside the range fails} -body {
    decflash::missing_codes {0 5} 5
} -returnCodes error -result {code '5' outside 0 .. 4}

# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------

test worst_abs-1.1 {larger negative value found after a positive one} -body {
    decflash::worst_abs {0.2 -0.7}
} -result {-0.7 1}

test worst_abs-1.2 {larger negative value found before a positive one} -body {
    decflash::worst_abs {-0.7 0.2}
} -result {-0.7 0}

test worst_abs-1.3 {larger positive value in either order} -body {
    list [decflash::worst_abs {0.9 -0.3 0.1}] [decflash::worst_abs {0.1 -0.3 0.9}]
} -result {{0.9 0} {0.9 2}}

test worst_abs-1.4 {equal magnitudes give the earlier one} -body {
    list [decflash::worst_abs {0.4 -0.4}] [decflash::worst_abs {-0.4 0.4}]
} -result {{0.4 0} {-0.4 0}}

test worst_abs-1.5 {index counted from the first index given} -body {
    decflash::worst_abs {0.1 0.9 0.2} 1
} -result {0.9 2}

test worst_abs-1.6 {empty list fails} -body {
    decflash::worst_abs {}
} -returnCodes error -result {worst of an empty list}

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

set ramp_times  {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
set ramp_values {0 0 0.6 1.2 1.8 1.8 1.2 0.6 0}

test crossings-1.1 {rising crossing of a known ramp} -body {
    rounded [lmap time [decflash::crossings $ramp_times $ramp_values 0.9 rising] \
        {expr {$time * 1e9}}]
} -result 2.5000

test crossings-1.2 {falling crossing of a known ramp} -body {
    rounded [lmap time [decflash::crossings $ramp_times $ramp_values 0.9 falling] \
        {expr {$time * 1e9}}]
} -result 6.5000

test crossings-1.3 {a sample exactly at the level gives one crossing} -body {
    decflash::crossings {0 1 2 3} {0 0.9 1.8 1.8} 0.9 rising
} -result 1.0

test crossings-1.4 {clock edges in an ngspice wrdata table} -body {
    set table [decflash::read_table [file join $cases wrdata_rc.dat]]
    set times [dict get $table time]
    set clk [dict get $table clk]
    list [rounded [lmap time [decflash::crossings $times $clk 0.9 rising] {expr {$time * 1e9}}]] \
        [rounded [lmap time [decflash::crossings $times $clk 0.9 falling] {expr {$time * 1e9}}]]
} -result {1.2500 3.7500}

test crossings-1.5 {integer samples interpolate in floating point} -body {
    list [decflash::crossings {0 1} {0 2} 1 rising] [decflash::crossings {0 1} {2 0} 1 falling]
} -result {0.5 0.5}

test crossings-1.6 {unknown direction fails} -body {
    decflash::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {direction must be rising or falling, not 'up'}

test median-1.1 {odd and even counts} -body {
    list [decflash::median {3 1 2}] [decflash::median {4 1 3 2}]
} -result {2 2.5}

test sample_at-1.1 {linear interpolation between rows} -body {
    decflash::sample_at {0 1 2} {0 10 40} {0.5 1.5 2}
} -result {5.0 25.0 40.0}

test sample_at-1.2 {time outside the table fails} -body {
    decflash::sample_at {0 1 2} {0 10 40} {2.5}
} -returnCodes error -result {time 2.5 lies outside 0 .. 2}

test thermometer_code-1.1 {bubble counted, level at vdd/2 is low} -body {
    list [decflash::thermometer_code {1.8 1.8 0 1.8 0} 0.9] \
        [decflash::thermometer_code {0.9 1.0 0.8} 0.9] \
        [decflash::logic_levels {0.9 1.0 0.8} 0.9]
} -result {3 1 {0 1 0}}

# ---------------------------------------------------------------------------
# Strobes and calibration time
# ---------------------------------------------------------------------------

# clk rising through 0.9 V at 5.5 ns + 20 ns n, rows every 0.5 ns
proc clock_edges {periods} {
    set times {}
    set values {}
    for {set r 0} {$r < 40 * $periods} {incr r} {
        set phase [expr {$r % 40}]
        lappend times [expr {$r * 0.5e-9}]
        lappend values [expr {$phase <= 10 || $phase >= 32 ? 0.0 :
            $phase == 11 || $phase == 31 ? 0.9 : 1.8}]
    }
    decflash::crossings $times $values 0.9 rising
}

proc edge {n} {
    expr {5.5e-9 + 20e-9 * $n}
}

test strobes-1.1 {clock edges and period} -body {
    set edges [clock_edges 25]
    set spacings [lmap a [lrange $edges 0 end-1] b [lrange $edges 1 end] {expr {$b - $a}}]
    list [llength $edges] [rounded [expr {[lindex $edges 0] * 1e9}]] \
        [rounded [expr {[decflash::median $spacings] * 1e9}]]
} -result {25 5.5000 20.0000}

test strobes-1.2 {conversion strobes from two periods after done} -body {
    set strobes [decflash::conversion_strobes [clock_edges 21] [expr {[edge 5] + 3e-9}] \
        20e-9 [expr {[edge 20] + 10e-9}]]
    list [llength $strobes] [rounded [expr {[lindex $strobes 0] * 1e9}]] \
        [rounded [expr {[lindex $strobes end] * 1e9}]]
} -result {13 165.5000 405.5000}

test strobes-1.3 {last strobe needs half a period of data} -body {
    set strobes [decflash::conversion_strobes [clock_edges 21] [expr {[edge 5] + 3e-9}] \
        20e-9 [expr {[edge 20] + 9.5e-9}]]
    list [llength $strobes] [rounded [expr {[lindex $strobes end] * 1e9}]]
} -result {12 385.5000}

test cal_cycles-1.1 {done rising exactly on edge 10} -body {
    decflash::cal_cycles [clock_edges 25] 50e-9 [edge 10]
} -result 8

test cal_cycles-1.2 {done rising 3 ns after edge 10} -body {
    decflash::cal_cycles [clock_edges 25] 50e-9 [expr {[edge 10] + 3e-9}]
} -result 9

test cal_cycles-1.3 {edge at the reset crossing is not counted} -body {
    set edges [clock_edges 25]
    decflash::cal_cycles $edges [lindex $edges 3] [expr {[edge 10] + 3e-9}]
} -result 8

test cal_cycles-1.4 {done after the last edge fails} -body {
    decflash::cal_cycles [clock_edges 25] 50e-9 [expr {[edge 24] + 3e-9}]
} -returnCodes error -result {no clock edge at or after done}

# ---------------------------------------------------------------------------
# Table reader
# ---------------------------------------------------------------------------

test read_table-1.1 {ngspice wrdata layout} -body {
    set table [decflash::read_table [file join $cases wrdata_rc.dat]]
    list [dict keys $table] [llength [dict get $table time]] [lindex [dict get $table vin] 3]
} -result {{time clk out vin} 13 1.41740617e+00}

test read_table-1.2 {v(node) and node name the same column} -body {
    set table [decflash::read_table [file join $cases wrdata_rc.dat] {time V(out)}]
    list [dict keys $table] [lindex [dict get $table out] 4]
} -result {{time out} 9.39244210e-01}

test read_table-1.3 {missing file fails} -body {
    decflash::read_table [file join $cases nokit.dat]
} -returnCodes error -match glob -result {*nokit.dat: no such file}

test read_table-1.4 {garbled line fails} -body {
    decflash::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*garbled.dat:7: 3 fields, header has 4}

test read_table-1.5 {non-numeric field fails} -body {
    decflash::read_table [file join $cases non_numeric.dat]
} -returnCodes error -match glob -result {*non_numeric.dat:5: field 'nan' is not a number}

test read_table-1.6 {missing column fails} -body {
    decflash::read_table [file join $cases wrdata_rc.dat] {time clk done}
} -returnCodes error -match glob -result {*wrdata_rc.dat: no column done}

test read_table-1.7 {header without rows fails} -body {
    decflash::read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*header_only.dat: no data rows}

# ---------------------------------------------------------------------------
# Histogram and table times
# ---------------------------------------------------------------------------

test code_histogram-1.1 {counts by code} -body {
    decflash::code_histogram {2 0 2 3 2} 4
} -result {1 0 3 1}

test code_histogram-2.1 {a code past the top fails} -body {
    decflash::code_histogram {0 4} 4
} -returnCodes error -result {code '4' outside 0 .. 3}

test code_histogram-2.2 {a garbled code fails} -body {
    decflash::code_histogram {0 1x} 4
} -returnCodes error -result {code '1x' outside 0 .. 3}

test table_times-1.1 {the time column of a good table} -body {
    decflash::table_times {time {0 1e-9 2e-9} clk {0 1 0}} clk
} -result {0 1e-9 2e-9}

test table_times-2.1 {a missing column fails} -body {
    decflash::table_times {time {0 1e-9} clk {0 1}} {clk vin}
} -returnCodes error -result {no column vin}

test table_times-2.2 {time that stands still fails} -body {
    decflash::table_times {time {0 1e-9 1e-9} clk {0 1 0}} clk
} -returnCodes error -result {time does not increase at 1e-9}

# ---------------------------------------------------------------------------
# Clock edges
# ---------------------------------------------------------------------------

# A 1.8 V clock that rises linearly over 2 ns from 10 ns, after a falling
# edge from 4 to 5 ns: 10%, 50% and 90% at 10.2, 11.0 and 11.8 ns.
proc clock_wave {} {
    set times {0 4e-9 5e-9 10e-9 12e-9 15e-9}
    set values {1.8 1.8 0.0 0.0 1.8 1.8}
    list $times $values
}

test edge-times-known {a linear rise gives its 10, 50 and 90% times} -body {
    lassign [clock_wave] times values
    set edge [decflash::edge_times $times $values 1.8 0.0]
    lmap key {low middle high} {format %.2f [expr {1e9 * [dict get $edge $key]}]}
} -result {10.20 11.00 11.80}

test edge-times-supply {half the supply moves every mark to the lower half of the rise} -body {
    lassign [clock_wave] times values
    set edge [decflash::edge_times $times $values 0.9 0.0]
    lmap key {low middle high} {format %.2f [expr {1e9 * [dict get $edge $key]}]}
} -result {10.10 10.50 10.90}

test edge-times-falling {a falling edge only gives no rise} -body {
    decflash::edge_times {0 4e-9 5e-9} {1.8 1.8 0.0} 1.8 0.0
} -returnCodes error -match glob -result {no rise through 10% *}

test edge-times-after {an edge before the time given is not taken} -body {
    lassign [clock_wave] times values
    decflash::edge_times $times $values 1.8 11.5e-9
} -returnCodes error -match glob -result {no rise through 10% *}

test edge-times-supply-garbled {a supply that is not positive} -body {
    lassign [clock_wave] times values
    decflash::edge_times $times $values 0 0.0
} -returnCodes error -result {supply '0' is not positive}

# A 0.5 V step through tau = 100 ns on a 1 ns grid comes within 1 % of the
# step (5 mV) of its end value at tau ln(100), 460.5 ns, so from the 461 ns
# point.
proc charge_curve {sign} {
    set times {}
    set values {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend values [expr {0.7 + $sign * 0.5 * (1.0 - exp(-$time / 100e-9))}]
    }
    list $times $values
}

test settle_time-1.1 {rising exponential settles at tau ln(100)} -body {
    lassign [charge_curve 1] times values
    format %.1f [expr {1e9 * [decflash::settle_time $times $values 0.005 1000e-9]}]
} -result 461.0

test settle_time-1.2 {falling exponential settles at the same time} -body {
    lassign [charge_curve -1] times values
    format %.1f [expr {1e9 * [decflash::settle_time $times $values 0.005 1000e-9]}]
} -result 461.0

test settle_time-1.3 {a second excursion moves the time later} -body {
    decflash::settle_time {0 1 2 3 4 5} {0 1 1 3 1 1} 0.1 5
} -result 4

test settle_time-1.4 {a curve never outside settles at its first point} -body {
    decflash::settle_time {0 1 2 3} {1.0 1.05 1.0 1.0} 0.1 3
} -result 0

test settle_time-1.5 {points after until are not read} -body {
    decflash::settle_time {0 1 2 3 4} {0 1 1 1 5} 0.1 3
} -result 1

test settle_time-1.6 {a tolerance that is not positive fails} -body {
    decflash::settle_time {0 1 2} {0 1 1} 0 2
} -returnCodes error -result {tolerance '0' is not positive}

test settle_time-1.7 {columns of unequal length fail} -body {
    decflash::settle_time {0 1 2} {0 1} 0.1 2
} -returnCodes error -result {times and values differ in length}

test settle_time-1.8 {until outside the table fails} -body {
    decflash::settle_time {0 1 2} {0 1 1} 0.1 3
} -returnCodes error -match glob -result {time 3 lies outside*}

test read_text-1.1 {a file's whole text comes back} -body {
    set text [decflash::read_text [file join $cases wrdata_rc.dat]]
    list [string length $text] [regexp -all -inline {\S+} [lindex [split $text \n] 0]]
} -result {910 {time clk v(out) vin}}

test read_text-1.2 {a path that is not a file fails, naming what was asked for} -body {
    decflash::read_text [file join $cases nokit.rec] record
} -returnCodes error -match glob -result {*nokit.rec: no such record}

test read_text-1.3 {a folder is not a file} -body {
    decflash::read_text $cases
} -returnCodes error -match glob -result {*: no such file}

cleanupTests
