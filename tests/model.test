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

# ---------------------------------------------------------------------------
# Latch apertures and tap delays
# ---------------------------------------------------------------------------

# Buffers 0 to 3 at 300, 310, 320 and 330 ps; latch k's ramp crosses at
# 1.3 ns + k ps.
test apertures-known {step times less each latch's own clock pin delay} -body {
    set crossings {}
    for {set k 0} {$k < 36} {incr k} {
        lappend crossings [expr {1.3e-9 + $k * 1e-12}]
    }
    set apertures [decflash::model::Apertures $crossings {300e-12 310e-12 320e-12 330e-12}]
    lmap k {0 8 9 17 18 35} {format %.0f [expr {1e12 * [lindex $apertures $k]}]}
} -result {1000 1008 999 1007 998 1005}

test apertures-before-clock {a crossing before the latch's clock pin edge} -body {
    decflash::model::Apertures [lrepeat 36 0.2e-9] {300e-12 310e-12 320e-12 330e-12}
} -returnCodes error -match glob -result {latch 0 samples 0.1 ns before CLK at its pin}

test apertures-one-buffer {one buffer for every latch, as the latch deck has it} -body {
    set crossings {}
    for {set k 0} {$k < 36} {incr k} {
        lappend crossings [expr {1.3e-9 + $k * 1e-12}]
    }
    set apertures [decflash::model::Apertures $crossings {600e-12}]
    lmap k {0 17 35} {format %.0f [expr {1e12 * [lindex $apertures $k]}]}
} -result {700 717 735}

test apertures-short {five clock pins share 36 latches unevenly} -body {
    decflash::model::Apertures [lrepeat 36 1e-9] {300e-12 310e-12 320e-12 330e-12 340e-12}
} -returnCodes error -match glob -result {*and 5 pin delays*}

test apertures-none {no clock pin} -body {
    decflash::model::Apertures [lrepeat 36 1e-9] {}
} -returnCodes error -match glob -result {*and 0 pin delays*}

# One pole of 1 ns at 23 MHz: the response 1 / (1 + j w tau).
test phase-tau-known {one pole's phase gives its time constant} -body {
    set w [expr {2.0 * acos(-1) * 23e6}]
    set d [expr {1.0 + ($w * 1e-9) ** 2}]
    format %.4f [expr {1e9 * [decflash::model::PhaseTau [expr {4.0 / $d}] [expr {-4.0 * $w * 1e-9 / $d}] 23e6]}]
} -result {1.0000}

test phase-tau-two-poles {poles of 0.85 and 0.17 ns lag a 23 MHz sine by about their sum} -body {
    set w [expr {2.0 * acos(-1) * 23e6}]
    set phase [expr {-atan($w * 0.85e-9) - atan($w * 0.17e-9)}]
    format %.2f [expr {1e9 * [decflash::model::PhaseTau [expr {cos($phase)}] [expr {sin($phase)}] 23e6]}]
} -result {1.02}

test phase-tau-lead {a response that leads is no pole} -body {
    decflash::model::PhaseTau 1.0 0.1 23e6
} -returnCodes error -match glob -result {node phase 0.09967 rad *}

test phase-tau-inverted {an inverted node lags by more than a quarter period} -body {
    decflash::model::PhaseTau -1.0 -0.1 23e6
} -returnCodes error -match glob -result {node phase -3.042 rad *}

test phase-tau-garbled {a part that is not a number} -body {
    decflash::model::PhaseTau 1.0 nan0 23e6
} -returnCodes error -result {imaginary part 'nan0' is not a number}

# The drawn latch's instant moves every schematic latch by its difference
# from their mean, 0.3 ns here.
test drawn-apertures-known {each latch keeps its own spread about the drawn instant} -body {
    set schematic [lrepeat 36 0.3e-9]
    lset schematic 0 0.2e-9
    lset schematic 35 0.4e-9
    set apertures [decflash::model::drawn_apertures $schematic 1.1e-9]
    lmap k {0 1 35} {format %.0f [expr {1e12 * [lindex $apertures $k]}]}
} -result {1000 1100 1200}

test drawn-apertures-count {35 schematic apertures} -body {
    decflash::model::drawn_apertures [lrepeat 35 0.3e-9] 1.1e-9
} -returnCodes error -result {35 schematic apertures, not 36}

test drawn-apertures-negative {a drawn instant before the clock} -body {
    decflash::model::drawn_apertures [lrepeat 36 0.3e-9] -0.1e-9
} -returnCodes error -result {drawn aperture '-0.1e-9' is not a positive time}

test drawn-deck-text {the parked clock and the plain input become a running clock and a ramp} -body {
    set text "* slices\nVINPS     INPS   0      dc {vcm} ac 0.5\nVCLK      CLKS   0      0\nXCLK CLKS VSS VSS VDD VDD CLK x\n"
    set lines [split [decflash::model::DrawnDeckText $text] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3]
} -result {{VINPS     INPS0  0      dc {vcm}} {VRAMP     INPS   INPS0  pulse(0 0 0 10p 10p 1 2)} {VCLK      CLKS   0      pulse(0 {vdd} 9.95e-09 100p 100p 9.9e-09 2e-08)}}

test drawn-deck-text-missing {a deck without the parked clock} -body {
    decflash::model::DrawnDeckText "VINPS     INPS   0      dc {vcm} ac 0.5\n"
} -returnCodes error -match glob -result {model_slices.inc has 0 lines like *VCLK*}

test drawn-deck-text-twice {a deck with two inputs} -body {
    decflash::model::DrawnDeckText "VCLK CLKS 0 0\nVINPS INPS 0 dc {vcm} ac 0.5\nVINPS INPS 0 dc {vcm} ac 0.5\n"
} -returnCodes error -match glob -result {model_slices.inc has 2 lines like *VINPS*}

# The drawn slice's clock wiring: capacitors on CLK inside decflash_slice,
# either terminal, a continuation line; one on CLK in another subcircuit
# and one between two other nets are not counted.
proc wiring_case {name text} {
    file mkdir $::scratch
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
set wiring_netlist {* extracted
.subckt decflash_slice VDD VSS VINP VINN CLK Q0
X1 a CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 CLK Q0 1.5e-15
C2 VDD CLK 2.5e-16
C3
+ CLK VSS 3e-15
C4 Q0 VSS 9e-15
.ends
.subckt decflash_bias VDD VSS CLK
C9 CLK VSS 1e-12
.ends
}

test clock-wiring-known {capacitors on CLK inside the drawn slice only} -body {
    set path [wiring_case wiring_known.spice $wiring_netlist]
    format %.3e [decflash::model::clock_wiring $path]
} -result {4.750e-15}

test clock-wiring-no-slice {a netlist without the drawn slice} -body {
    set path [wiring_case wiring_none.spice ".subckt decflash_bias VDD VSS CLK\nC9 CLK VSS 1e-12\n.ends\n"]
    decflash::model::clock_wiring $path
} -returnCodes error -match glob -result {*holds no decflash_slice subcircuit}

test clock-wiring-schematic {a slice with no capacitor on CLK} -body {
    set path [wiring_case wiring_schematic.spice ".subckt decflash_slice VDD CLK Q0\nC4 Q0 VDD 1e-15\n.ends\n"]
    decflash::model::clock_wiring $path
} -returnCodes error -match glob -result {*no capacitor on the drawn slice's CLK}

test clock-wiring-garbled {a capacitor value that is not a number} -body {
    set path [wiring_case wiring_garbled.spice ".subckt decflash_slice VDD CLK Q0\nC1 CLK Q0 1.5x\n.ends\n"]
    decflash::model::clock_wiring $path
} -returnCodes error -match glob -result {*capacitor C1 has the value '1.5x'}

test clock-wiring-unended {a slice subcircuit that never ends} -body {
    set path [wiring_case wiring_open.spice ".subckt decflash_slice VDD CLK Q0\nC1 CLK Q0 1e-15\n"]
    decflash::model::clock_wiring $path
} -returnCodes error -match glob -result {*decflash_slice has no .ends}

test clock-wiring-missing {a netlist file that is not there} -body {
    decflash::model::clock_wiring [file join $scratch nofile.spice]
} -returnCodes error -match glob -result {*no such file*}

test core-clock-known {the core's clock buffer cell and trunk in farads} -body {
    set text "XS0 VDD VSS CLKI decflash_slice\nXCKB      CLK    VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_16  \$ a comment\nCCKT      CLKI   VSS 120f    \$ trunk\n"
    set clock [decflash::model::core_clock $text]
    list [dict get $clock cell] [format %.3e [dict get $clock trunk]]
} -result {sky130_fd_sc_hd__clkbuf_16 1.200e-13}

test core-clock-the-project-core {the committed core has its clock buffer and trunk} -body {
    set clock [decflash::model::core_clock [decflash::read_text [file join $decflash::model::root spice core.spice]]]
    list [string match sky130_fd_sc_hd__clkbuf_* [dict get $clock cell]] [expr {[dict get $clock trunk] > 1e-14}]
} -result {1 1}

test core-clock-no-buffer {a core whose latches hang on the pin} -body {
    decflash::model::core_clock "XS0 VDD VSS CLK decflash_slice\nCCKT CLKI VSS 100f\n"
} -returnCodes error -match glob -result {*no XCKB line from CLK to CLKI}

test core-clock-no-trunk {a core without the trunk estimate} -body {
    decflash::model::core_clock "XCKB CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_16\n"
} -returnCodes error -match glob -result {*no CCKT line on CLKI}

test core-clock-garbled {a trunk value that is not a number} -body {
    decflash::model::core_clock "XCKB CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_16\nCCKT CLKI VSS 1.5x\n"
} -returnCodes error -match glob -result {*CCKT has the value '1.5x'}

# Taps 150 ps behind an even mix of two equal nodes, and behind 0.7 of
# node 4 and 0.3 of a different node 5. The mix of the second is 0.45 - 0.05j.
proc delayed {response delay} {
    lassign $response a b
    set phase [expr {-2.0 * acos(-1) * 23e6 * $delay}]
    list [expr {$a * cos($phase) - $b * sin($phase)}] [expr {$a * sin($phase) + $b * cos($phase)}]
}

test tap-delay-known {a tap 150 ps behind its mix of nodes 4 and 5} -body {
    list [format %.1f [expr {1e12 * [decflash::model::TapDelay 0.5 {0.6 -0.2} {0.6 -0.2} \
            [delayed {0.6 -0.2} 150e-12] 23e6]}]] \
        [format %.1f [expr {1e12 * [decflash::model::TapDelay 0.7 {0.6 -0.2} {0.1 0.3} \
            [delayed {0.45 -0.05} 150e-12] 23e6]}]]
} -result {150.0 150.0}

test tap-delay-lead {a tap ahead of its nodes gives a negative delay} -body {
    set phase [expr {2.0 * acos(-1) * 23e6 * 40e-12}]
    format %.1f [expr {1e12 * [decflash::model::TapDelay 0.5 {1 0} {1 0} \
        [list [expr {cos($phase)}] [expr {sin($phase)}]] 23e6]}]
} -result -40.0

test tap-delay-bad-share {a share outside 0 to 1, as an ill-conditioned fit gives} -body {
    decflash::model::TapDelay -1.36 {1 0} {0.99 0} {1 0} 23e6
} -returnCodes error -result {tap share '-1.36' is not between 0 and 1}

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

# Tap 1 of node 4 (therm16) on a full-scale 23 MHz sine. The nominal pole
# of 0.8 ns and the tap's 0.15 ns lag the input by 0.95 ns, where the sine
# moves 0.0578 V/ns, so a latch that samples at the edge puts its rising
# threshold 2.2 LSB above the mean and its falling one as far below.
# Sampling 0.95 ns after the edge takes the lag out.
proc aperture_half_difference {aperture} {
    global scratch
    set folder [file join $scratch aperture_[expr {round($aperture * 1e12)}]]
    file delete -force $folder
    file mkdir $folder
    set parameters [file join $folder parameters.txt]
    set channel [open $parameters w]
    for {set k 0} {$k < 36} {incr k} {
        puts $channel "latch_aperture $k $aperture"
        puts $channel "tap_noise $k 0"
    }
    close $channel
    set frequency [expr {50e6 * 471 / 1024.0}]
    set record [decflash::model::simulate $parameters \
        [dict create kind sine frequency $frequency amplitude 0.4 samples 1024] $folder]
    set samples [decflash::model_sine_samples $record $frequency 0.4 20e-9 1024 therm16 2e-12]
    set slope [decflash::slope_thresholds [dict get $samples inputs] [dict get $samples slopes] \
        [dict get $samples decisions therm16] 0.0125]
    expr {([dict get $slope rising threshold] - [dict get $slope falling threshold]) / 0.05}
}

test model-aperture {a latch that samples after the edge by the pole's lag shows none} -body {
    set at_edge [aperture_half_difference 0.0]
    set delayed [aperture_half_difference 0.95e-9]
    list [expr {$at_edge > 1.9 && $at_edge < 2.5}] [expr {abs($delayed) < 0.2}] \
        [format %.2f $at_edge] [format %.2f $delayed]
} -match glob -result {1 1 *}

test model-aperture-negative {a latch that would sample before the edge} -body {
    set folder [file join $scratch aperture_negative]
    file delete -force $folder
    file mkdir $folder
    set parameters [file join $folder parameters.txt]
    set channel [open $parameters w]
    puts $channel "latch_aperture 7 -1e-10"
    close $channel
    decflash::model::simulate $parameters {kind ramp cycles 20 low -0.42 high 0.42} $folder
} -returnCodes error -match glob -result {*latch 7 aperture*outside the clock's high phase*}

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
