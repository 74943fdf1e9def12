# ---------------------------------------------------------------------------
# model.test    model records, SNDR, sine histogram and model run
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build tcl tests model]
file mkdir $scratch
lappend auto_path [file join $root tcl]
package require decflash

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

set pi [expr {acos(-1)}]

# An ideal 5-bit quantiser of a sine of amplitude lsb LSB about mid-scale,
# with thresholds moved by the dict shifts (transition k, in LSB).
proc quantise {samples cycles amplitude {shifts {}} {error_amplitude 0} {error_cycles 0}} {
    global pi
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        set value [expr {16.0 + $amplitude * sin(2.0 * $pi * $cycles * $n / $samples) \
            + $error_amplitude * sin(2.0 * $pi * $error_cycles * $n / $samples)}]
        set code 0
        for {set k 1} {$k < 32} {incr k} {
            set threshold $k
            if {[dict exists $shifts $k]} {
                set threshold [expr {$k + [dict get $shifts $k]}]
            }
            if {$value >= $threshold} {
                set code $k
            }
        }
        lappend codes $code
    }
    return $codes
}

# A sine plus a tone at Nyquist, which carries exactly its own power.
proc sine_with_nyquist {samples cycles amplitude nyquist} {
    global pi
    set values {}
    for {set n 0} {$n < $samples} {incr n} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $samples) \
            + ($n % 2 ? -$nyquist : $nyquist)}]
    }
    return $values
}

# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

test sndr-ideal {an ideal 5-bit quantiser of a full-scale sine gives 6.02 N + 1.76 dB} -body {
    set fit [decflash::model::sine_sndr [quantise 2048 941 16.0] [expr {941 / 2048.0}]]
    expr {abs([dict get $fit sndr_db] - 31.86) < 0.3}
} -result 1

test sndr-exact {a sine with a Nyquist tone of known power} -body {
    set fit [decflash::model::sine_sndr [sine_with_nyquist 1024 467 10.0 0.1] [expr {467 / 1024.0}]]
    list [format %.3f [dict get $fit sndr_db]] [format %.4f [dict get $fit amplitude]]
} -result {36.990 10.0000}

test sndr-known-drop {a tone of 0.5 LSB added to the quantiser's codes} -body {
    global pi
    set ratio [expr {941 / 2048.0}]
    set codes [quantise 2048 941 16.0]
    set ideal [decflash::model::sine_sndr $codes $ratio]
    set noisy {}
    set n 0
    foreach code $codes {
        lappend noisy [expr {$code + 0.5 * sin(2.0 * $pi * 101 * $n / 2048.0)}]
        incr n
    }
    set worse [dict get [decflash::model::sine_sndr $noisy $ratio] sndr_db]
    set signal [expr {[dict get $ideal amplitude] ** 2 / 2.0}]
    set noise [expr {$signal / 10.0 ** ([dict get $ideal sndr_db] / 10.0)}]
    set expected [expr {10.0 * log10($signal / ($noise + 0.125))}]
    list [expr {abs($worse - $expected) < 0.1}] [expr {[dict get $ideal sndr_db] - $worse > 3.0}]
} -result {1 1}

test sndr-wrong-frequency {a fit at the wrong frequency sees no signal} -body {
    set fit [decflash::model::sine_sndr [quantise 2048 941 16.0] [expr {937 / 2048.0}]]
    expr {[dict get $fit sndr_db] < 0}
} -result 1

test sndr-too-few {a record too short to fit} -body {
    decflash::model::sine_sndr {1 2 3} 0.25
} -returnCodes error -match glob -result {*too few*}

test sndr-garbled {a sample that is not a number} -body {
    decflash::model::sine_sndr [lreplace [quantise 64 29 16.0] 5 5 x] [expr {29 / 64.0}]
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Sine histogram
# ---------------------------------------------------------------------------

proc histogram_linearity {codes} {
    decflash::dnl_inl [decflash::model::sine_histogram_transitions $codes 32]
}

test histogram-ideal {an ideal quantiser, slightly overdriven} -body {
    set linearity [histogram_linearity [quantise 8192 1021 16.4]]
    list [expr {abs([lindex [decflash::worst_abs [dict get $linearity dnl]] 0]) < 0.05}] \
        [expr {abs([lindex [decflash::worst_abs [dict get $linearity inl]] 0]) < 0.05}]
} -result {1 1}

test histogram-shifted {transition 10 moved up 0.3 LSB widens code 9 and narrows code 10} -body {
    set linearity [histogram_linearity [quantise 8192 1021 16.4 {10 0.3}]]
    set dnl [dict get $linearity dnl]
    set inl [dict get $linearity inl]
    # dnl index k is code k + 1, inl index k is transition k + 1
    list [format %+.1f [lindex $dnl 8]] [format %+.1f [lindex $dnl 9]] \
        [format %+.1f [lindex $inl 9]]
} -result {+0.3 -0.3 +0.3}

test histogram-shifted-down {transition 20 moved down 0.2 LSB} -body {
    set linearity [histogram_linearity [quantise 8192 1021 16.4 {20 -0.2}]]
    set dnl [dict get $linearity dnl]
    list [format %+.1f [lindex $dnl 18]] [format %+.1f [lindex $dnl 19]]
} -result {-0.2 +0.2}

test histogram-no-overdrive {a sine that misses an end code} -body {
    histogram_linearity [quantise 2048 467 14.0]
} -returnCodes error -match glob -result {*both end codes*}

test histogram-bad-code {a code outside the converter's range} -body {
    decflash::model::sine_histogram_transitions {0 31 32} 32
} -returnCodes error -match glob -result {*outside*}

test histogram-empty {no samples} -body {
    decflash::model::sine_histogram_transitions {} 32
} -returnCodes error -result {no samples}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

test record-good {codes come from the conversions from index 0 on} -body {
    set rows [decflash::model::read_record [file join $cases model_good.rec]]
    set result [decflash::model::record_codes $rows]
    list [llength $rows] [dict get $result codes] [dict get $result inputs]
} -result {3 {0 31} {-0.01 0.02}}

test record-missing {a record that was never written} -body {
    decflash::model::read_record [file join $cases model_none.rec]
} -returnCodes error -match glob -result {*no such record}

foreach {name file message} {
    short-row   model_short_row.rec   {*fields, not 37}
    not-binary  model_not_binary.rec  {*'2' is not 0 or 1}
    index-gap   model_index_gap.rec   {*index 2 after 0}
    bad-vin     model_bad_vin.rec     {*is not an index and a voltage}
} {
    test record-$name "a garbled record: $name" -body {
        decflash::model::read_record [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test record-no-done {a conversion before DONE} -body {
    decflash::model::record_codes [decflash::model::read_record [file join $cases model_no_done.rec]]
} -returnCodes error -match glob -result {*before DONE}

# ---------------------------------------------------------------------------
# Latch regeneration fit and parameter file
# ---------------------------------------------------------------------------

test regeneration-known {delay 0.2 ns plus 30 ps per neper} -body {
    set overdrives {1e-4 1e-3 1e-2}
    set delays [lmap v $overdrives {expr {0.2e-9 + 30e-12 * log(1.0 / $v)}}]
    set fit [decflash::model::regeneration_fit $overdrives $delays]
    list [format %.3g [dict get $fit delay]] [format %.3g [dict get $fit regeneration]]
} -result {2e-10 3e-11}

test regeneration-backwards {delays that grow with overdrive} -body {
    decflash::model::regeneration_fit {1e-4 1e-2} {1e-9 2e-9}
} -returnCodes error -match glob -result {*does not grow*}

test parameters-garbled {a parameter that is not a number} -body {
    decflash::model::write_parameters [file join $scratch bad.txt] {preamp_gain {4.0 x}}
} -returnCodes error -result {parameter preamp_gain 1 is 'x'}

# ---------------------------------------------------------------------------
# Model on nominal values
# ---------------------------------------------------------------------------

# The model's own nominal parameters, no noise draw that matters, and the
# transistor ramp bench's stimulus: every code must come out in order.
# The model's own nominal parameters put every null a quarter code above
# code 15, and the transistor ramp bench's stimulus must give every code in
# order. The phased finish leaves some channels one code off, so the codes
# are held to 15 or 16.
test model-ramp {the nominal model converts the ramp with every code} -body {
    set folder [file join $scratch ramp]
    file delete -force $folder
    file mkdir $folder
    set record [decflash::model::simulate "" {kind ramp cycles 320 low -0.42 high 0.42} $folder]
    set codes [dict get [decflash::model::record_codes [decflash::model::read_record $record]] codes]
    list [llength $codes] [decflash::missing_codes $codes 32] \
        [expr {[lsort -integer $codes] eq $codes}] \
        [lsort -unique [lmap code [decflash::model::read_trim $record] {expr {$code in {15 16}}}]]
} -result {320 {} 1 1}

# 10 mV at a gain of 5 is 50 mV at the output, about 4.3 codes of 11.5 mV
# above the nominal null.
test model-offset-trimmed {a preamp offset in the parameter file is trimmed out} -body {
    set folder [file join $scratch offset]
    file delete -force $folder
    file mkdir $folder
    set parameters [file join $folder parameters.txt]
    set channel [open $parameters w]
    puts $channel "preamp_offset 4 0.010"
    close $channel
    set record [decflash::model::simulate $parameters {kind ramp cycles 320 low -0.42 high 0.42} $folder]
    expr {[lindex [decflash::model::read_trim $record] 4] in {19 20}}
} -result 1

test model-bad-parameter {a parameter the model does not know} -body {
    set folder [file join $scratch unknown]
    file delete -force $folder
    file mkdir $folder
    set parameters [file join $folder parameters.txt]
    set channel [open $parameters w]
    puts $channel "preamp_gian 4 5.0"
    close $channel
    decflash::model::simulate $parameters {kind ramp cycles 20 low -0.42 high 0.42} $folder
} -returnCodes error -match glob -result {*unknown parameter preamp_gian*}

cleanupTests
