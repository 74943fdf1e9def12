# ---------------------------------------------------------------------------
# model.tcl    model characterisation, model runs and SNDR
# ---------------------------------------------------------------------------

namespace eval ::decflash::model {
    namespace export characterise compile simulate read_record read_trim record_codes \
        sine_sndr sine_histogram_transitions write_parameters regeneration_fit \
        clock_wiring core_clock

    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # converter
    variable period      20e-9
    variable first_edge  10e-9
    variable lsb         0.025
    variable preamps     9
    variable latches     36

    # preamp ramp, differential volts either side of zero
    variable sweep_span  0.65
    variable ramp_time   13e-6

    # latch bisection, volts at the latch input
    variable latch_source  5e3
    variable latch_bracket 32e-3
    variable latch_halvings 9
    variable overdrives    {1e-3 4e-3 20e-3}
    variable read_delay    11e-9

    # aperture bisection: a ramp through each latch's threshold, the times
    # it crosses after the clock source's edge, and the full-scale input
    # whose slope at the frequency below sets the ramp's
    variable aperture_span     50e-3
    variable aperture_bracket  {-1e-9 3e-9}
    variable aperture_halvings 9
    variable full_scale        0.4

    # frequency of the tap delays, the SNDR row's input
    variable delay_frequency 23e6

    # The latches' clock as the converter has it: the benches' kit clkbuf_8
    # drives the macro's CLK pin, and the core's own clock buffer (read from
    # spice/core.spice) drives the 36 slice latches, the link's 3 dummies,
    # the drawn clock wiring of nine slices and the core's trunk estimate.
    # A latch's sampling instant after the midpoint of its clock edge grows
    # with the edge's rise time; apertures and delays are referred to the pin.
    variable pin_driver    sky130_fd_sc_hd__clkbuf_8
    variable clock_dummies 3
    variable clock_slices  9

    # The drawn latch, timed in its place at node 4 of the extracted slices:
    # the input ramps through node 4's threshold at a full-scale sine's
    # slope from drawn_span below it, far enough for the node to reach its
    # steady lag, and the crossing time is bisected within drawn_bracket of
    # the clock source's edge.
    variable drawn_bracket  {-1e-9 6e-9}
    variable drawn_halvings 9
    variable drawn_span     0.6
}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

# One line per conversion: index, vin, range_lo, therm0..therm30, range_hi,
# cal, done. Returns a list of dicts. Any other line fails.
proc ::decflash::model::read_record {path} {
    set text [::decflash::read_text $path record]
    set rows {}
    set number 0
    set previous {}
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 37} {
            return -code error "$path line $number: [llength $fields] fields, not 37"
        }
        set bits [lrange $fields 2 end]
        lassign $fields index vin
        if {![string is integer -strict $index] || ![string is double -strict $vin]} {
            return -code error "$path line $number: '$index $vin' is not an index and a voltage"
        }
        if {$previous ne "" && $index != $previous + 1} {
            return -code error "$path line $number: index $index after $previous"
        }
        foreach bit $bits {
            if {$bit ne "0" && $bit ne "1"} {
                return -code error "$path line $number: '$bit' is not 0 or 1"
            }
        }
        set previous $index
        lappend rows [dict create index $index vin $vin latches [lrange $bits 0 32] \
            cal [lindex $bits 33] done [lindex $bits 34]]
    }
    if {[llength $rows] == 0} {
        return -code error "$path: empty record"
    }
    return $rows
}

# Codes 0..31 of the conversions with index 0 and on, from the thermometer
# alone (the count of ones, which tolerates bubbles).
proc ::decflash::model::record_codes {rows} {
    set codes {}
    set inputs {}
    foreach row $rows {
        if {[dict get $row index] < 0} {
            continue
        }
        if {![dict get $row done]} {
            return -code error "conversion [dict get $row index] before DONE"
        }
        set therm [lrange [dict get $row latches] 1 31]
        lappend codes [tcl::mathop::+ {*}$therm]
        lappend inputs [dict get $row vin]
    }
    if {[llength $codes] == 0} {
        return -code error "no conversion after the stimulus started"
    }
    dict create codes $codes inputs $inputs
}

# ---------------------------------------------------------------------------
# Dynamic and static figures
# ---------------------------------------------------------------------------

# Three-parameter sine fit at the known frequency, given as cycles per
# sample. Everything the fit leaves is noise and distortion.
proc ::decflash::model::sine_sndr {codes ratio} {
    set count [llength $codes]
    if {$count < 16} {
        return -code error "$count samples are too few for a sine fit"
    }
    if {!($ratio > 0 && $ratio < 0.5)} {
        return -code error "frequency ratio $ratio outside 0 .. 0.5"
    }
    set pi [expr {acos(-1)}]

    # normal equations of code = a cos + b sin + c
    foreach name {cc cs c1 ss s1 yc ys y1} {
        set $name 0.0
    }
    set n 0
    foreach code $codes {
        if {![string is double -strict $code]} {
            return -code error "sample '$code' is not a number"
        }
        set phase [expr {2.0 * $pi * $ratio * $n}]
        set c [expr {cos($phase)}]
        set s [expr {sin($phase)}]
        set cc [expr {$cc + $c * $c}]
        set cs [expr {$cs + $c * $s}]
        set c1 [expr {$c1 + $c}]
        set ss [expr {$ss + $s * $s}]
        set s1 [expr {$s1 + $s}]
        set yc [expr {$yc + $code * $c}]
        set ys [expr {$ys + $code * $s}]
        set y1 [expr {$y1 + $code}]
        incr n
    }
    lassign [Solve3 [list [list $cc $cs $c1] [list $cs $ss $s1] [list $c1 $s1 $n]] \
        [list $yc $ys $y1]] a b offset

    set residual 0.0
    set n 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $ratio * $n}]
        set error [expr {$code - $a * cos($phase) - $b * sin($phase) - $offset}]
        set residual [expr {$residual + $error * $error}]
        incr n
    }
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    if {$residual <= 0} {
        return -code error "the fit leaves no error, so SNDR is unbounded"
    }
    set sndr [expr {10.0 * log10($signal / ($residual / $count))}]
    dict create sndr_db $sndr amplitude [expr {sqrt($a * $a + $b * $b)}] offset $offset
}

proc ::decflash::model::Solve3 {matrix vector} {
    lassign $matrix r0 r1 r2
    set determinant [Determinant $r0 $r1 $r2]
    if {abs($determinant) < 1e-12} {
        return -code error "singular sine fit"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set rows {}
        foreach row $matrix value $vector {
            lappend rows [lreplace $row $column $column $value]
        }
        lappend result [expr {[Determinant {*}$rows] / $determinant}]
    }
    return $result
}

proc ::decflash::model::Determinant {r0 r1 r2} {
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Sine histogram (IEEE Std 1241): with S samples and C(k) of them below code
# k, transition k sits at -cos(pi C(k) / S) of the amplitude. The sine must
# overdrive both ends, so codes 0 and code_count-1 must both be hit. The
# transitions come out in units of the amplitude, for dnl_inl.
proc ::decflash::model::sine_histogram_transitions {codes code_count} {
    set count [llength $codes]
    if {$count == 0} {
        return -code error "no samples"
    }
    set histogram [decflash::code_histogram $codes $code_count]
    if {[lindex $histogram 0] == 0 || [lindex $histogram end] == 0} {
        return -code error "the sine does not reach both end codes"
    }
    set pi [expr {acos(-1)}]
    set below 0
    set transitions {}
    for {set k 1} {$k < $code_count} {incr k} {
        incr below [lindex $histogram $k-1]
        lappend transitions [expr {-cos($pi * $below / double($count))}]
    }
    return $transitions
}

# Latch delay against overdrive, t = delay + regeneration ln(1 V / v), by
# least squares in ln v.
proc ::decflash::model::regeneration_fit {overdrives delays} {
    if {[llength $overdrives] != [llength $delays] || [llength $delays] < 2} {
        return -code error "need two or more overdrives, each with a delay"
    }
    set xs [lmap v $overdrives {
        if {!($v > 0)} {
            return -code error "overdrive '$v' is not positive"
        }
        expr {-log($v)}
    }]
    set n [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$delays] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $delays {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0} {
        return -code error "the overdrives are all equal"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0} {
        return -code error "delay does not grow as the overdrive falls"
    }
    dict create delay [expr {$mean_y - $slope * $mean_x}] regeneration $slope
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

# parameters: dict of name and list of values, indexed from 0
proc ::decflash::model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name values} $parameters {
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                return -code error "parameter $name $index is '$value'"
            }
            puts $channel [format "%-20s %3d %.9g" $name $index $value]
            incr index
        }
    }
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

proc ::decflash::model::Environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM} {
        if {![info exists env($name)] || $env($name) eq ""} {
            return -code error "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $env($name)]} {
            return -code error "$env($name): no such file"
        }
    }
    foreach name {SIGNOFF_VDD SIGNOFF_VCM} {
        if {![string is double -strict $env($name)] || !($env($name) > 0 && $env($name) < 10)} {
            return -code error "$name '$env($name)' is not a voltage"
        }
    }
    dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        vdd $env(SIGNOFF_VDD) vcm $env(SIGNOFF_VCM)
}

proc ::decflash::model::WriteDeck {path title includes body} {
    set channel [open $path w]
    puts $channel "* $title"
    foreach include $includes {
        puts $channel ".include \"$include\""
    }
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# Batch run; returns the log.
proc ::decflash::model::RunBatch {folder deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
    set text ""
    if {[file isfile $log]} {
        set text [decflash::read_text $log]
    }
    if {$status} {
        return -code error "ngspice failed on [file tail $deck]: [string range $message 0 300]"
    }
    # gmin and source stepping may fail on their way to an answer, so only
    # errors and aborted analyses count here; a missing figure fails later
    if {[regexp -nocase -line {^\s*(error|fatal).*$|^.*(aborted|timestep too small).*$} $text line]} {
        return -code error "ngspice on [file tail $deck]: [string trim $line]"
    }
    return $text
}

# The core's link segment lines (XRLP and XRLN), with their ends renamed.
proc ::decflash::model::LinkSegment {} {
    variable root
    set path [file join $root spice core.spice]
    set text [decflash::read_text $path]
    set lines {}
    foreach {name first second} {XRLP LINKAP LINKBP XRLN LINKAN LINKBN} {
        if {![regexp -line "^${name}\\s+\\S+\\s+\\S+\\s+(\[^\$\]*)" $text -> rest]} {
            return -code error "$path has no $name line"
        }
        lappend lines "$name $first $second [string trim $rest]"
    }
    join $lines \n
}

# The core's clock buffer and trunk: a dict of the kit cell on the XCKB line
# and the CCKT capacitor in farads, read from the netlist text. A text
# without either line, or a value that is not a number, fails.
proc ::decflash::model::core_clock {text} {
    if {![regexp -line {^XCKB\s+CLK\s+\S+\s+\S+\s+\S+\s+\S+\s+CLKI\s+(\S+)} $text -> cell]} {
        return -code error "the core has no XCKB line from CLK to CLKI"
    }
    if {![regexp -line {^CCKT\s+CLKI\s+\S+\s+([^\s$]+)} $text -> value]} {
        return -code error "the core has no CCKT line on CLKI"
    }
    if {[catch {decflash::SpiceNumber $value} farads] || ![string is double -strict $farads]
        || $farads <= 0} {
        return -code error "the core's CCKT has the value '$value'"
    }
    dict create cell $cell trunk $farads
}

# ---------------------------------------------------------------------------
# Preamps, ladder and strings (schematic, operating points and a slow ramp)
# ---------------------------------------------------------------------------

proc ::decflash::model::PreampDeck {folder environment} {
    variable root
    variable preamps
    variable sweep_span
    variable ramp_time
    set vdd [dict get $environment vdd]
    set vcm [dict get $environment vcm]
    set test_current 1e-6

    set body "[LinkSegment]\n.control\nset num_threads=1\n"
    append body "op\n"
    set names {}
    for {set k 0} {$k <= 8} {incr k} {
        append body "let tap$k = v(t$k)\n"
        lappend names tap$k
    }
    for {set s 0} {$s < 10} {incr s} {
        foreach side {p n} {
            set ammeter [string toupper "va$side$s"]
            set current "i($ammeter)"
            append body "let r${side}${s}_0 = (v(sa) - v(t${side}${s}1)) / $current\n"
            append body "let r${side}${s}_1 = (v(t${side}${s}1) - v(t${side}${s}2)) / $current\n"
            append body "let r${side}${s}_2 = (v(t${side}${s}2) - v(t${side}${s}3)) / $current\n"
            append body "let r${side}${s}_3 = (v(t${side}${s}3) - v(sb)) / $current\n"
            foreach j {0 1 2 3} {
                lappend names r${side}${s}_$j
            }
        }
    }
    append body "let rlinkp = (v(linkap) - v(linkbp)) / i(vlap)\n"
    append body "let rlinkn = (v(linkan) - v(linkbn)) / i(vlan)\n"
    append body "let common = (v(outp4) + v(outn4)) / 2\n"
    lappend names rlinkp rlinkn common
    append body "print [join $names]\n"
    set printed [llength $names]

    # one op a trim bit, from code 16
    foreach {label bits} {base {1 0 0 0 0} b0 {1 0 0 0 1} b1 {1 0 0 1 0} b2 {1 0 1 0 0}
            b3 {1 1 0 0 0} b4 {0 0 0 0 0}} {
        foreach bit {4 3 2 1 0} level $bits {
            append body "alter vtrim$bit dc = [expr {$level ? $vdd : 0}]\n"
        }
        append body "op\n"
        for {set i 0} {$i < $preamps} {incr i} {
            append body "let ${label}_$i = v(outp$i) - v(outn$i)\n"
            lappend names ${label}_$i
        }
        append body "print [join [lrange $names $printed end]]\n"
        set printed [llength $names]
    }
    append body "alter vtrim4 dc = $vdd\nalter vtrim0 dc = 0\n"

    # CAL on at code 16
    append body "alter vcal dc = $vdd\nop\n"
    for {set i 0} {$i < $preamps} {incr i} {
        append body "let cal_$i = v(outp$i) - v(outn$i)\n"
        lappend names cal_$i
    }
    append body "print [join [lrange $names $printed end]]\n"
    append body "alter vcal dc = 0\n"

    # output resistance, each preamp at its own nominal threshold
    for {set i 0} {$i < $preamps} {incr i} {
        set input [format %.6g [expr {$vcm + 0.5 * ($i - 4) * 0.1}]]
        append body "alter vinps dc = $input\nop\nlet open_$i = v(outp$i) - v(outn$i)\n"
        append body "print open_$i\nalter itest$i dc = $test_current\nop\n"
        append body "let loaded_$i = v(outp$i) - v(outn$i)\n"
        append body "print loaded_$i\nalter itest$i dc = 0\n"
        lappend names open_$i loaded_$i
    }

    # transfer curves, ramp up then down
    append body "alter vinps dc = [format %.6g [expr {$vcm - $sweep_span / 2.0}]]\n"
    append body "tran [format %.6g [expr {$ramp_time / 260.0}]] [format %.6g [expr {2.0 * $ramp_time}]]\n"
    set vectors [list "2*(v(inps)-$vcm)"]
    for {set i 0} {$i < $preamps} {incr i} {
        lappend vectors "v(outp$i)-v(outn$i)"
    }
    append body "set wr_singlescale\nset wr_vecnames\n"
    append body "wrdata [file join $folder model_preamp_sweep.dat] [join $vectors]\nquit\n.endc"

    set deck [file join $folder model_preamp.sp]
    WriteDeck $deck "model characterisation, nine preamps, ladder and strings" \
        [list [dict get $environment header] [dict get $environment netlist] \
            [file join $root benches model_preamp.inc]] $body
    set text [RunBatch $folder $deck]
    set values [decflash::parse_print $text $names]
    set columns [ReadColumns [file join $folder model_preamp_sweep.dat] [expr {$preamps + 2}]]
    set sweep [AverageRamps [lrange $columns 1 end] $sweep_span]
    dict create values $values sweep $sweep test_current $test_current
}

# wrdata with one scale: a header line, then the scale and the vectors.
# Returns a list of columns.
proc ::decflash::model::ReadColumns {path count} {
    set lines [split [string trim [::decflash::read_text $path]] \n]
    set columns [lrepeat $count {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            return -code error "$path: a line of [llength $fields] fields, not $count"
        }
        set c 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                return -code error "$path: '$field' is not a number"
            }
            lset columns $c end+1 $field
            incr c
        }
    }
    if {[llength [lindex $columns 0]] < 3} {
        return -code error "$path: too few points"
    }
    return $columns
}

# The first column rises then falls. Each curve is read on a 5 mV grid on
# both ramps and averaged, which cancels the lag of the outputs behind the
# ramp.
proc ::decflash::model::AverageRamps {columns span} {
    set inputs [lindex $columns 0]
    set top 0
    set index 0
    foreach input $inputs {
        if {$input > [lindex $inputs $top]} {
            set top $index
        }
        incr index
    }
    set up [lrange $inputs 0 $top]
    set down [lreverse [lrange $inputs $top end]]
    set grid {}
    set points [expr {int(round(2.0 * $span / 0.005))}]
    for {set k 1} {$k < $points} {incr k} {
        lappend grid [expr {-$span + 0.005 * $k}]
    }
    set result [list $grid]
    foreach curve [lrange $columns 1 end] {
        set rising [lrange $curve 0 $top]
        set falling [lreverse [lrange $curve $top end]]
        lappend result [lmap at $grid {
            expr {([Interpolate $up $rising $at] + [Interpolate $down $falling $at]) / 2.0}
        }]
    }
    return $result
}

# Input where the curve crosses level, by linear interpolation of the first
# sign change. The inputs must rise.
proc ::decflash::model::Crossing {inputs values level} {
    set previous_x {}
    foreach x $inputs y $values {
        set y [expr {$y - $level}]
        if {$previous_x ne "" && $previous_y < 0 && $y >= 0} {
            return [expr {$previous_x - $previous_y * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return -code error "the curve never rises through [format %.4g $level] V"
}

proc ::decflash::model::Interpolate {inputs values at} {
    set previous_x {}
    foreach x $inputs y $values {
        if {$previous_x ne "" && $at >= $previous_x && $at <= $x} {
            return [expr {$previous_y + ($y - $previous_y) * ($at - $previous_x) / ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return -code error "[format %.4g $at] V outside the sweep"
}

# Preamp, ladder and string parameters from the preamp deck.
proc ::decflash::model::PreampParameters {result} {
    variable preamps
    set values [dict get $result values]
    set sweep [dict get $result sweep]
    set inputs [lindex $sweep 0]
    set parameters [dict create]

    for {set k 0} {$k <= 8} {incr k} {
        dict lappend parameters tap_voltage [dict get $values tap$k]
    }
    for {set i 0} {$i < $preamps} {incr i} {
        set base [dict get $values base_$i]
        set steps {}
        foreach bit {0 1 2 3} {
            lappend steps [expr {([dict get $values b${bit}_$i] - $base) / 2.0}]
        }
        lappend steps [expr {($base - [dict get $values b4_$i]) / 2.0}]
        foreach step $steps {
            if {!($step > 0)} {
                return -code error "preamp $i: a trim bit moves the output by [format %.3g $step] V"
            }
            dict lappend parameters trim_step $step
        }
        set curve [lindex $sweep [expr {$i + 1}]]
        set reference [expr {[dict get $values tap$i] - [dict get $values tap[expr {8 - $i}]]}]

        # half unit: the sweep at the preamp's own reference against CAL
        set at_reference [Interpolate $inputs $curve $reference]
        set half [expr {($at_reference - [dict get $values cal_$i]) / 2.0}]
        dict lappend parameters trim_half $half

        # Code 16 adds step 4, less steps 0..3, plus the half unit.
        set trim [expr {[lindex $steps 4] - [lindex $steps 0] - [lindex $steps 1] \
            - [lindex $steps 2] - [lindex $steps 3] + $half}]
        set threshold [Crossing $inputs $curve $trim]
        set gain [expr {([Interpolate $inputs $curve [expr {$threshold + 2.5e-3}]] \
            - [Interpolate $inputs $curve [expr {$threshold - 2.5e-3}]]) / 5e-3}]
        set high [expr {[lindex $curve end] - $trim}]
        set low [expr {$trim - [lindex $curve 0]}]
        if {!($gain > 0 && $high > 0 && $low > 0)} {
            return -code error "preamp $i: gain [format %.3g $gain], ends [format %.3g $low] and [format %.3g $high] V"
        }
        dict lappend parameters preamp_gain $gain
        dict lappend parameters preamp_saturation [expr {($high + $low) / 2.0}]
        dict lappend parameters preamp_offset [expr {$threshold - $reference}]
        set resistance [expr {([dict get $values open_$i] - [dict get $values loaded_$i]) \
            / [dict get $result test_current]}]
        if {!($resistance > 0)} {
            return -code error "preamp $i: output resistance [format %.4g $resistance]"
        }
        dict lappend parameters preamp_resistance $resistance
    }

    # string segments, the two sides averaged
    for {set s 0} {$s < 10} {incr s} {
        foreach j {0 1 2 3} {
            set p [dict get $values rp${s}_$j]
            set n [dict get $values rn${s}_$j]
            if {!($p > 0 && $n > 0)} {
                return -code error "string $s segment $j: [format %.4g $p] and [format %.4g $n] Ohm"
            }
            dict lappend parameters segment_resistance [expr {($p + $n) / 2.0}]
        }
    }
    dict set parameters link_resistance \
        [expr {([dict get $values rlinkp] + [dict get $values rlinkn]) / 2.0}]
    list $parameters [dict get $values common]
}

# ---------------------------------------------------------------------------
# Pole, tap delays and noise (extracted slices, AC and .noise)
# ---------------------------------------------------------------------------

proc ::decflash::model::SliceDeck {folder environment} {
    variable root
    variable delay_frequency
    set vcm [dict get $environment vcm]
    set f $delay_frequency

    set body ".control\nset num_threads=1\n"
    set names {}

    # node bandwidth at node 4's threshold
    append body "op\nac dec 40 1e6 1e10\n"
    append body "let node = v(outp4) - v(outn4)\nlet magnitude = abs(node)\n"
    append body "meas ac low_gain find magnitude at=1e6\nlet half = low_gain / sqrt(2)\n"
    append body "meas ac node_f3db when magnitude = half fall=1\n"
    append body "let node_bandwidth = node_f3db\nprint node_bandwidth\n"
    lappend names node_bandwidth

    # Node 4's phase at the test frequency at its own threshold. The node
    # has the load pole and the gate-node pole; the model's one pole is set
    # to give the node its phase there, so that the node lags a 23 MHz sine
    # as the transistors do. The bandwidth above would put the lag about
    # 0.16 ns short at ss, -40 C.
    append body "ac lin 1 $f $f\nlet h4_0 = v(outp4) - v(outn4)\n"
    append body "let h4_0_re = real(h4_0)\nlet h4_0_im = imag(h4_0)\nprint h4_0_re h4_0_im\n"
    lappend names h4_0_re h4_0_im

    # Each tap's share of nodes 4 and 5 comes from the low-frequency
    # response at node 2's threshold, where the two preamps' gains differ
    # well. At the middle tap's own threshold the two gains are nearly
    # equal, and the share taken there came out at -1.36 at ss, 85 C, which
    # put that tap's delay at 53 ps against about 150 ps for the others.
    set input [format %.6g [expr {$vcm - 0.5 * 0.1}]]
    append body "alter vinps dc = $input\nop\nac lin 1 [expr {$f / 23.0}] [expr {$f / 23.0}]\n"
    append body "let h4 = v(outp4) - v(outn4)\nlet h5 = v(outp5) - v(outn5)\n"
    foreach j {1 2 3} {
        append body "let ht = v(xs4.tp$j) - v(xs4.tn$j)\n"
        append body "let tap_share_$j = real((ht - h5) / (h4 - h5))\n"
        append body "print tap_share_$j\n"
        lappend names tap_share_$j
    }

    # Each tap at its own threshold: the phase left at the test frequency
    # against its share of nodes 4 and 5 is its delay, worked out below.
    foreach j {1 2 3} {
        set input [format %.6g [expr {$vcm + 0.5 * $j * 0.025}]]
        append body "alter vinps dc = $input\nop\nac lin 1 $f $f\n"
        set printed {}
        foreach {label node} [list h4_$j "v(outp4) - v(outn4)" h5_$j "v(outp5) - v(outn5)" \
                ht_$j "v(xs4.tp$j) - v(xs4.tn$j)"] {
            append body "let ${label}_re = real($node)\nlet ${label}_im = imag($node)\n"
            lappend printed ${label}_re ${label}_im
        }
        append body "print [join $printed]\n"
        lappend names {*}$printed
    }

    # Noise at each latch input, node 4's threshold. The clocked latch has no
    # stationary noise that .noise can see, so this is the preamps', loads'
    # and string's noise at the tap, integrated to 10 GHz.
    append body "alter vinps dc = $vcm\n"
    foreach j {0 1 2 3} {
        if {$j == 0} {
            set output "v(outp4,outn4)"
        } else {
            set output "v(xs4.tp$j,xs4.tn$j)"
        }
        append body "noise $output vinps dec 10 1e6 1e10\n"
        append body "let noise_$j = onoise_total\nprint noise_$j\n"
        lappend names noise_$j
    }
    append body "quit\n.endc"

    set deck [file join $folder model_slices.sp]
    WriteDeck $deck "model characterisation, slices 3 to 6" \
        [list [dict get $environment header] [dict get $environment netlist] \
            [file join $root benches model_slices.inc]] $body
    set values [decflash::parse_print [RunBatch $folder $deck] $names]
    foreach j {1 2 3} {
        set responses {}
        foreach label {h4 h5 ht} {
            lappend responses [list [dict get $values ${label}_${j}_re] [dict get $values ${label}_${j}_im]]
        }
        dict set values tap_delay_$j [TapDelay [dict get $values tap_share_$j] {*}$responses $f]
    }
    dict set values node_tau [PhaseTau [dict get $values h4_0_re] [dict get $values h4_0_im] $f]
    return $values
}

# The time constant of one pole with the phase of the response re + j im at
# frequency: tan(-phase) / (2 pi frequency). A response that does not lag,
# or lags by a quarter period or more, fails.
proc ::decflash::model::PhaseTau {re im frequency} {
    foreach {name value} [list real $re imaginary $im frequency $frequency] {
        if {![string is double -strict $value]} {
            return -code error "$name part '$value' is not a number"
        }
    }
    if {!($frequency > 0)} {
        return -code error "frequency $frequency is not positive"
    }
    set phase [expr {atan2($im, $re)}]
    if {!($phase < 0 && $phase > -acos(-1) / 2.0)} {
        return -code error [format "node phase %.4g rad at %.4g Hz is not a lag of one pole" \
            $phase $frequency]
    }
    expr {tan(-$phase) / (2.0 * acos(-1) * $frequency)}
}

# Lag of a tap behind share of node 4 and the rest of node 5, from the three
# responses at frequency, each a list of real and imaginary parts. A share
# outside 0 to 1 is a failed measurement.
proc ::decflash::model::TapDelay {share node4 node5 tap frequency} {
    if {![string is double -strict $share] || !($share > 0 && $share < 1)} {
        return -code error "tap share '$share' is not between 0 and 1"
    }
    lassign $node4 a4 b4
    lassign $node5 a5 b5
    lassign $tap at bt
    set real [expr {$share * $a4 + (1 - $share) * $a5}]
    set imaginary [expr {$share * $b4 + (1 - $share) * $b5}]
    if {$real == 0 && $imaginary == 0} {
        return -code error "nodes 4 and 5 give no response"
    }
    set phase [expr {atan2($bt, $at) - atan2($imaginary, $real)}]
    set pi [expr {acos(-1)}]
    while {$phase > $pi} {
        set phase [expr {$phase - 2 * $pi}]
    }
    while {$phase <= -$pi} {
        set phase [expr {$phase + 2 * $pi}]
    }
    expr {-$phase / (2 * $pi * $frequency)}
}

# ---------------------------------------------------------------------------
# The drawn latch at node 4 (extracted slices, transient)
# ---------------------------------------------------------------------------

# The slice deck's text with its clock running as the dynamic bench runs it
# and a ramp source in series with the input. Each replaced line must be
# there once.
proc ::decflash::model::DrawnDeckText {text} {
    variable period
    variable first_edge
    foreach {pattern replacement} [list \
            {^VCLK\s+CLKS\s+0\s+0\s*$} \
            [format "VCLK      CLKS   0      pulse(0 {vdd} %.6g 100p 100p %.6g %.6g)" \
                [expr {$first_edge - 50e-12}] [expr {$period / 2.0 - 100e-12}] $period] \
            {^VINPS\s+INPS\s+0\s+dc \{vcm\} ac 0\.5\s*$} \
            "VINPS     INPS0  0      dc {vcm}\nVRAMP     INPS   INPS0  pulse(0 0 0 10p 10p 1 2)"] {
        set count [regexp -all -line -- $pattern $text]
        if {$count != 1} {
            return -code error "model_slices.inc has $count lines like '$pattern', not one"
        }
        regsub -line -- $pattern $text $replacement text
    }
    return $text
}

# Bisects node 4's threshold with the clock running, then the time at which
# a ramp at the input's slope through it must cross to be decided 1. The
# drawn latch's aperture is the time after CLK's midpoint at the slices at
# which node 4, on the last ramp, crosses the value it had at the static
# threshold. Returns aperture, node_threshold, clock_rise and cpu.
proc ::decflash::model::DrawnLatch {folder environment slope} {
    variable root
    variable period
    variable first_edge
    variable latch_bracket
    variable latch_halvings
    variable drawn_bracket
    variable drawn_halvings
    variable drawn_span
    if {!($slope > 0)} {
        return -code error "input slope '$slope' is not positive"
    }
    set vdd [dict get $environment vdd]
    set vcm [dict get $environment vcm]
    set text [::decflash::read_text [file join $root benches model_slices.inc]]
    set deck [file join $folder model_drawn.sp]
    WriteDeck $deck "model characterisation, the drawn latch at node 4" \
        [list [dict get $environment header] [dict get $environment netlist]] \
        "[DrawnDeckText $text]\n.options klu"

    set spice [decflash::spice_open $folder [file join $folder model_drawn.log] 600]
    set status [catch {
        decflash::spice_send $spice [list "source $deck" "save v(q40) v(clk) v(outp4) v(outn4)" \
            "set num_threads=1" "option reltol=1e-4"]
        set cycle -1
        # settle, bracket, halvings
        DrawnCycle $spice cycle 0.0 $vcm $vdd
        DrawnCycle $spice cycle 0.0 $vcm $vdd
        set low [expr {-$latch_bracket}]
        set high $latch_bracket
        if {[lindex [DrawnCycle $spice cycle $high $vcm $vdd] 0] != 1
                || [lindex [DrawnCycle $spice cycle $low $vcm $vdd] 0] != 0} {
            error "node 4's latch does not switch within ±[expr {1e3 * $latch_bracket}] mV"
        }
        for {set step 0} {$step < $latch_halvings} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[lindex [DrawnCycle $spice cycle $middle $vcm $vdd] 0]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set threshold [expr {($low + $high) / 2.0}]
        set node_threshold [lindex [DrawnCycle $spice cycle $threshold $vcm $vdd] 1]

        # ramps
        set rise [expr {$drawn_span / $slope}]
        set base [expr {$threshold - $drawn_span / 2.0}]
        lassign $drawn_bracket early late
        set tries [list $early $late]
        set edges {}
        for {set step 0} {$step < $drawn_halvings + 2} {incr step} {
            set time [expr {$step < 2 ? [lindex $tries $step] : ($early + $late) / 2.0}]
            set edge [expr {$first_edge + ($cycle + 1) * $period}]
            set start [expr {$edge + $time - $rise / 2.0}]
            set width [expr {max(0.0, $edge + 0.45 * $period - $start - $rise)}]
            set ramp [format "alter @vramp\[pulse\] = \[ 0 %.6g %.9e %.6g 10p %.6g 1 \]" \
                [expr {$drawn_span / 2.0}] $start $rise $width]
            set level [lindex [DrawnCycle $spice cycle $base $vcm $vdd [list $ramp]] 0]
            if {$step == 0 && $level != 1} {
                error "node 4's latch decides 0 on a ramp through its threshold\
                    [expr {1e9 * $early}] ns after the clock"
            }
            if {$step == 1 && $level != 0} {
                error "node 4's latch decides 1 on a ramp through its threshold\
                    [expr {1e9 * $late}] ns after the clock"
            }
            if {$step >= 2} {
                if {$level} {
                    set early $time
                } else {
                    set late $time
                }
            }
            lappend edges $edge
        }

        # node 4 and CLK on the last ramp
        set waves [file join $folder model_drawn.dat]
        decflash::spice_send $spice [list "set wr_singlescale" \
            "wrdata $waves v(clk) v(outp4) v(outn4)"]
        set columns [ReadColumns $waves 4]
        set times [lindex $columns 0]
        set node [lmap p [lindex $columns 2] n [lindex $columns 3] {expr {$p - $n}}]
        set edge [lindex $edges end]
        set clock [decflash::edge_times $times [lindex $columns 1] $vdd [expr {$edge - $period / 4.0}]]
        set crossing {}
        foreach t [decflash::crossings $times $node $node_threshold rising] {
            if {$t > $edge - $period / 2.0} {
                set crossing $t
                break
            }
        }
        if {$crossing eq "" || $crossing > $edge + $period / 2.0} {
            error "node 4 does not cross [format %.4g $node_threshold] V on the last ramp"
        }
        set aperture [expr {$crossing - [dict get $clock middle]}]
        set cpu [decflash::cpu_seconds [pid $spice] self]
    } message options]
    decflash::spice_close $spice
    if {$status} {
        return -options $options $message
    }
    dict create aperture $aperture node_threshold $node_threshold threshold $threshold \
        clock_rise [expr {[dict get $clock high] - [dict get $clock low]}] cpu $cpu
}

# One strobe of the drawn latch deck, as LatchCycle for the latch deck: set
# the input base 1 ns into the precharge phase with any extra commands (a
# ramp's alter), run to the same point of the next cycle, and return node
# 4's latch decision and node 4's voltage there.
proc ::decflash::model::DrawnCycle {spice cycle_name input vcm vdd {extra {}}} {
    upvar 1 $cycle_name cycle
    variable period
    variable first_edge
    variable read_delay
    incr cycle
    set pause [expr {$first_edge + $cycle * $period + $read_delay}]
    set commands [list [format "alter vinps dc = %.9g" [expr {$vcm + $input / 2.0}]] {*}$extra \
        "delete all" [format "stop when time > %.6e" $pause] \
        [expr {$cycle == 0 ? "tran 1n [expr {$period * 64}]" : "resume"}] \
        "let n = length(time)" "let level = v(q40)\[n-1\]" \
        "let node = v(outp4)\[n-1\] - v(outn4)\[n-1\]" "print level node"]
    set values [decflash::parse_print [decflash::spice_send $spice $commands] {level node}]
    list [decflash::logic_level [dict get $values level] $vdd] [dict get $values node]
}

# Apertures of the 36 latches: each schematic latch's own instant, moved by
# the difference between the drawn latch's instant at node 4 and the mean
# of the schematic latches'. The drawn parasitics move every latch alike;
# mismatch moves each.
proc ::decflash::model::drawn_apertures {schematic drawn} {
    variable latches
    if {[llength $schematic] != $latches} {
        return -code error "[llength $schematic] schematic apertures, not $latches"
    }
    if {![string is double -strict $drawn] || !($drawn > 0)} {
        return -code error "drawn aperture '$drawn' is not a positive time"
    }
    set mean [expr {[tcl::mathop::+ {*}$schematic] / double($latches)}]
    lmap aperture $schematic {expr {$aperture - $mean + $drawn}}
}

# ---------------------------------------------------------------------------
# Latches (schematic, transient in one interactive session)
# ---------------------------------------------------------------------------

# Capacitance on the CLK pin of the drawn slice, in farads: the sum of the
# extracted capacitors inside the decflash_slice subcircuit of the netlist
# file that have CLK as a terminal. Most of them couple to other nets of the
# slice; the latch deck takes them to ground. A netlist with no drawn slice,
# no capacitor on CLK or a value that is not a number fails.
proc ::decflash::model::clock_wiring {path} {
    set text [decflash::read_text $path]
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set total 0.0
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "decflash_slice"} {
            if {"CLK" ni [lrange $words 2 end]} {
                return -code error "$path: decflash_slice has no CLK pin"
            }
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "c" && "CLK" in [lrange $words 1 2]} {
            set value [lindex $words 3]
            if {![string is double -strict $value] || $value < 0} {
                return -code error "$path: capacitor [lindex $words 0] has the value '$value'"
            }
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {!$found} {
        return -code error "$path holds no decflash_slice subcircuit"
    }
    if {$inside} {
        return -code error "$path: decflash_slice has no .ends"
    }
    if {$count == 0} {
        return -code error "$path: no capacitor on the drawn slice's CLK"
    }
    return $total
}

proc ::decflash::model::LatchDeck {path environment common} {
    variable latches
    variable latch_source
    variable period
    variable first_edge
    variable pin_driver
    variable clock_dummies
    variable clock_slices
    variable root
    set vdd [dict get $environment vdd]
    set slice_wiring [clock_wiring [dict get $environment netlist]]
    set core [core_clock [decflash::read_text [file join $root spice core.spice]]]
    set wiring [expr {$clock_slices * $slice_wiring + [dict get $core trunk]}]
    set lines {}
    lappend lines "VDD VDD 0 {vdd}" "VSS VSS 0 0"
    set rise 100e-12
    lappend lines [format "VCLK CLKS 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" \
        [expr {$first_edge - $rise / 2}] $rise $rise [expr {$period / 2 - $rise}] $period]
    lappend lines "XCLK CLKS VSS VSS VDD VDD CLKP $pin_driver"
    for {set k 0} {$k < $latches} {incr k} {
        lappend lines "VLP$k SP$k 0 $common" "VLN$k SN$k 0 $common" \
            "VSTEP$k ST$k SP$k pulse(0 0 0 10p 10p 1 2)" \
            "RLP$k ST$k INP$k $latch_source" "RLN$k SN$k INN$k $latch_source" \
            "XL$k VDD VSS INP$k INN$k CLK0 Q$k decflash_latch" \
            "XLD$k Q$k VSS VSS VDD VDD QB$k sky130_fd_sc_hd__inv_1" "CLD$k Q$k 0 10f"
    }
    # the link's dummies, 5 mV apart so that they never sit undecided
    lappend lines [format "VDP DP 0 %.9g" [expr {$common + 2.5e-3}]] \
        [format "VDN DN 0 %.9g" [expr {$common - 2.5e-3}]]
    for {set k 0} {$k < $clock_dummies} {incr k} {
        lappend lines "XLDUM$k VDD VSS DP DN CLK0 QDUM$k decflash_latch"
    }

    # The core's buffer goes last, as in the core: mismatch is drawn device
    # by device in netlist order, and the latches keep the draws they had
    # when the pin driver clocked them directly.
    lappend lines "XCKB CLKP VSS VSS VDD VDD CLK0 [dict get $core cell]" \
        [format "CWIRE CLK0 0 %.6g" $wiring]
    WriteDeck $path "model characterisation, 36 latches on the converter's clock" \
        [list [dict get $environment header] [dict get $environment netlist]] [join $lines \n]
    return [dict create slice_wiring $slice_wiring cell [dict get $core cell] \
        trunk [dict get $core trunk]]
}

# Bisects all 36 thresholds at once, one strobe a step, times each latch at
# a few overdrives past its own threshold, then bisects each latch's
# aperture: the time after CLK at its clock pin at which a ramp must cross
# its threshold to flip its decision. slope: the ramp's, in V/s.
proc ::decflash::model::LatchSession {folder environment common slope} {
    variable latches
    variable latch_bracket
    variable latch_halvings
    variable overdrives
    variable period
    variable first_edge
    variable read_delay
    set vdd [dict get $environment vdd]
    set deck [file join $folder model_latches.sp]
    set wiring [LatchDeck $deck $environment $common]

    set spice [decflash::spice_open $folder [file join $folder model_latches.log] 600]
    set status [catch {
        decflash::spice_send $spice [list "source $deck"]
        set saved {}
        for {set k 0} {$k < $latches} {incr k} {
            lappend saved v(q$k)
        }
        lappend saved v(clk0) v(clkp)
        # At the default reltol the input pair's two nodes near 1.1 V carry
        # about a millivolt of solver error, which showed as a decision that
        # followed the one before by several millivolts at -40 C.
        decflash::spice_send $spice [list "save [join $saved]" "set num_threads=1" \
            "option reltol=1e-4"]
        set cycle -1
        set low [lrepeat $latches [expr {-$latch_bracket}]]
        set high [lrepeat $latches $latch_bracket]

        # settle, then check the bracket
        set inputs [lrepeat $latches 0.0]
        LatchCycle $spice cycle $inputs $common $vdd
        set at_high [LatchCycle $spice cycle $high $common $vdd]
        set at_low [LatchCycle $spice cycle $low $common $vdd]
        for {set k 0} {$k < $latches} {incr k} {
            if {[lindex $at_high $k] != 1 || [lindex $at_low $k] != 0} {
                error "latch $k does not switch within ±[expr {1e3 * $latch_bracket}] mV"
            }
        }

        for {set step 0} {$step < $latch_halvings} {incr step} {
            set middle [lmap a $low b $high {expr {($a + $b) / 2.0}}]
            set levels [LatchCycle $spice cycle $middle $common $vdd]
            for {set k 0} {$k < $latches} {incr k} {
                if {[lindex $levels $k]} {
                    lset high $k [lindex $middle $k]
                } else {
                    lset low $k [lindex $middle $k]
                }
            }
        }
        set thresholds [lmap a $low b $high {expr {($a + $b) / 2.0}}]

        # Delay of a rising Q, after a cycle at the same overdrive below the
        # threshold. A latch whose decision still follows the one before at
        # that overdrive is left out of it, and most must be timed. meas
        # does not work on a paused transient, so the outputs are written
        # out and the crossings found here.
        set timed [dict create]
        foreach overdrive $overdrives {
            set before [LatchCycle $spice cycle [lmap t $thresholds {expr {$t - $overdrive}}] \
                $common $vdd]
            set levels [LatchCycle $spice cycle [lmap t $thresholds {expr {$t + $overdrive}}] \
                $common $vdd]
            set rising {}
            for {set k 0} {$k < $latches} {incr k} {
                if {![lindex $before $k] && [lindex $levels $k]} {
                    lappend rising $k
                }
            }
            if {[llength $rising] < $latches * 3 / 4} {
                error "[llength $rising] of $latches latches timed at [expr {1e3 * $overdrive}] mV"
            }
            dict set timed $overdrive [list [expr {$first_edge + $cycle * $period}] $rising]
        }
        set aperture [ApertureRamps $spice cycle $thresholds $common $vdd $slope]

        set waves [file join $folder model_latches.dat]
        decflash::spice_send $spice [list "set wr_singlescale" "wrdata $waves [join $saved]"]
        set columns [ReadColumns $waves [expr {$latches + 3}]]

        # the CLK pin's edge of the last strobe, its midpoint after the
        # source's; the latches' clock's 10 to 90% rise
        set edge [dict get $aperture edge]
        set pin_marks [decflash::edge_times [lindex $columns 0] [lindex $columns [expr {$latches + 2}]] \
            $vdd [expr {$edge - $period / 4.0}]]
        set pin_delay [expr {[dict get $pin_marks middle] - $edge}]
        set marks [decflash::edge_times [lindex $columns 0] [lindex $columns [expr {$latches + 1}]] \
            $vdd [expr {$edge - $period / 4.0}]]
        set clock_rise [expr {[dict get $marks high] - [dict get $marks low]}]
        set buffer_delay [expr {[dict get $marks middle] - [dict get $pin_marks middle]}]

        # delays after the CLK pin's edge
        set delays [dict create]
        dict for {overdrive entry} $timed {
            lassign $entry edge rising
            set window_end [expr {$edge + $period / 2.0}]
            set values {}
            foreach k $rising {
                set crossing [decflash::crossings [lindex $columns 0] [lindex $columns [expr {$k + 1}]] \
                    [expr {$vdd / 2.0}] rising]
                set found {}
                foreach time $crossing {
                    if {$time > $edge && $time < $window_end} {
                        set found [expr {$time - $edge - $pin_delay}]
                        break
                    }
                }
                if {$found eq ""} {
                    error "latch $k shows no rising output after the strobe at [expr {1e9 * $edge}] ns"
                }
                lappend values $found
            }
            dict set delays $overdrive $values
        }

        set pins [list $pin_delay]
        set apertures [Apertures [dict get $aperture crossings] $pins]
        set cpu [decflash::cpu_seconds [pid $spice] self]
    } message options]
    decflash::spice_close $spice
    if {$status} {
        return -options $options $message
    }
    dict create thresholds $thresholds delays $delays apertures $apertures pin_delays $pins \
        clock_rise $clock_rise buffer_delay $buffer_delay clock_wiring $wiring cpu $cpu
}

# Each latch gets a rising ramp at slope from aperture_span below its
# threshold to as far above it, crossing the threshold at a time after the
# clock source's edge that is bisected per latch: a ramp that crosses
# before the latch samples gives 1, one that crosses after it gives 0. The
# ramp has a sine's slope, so that whatever the latch makes of a moving
# input is measured as the sine shows it; a step would not show it. Returns
# each latch's crossing time and the source edge of the last strobe.
proc ::decflash::model::ApertureRamps {spice cycle_name thresholds common vdd slope} {
    upvar 1 $cycle_name cycle
    variable latches
    variable period
    variable first_edge
    variable aperture_span
    variable aperture_bracket
    variable aperture_halvings
    if {!($slope > 0)} {
        return -code error "ramp slope '$slope' is not positive"
    }
    set rise [expr {2.0 * $aperture_span / $slope}]
    set inputs [lmap t $thresholds {expr {$t - $aperture_span}}]
    lassign $aperture_bracket early late
    set low [lrepeat $latches $early]
    set high [lrepeat $latches $late]

    # bracket, then halvings
    set tries [list $low $high]
    for {set step 0} {$step < $aperture_halvings + 2} {incr step} {
        if {$step < 2} {
            set times [lindex $tries $step]
        } else {
            set times [lmap a $low b $high {expr {($a + $b) / 2.0}}]
        }
        set edge [expr {$first_edge + ($cycle + 1) * $period}]
        set commands {}
        set k 0
        foreach time $times {
            lappend commands [format "alter @vstep%d\[pulse\] = \[ 0 %.6g %.9e %.6g 10p 5n 1 \]" \
                $k [expr {2.0 * $aperture_span}] [expr {$edge + $time - $rise / 2.0}] $rise]
            incr k
        }
        set levels [LatchCycle $spice cycle $inputs $common $vdd $commands]
        for {set k 0} {$k < $latches} {incr k} {
            set level [lindex $levels $k]
            if {$step == 0 && $level != 1} {
                error "latch $k decides 0 on a ramp through its threshold\
                    [expr {1e9 * $early}] ns after the clock"
            }
            if {$step == 1 && $level != 0} {
                error "latch $k decides 1 on a ramp through its threshold\
                    [expr {1e9 * $late}] ns after the clock"
            }
            if {$step >= 2} {
                if {$level} {
                    lset low $k [lindex $times $k]
                } else {
                    lset high $k [lindex $times $k]
                }
            }
        }
    }
    dict create crossings [lmap a $low b $high {expr {($a + $b) / 2.0}}] edge $edge
}

# Apertures after CLK at each latch's pin: crossings are the latches' ramp
# crossing times after the clock source's edge, pins the clock buffers'
# delays after it, the buffers sharing the latches equally and in order.
proc ::decflash::model::Apertures {crossings pins} {
    variable latches
    set buffers [llength $pins]
    if {[llength $crossings] != $latches || $buffers == 0 || $latches % $buffers != 0} {
        return -code error "[llength $crossings] crossing times and $buffers pin delays,\
            not $latches and a divisor of $latches"
    }
    set share [expr {$latches / $buffers}]
    set result {}
    set k 0
    foreach time $crossings {
        set aperture [expr {$time - [lindex $pins [expr {$k / $share}]]}]
        if {!($aperture > 0)} {
            return -code error [format "latch %d samples %.4g ns before CLK at its pin" \
                $k [expr {-1e9 * $aperture}]]
        }
        lappend result $aperture
        incr k
    }
    return $result
}

# One strobe: set the inputs 1 ns into the precharge phase, send any extra
# commands, run to the same point of the next cycle and read every Q.
proc ::decflash::model::LatchCycle {spice cycle_name inputs common vdd {extra {}}} {
    upvar 1 $cycle_name cycle
    variable period
    variable first_edge
    variable read_delay
    variable latches
    incr cycle
    set commands {}
    set k 0
    foreach input $inputs {
        lappend commands [format "alter vlp$k dc = %.9g" [expr {$common + $input / 2.0}]] \
            [format "alter vln$k dc = %.9g" [expr {$common - $input / 2.0}]]
        incr k
    }
    lappend commands {*}$extra
    set pause [expr {$first_edge + $cycle * $period + $read_delay}]
    lappend commands "delete all" [format "stop when time > %.6e" $pause]
    lappend commands [expr {$cycle == 0 ? "tran 1n [expr {$period * 64}]" : "resume"}]
    lappend commands "let n = length(time)"
    set names {}
    for {set k 0} {$k < $latches} {incr k} {
        lappend commands "let level$k = v(q$k)\[n-1\]"
        lappend names level$k
    }
    lappend commands "print [join $names]"
    set values [decflash::parse_print [decflash::spice_send $spice $commands] $names]
    lmap name $names {decflash::logic_level [dict get $values $name] $vdd}
}

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

# Runs the three decks at the corner and sample of the environment, writes
# FOLDER/model_parameters.txt and returns its path. The block figures that
# went into it are kept in the variable summary.
proc ::decflash::model::characterise {folder} {
    variable latches
    variable overdrives
    variable full_scale
    variable delay_frequency
    if {![file isdirectory $folder]} {
        return -code error "$folder: no such folder"
    }
    set environment [Environment]

    lassign [PreampParameters [PreampDeck $folder $environment]] parameters common
    set slices [SliceDeck $folder $environment]
    # The ramp slope is a full-scale sine's at node 4's gain.
    set slope [expr {2.0 * acos(-1) * $delay_frequency * $full_scale \
        * [lindex [dict get $parameters preamp_gain] 4]}]
    set latch [LatchSession $folder $environment $common $slope]
    set drawn [DrawnLatch $folder $environment \
        [expr {2.0 * acos(-1) * $delay_frequency * $full_scale}]]

    # pole of every preamp from node 4's phase with its real loads
    set bandwidth [dict get $slices node_bandwidth]
    if {!($bandwidth > 0)} {
        return -code error "node bandwidth [format %.4g $bandwidth] Hz"
    }
    set tau [dict get $slices node_tau]
    dict set parameters preamp_tau [lrepeat 9 $tau]
    dict set parameters tap_delay [list 0.0 [dict get $slices tap_delay_1] \
        [dict get $slices tap_delay_2] [dict get $slices tap_delay_3]]

    # Noise was taken on slice 4 alone, and every slice gets its figures by
    # tap position.
    dict set parameters latch_offset [dict get $latch thresholds]
    # The drawn latch is timed after CLK at the slices; the core's clock
    # buffer puts that edge buffer_delay after the pin's.
    set apertures [drawn_apertures [dict get $latch apertures] \
        [expr {[dict get $drawn aperture] + [dict get $latch buffer_delay]}]]
    dict set parameters latch_aperture $apertures
    set noise {}
    for {set k 0} {$k < $latches} {incr k} {
        lappend noise [dict get $slices noise_[expr {$k % 4}]]
    }
    dict set parameters tap_noise $noise

    # worst latch at each overdrive
    set worst {}
    foreach overdrive $overdrives {
        lappend worst [tcl::mathfunc::max {*}[dict get $latch delays $overdrive]]
    }
    set fit [regeneration_fit $overdrives $worst]
    dict set parameters latch_delay [dict get $fit delay]
    dict set parameters latch_regeneration [dict get $fit regeneration]

    variable summary [dict create node_bandwidth $bandwidth \
        tap_delays [lrange [dict get $parameters tap_delay] 1 end] \
        latch_common_mode $common latch_delays $worst \
        latch_delay [dict get $fit delay] latch_regeneration [dict get $fit regeneration] \
        tap_noise [lrange $noise 0 3] latch_apertures $apertures \
        schematic_apertures [dict get $latch apertures] drawn_aperture [dict get $drawn aperture] \
        drawn_clock_rise [dict get $drawn clock_rise] node_tau $tau \
        clock_pin_delays [dict get $latch pin_delays] clock_rise [dict get $latch clock_rise] \
        clock_buffer_delay [dict get $latch buffer_delay] \
        clock_wiring [dict get $latch clock_wiring] tap_shares [list \
            [dict get $slices tap_share_1] [dict get $slices tap_share_2] \
            [dict get $slices tap_share_3]]]
    write_parameters [file join $folder model_parameters.txt] $parameters
}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

# Compiles the model with the calibration logic as the make rules list it,
# and returns the path of the compiled model.
proc ::decflash::model::compile {folder} {
    variable root
    set lists [decflash::rtl_files $root]
    set sources {}
    foreach path [concat [dict get $lists models] [dict get $lists sources]] {
        if {[file pathtype $path] eq "relative"} {
            set path [file join $root $path]
        }
        lappend sources $path
    }
    lappend sources [file join $root model decflash_model.sv] \
        [file join $root model decflash_model_tb.sv]
    set binary [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -Wno-timescale -o $binary {*}$sources 2>@1} message]} {
        return -code error "iverilog: [string range $message 0 500]"
    }
    return $binary
}

# Runs the model on the parameter file ("" for the nominal values) and the
# stimulus, in folder, and returns the record's path. A compiled model may be
# given, so that several runs share one build of the logic.
proc ::decflash::model::simulate {parameters stimulus folder {binary ""}} {
    if {![file isdirectory $folder]} {
        return -code error "$folder: no such folder"
    }
    if {$parameters ne "" && ![file isfile $parameters]} {
        return -code error "$parameters: no such parameter file"
    }
    set arguments {}
    switch -- [dict get $stimulus kind] {
        sine {
            foreach key {frequency amplitude samples} {
                lappend arguments +$key=[dict get $stimulus $key]
            }
        }
        ramp {
            foreach key {cycles low high} {
                lappend arguments +$key=[dict get $stimulus $key]
            }
        }
        default {
            return -code error "unknown stimulus '[dict get $stimulus kind]'"
        }
    }
    lappend arguments +kind=[dict get $stimulus kind]
    if {[dict exists $stimulus seed]} {
        lappend arguments +seed=[dict get $stimulus seed]
    }
    if {$parameters ne ""} {
        lappend arguments +params=[file normalize $parameters]
    }
    set record [file join $folder model_record.txt]
    set trim [file join $folder model_trim.txt]
    file delete $record $trim
    lappend arguments +record=$record +trim=$trim

    if {$binary eq ""} {
        set binary [compile $folder]
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} message]} {
        return -code error "vvp: [string range $message 0 500]"
    }
    if {[regexp -nocase -line {^.*(fatal|error).*$} $message line]} {
        return -code error "vvp: $line"
    }
    if {![file isfile $record] || ![file isfile $trim]} {
        return -code error "the model wrote no record"
    }
    return $record
}

# Trim codes written beside a record, by preamp.
proc ::decflash::model::read_trim {record} {
    set path [file join [file dirname $record] model_trim.txt]
    set codes {}
    foreach line [split [string trim [::decflash::read_text $path]] \n] {
        lassign $line preamp code
        lappend codes $code
    }
    if {[llength $codes] != 9} {
        return -code error "$path holds [llength $codes] trim codes, not 9"
    }
    return $codes
}
