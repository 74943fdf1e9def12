# ---------------------------------------------------------------------------
# dynamic.tcl    latch thresholds on the slopes of a sine
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export slope_thresholds slope_error strobe_samples model_sine_samples
}

# ---------------------------------------------------------------------------
# Samples at the strobes
# ---------------------------------------------------------------------------

# table: columns time, clk, vin and each output, as read_table gives them.
# Strobes are the rising edges of clk; the first lead are skipped and the
# next count taken. Each strobe gives the input there, its slope over 1 ns
# around it, and every output's decision read read_delay later, which must
# sit near a rail.
#
# The strobes are put on the straight line fitted to the edges, because an
# edge found by interpolating between time points can land tens of
# picoseconds off (32 ps once in a 1 ns TSTEP run), which moves a
# threshold by a tenth of an LSB at 23 MHz. An edge further than
# tolerance from the line is an error; the furthest is returned as jitter.
proc ::decflash::strobe_samples {table vdd lead count read_delay outputs {tolerance 100e-12}} {
    set times [table_times $table [list clk vin {*}$outputs]]
    set edges [crossings $times [dict get $table clk] [expr {$vdd / 2.0}] rising]
    if {[llength $edges] < $lead + $count} {
        return -code error "clk rises [llength $edges] times, not [expr {$lead + $count}]"
    }
    set edges [lrange $edges $lead [expr {$lead + $count - 1}]]
    set strobes $edges
    set jitter 0.0
    if {$count > 1} {
        set mean_n [expr {($count - 1) / 2.0}]
        set mean_t [expr {[tcl::mathop::+ {*}$edges] / double($count)}]
        set snt 0.0
        set snn 0.0
        set n 0
        foreach edge $edges {
            set snt [expr {$snt + ($n - $mean_n) * ($edge - $mean_t)}]
            set snn [expr {$snn + ($n - $mean_n) ** 2}]
            incr n
        }
        set spacing [expr {$snt / $snn}]
        set strobes {}
        set n 0
        foreach edge $edges {
            set strobe [expr {$mean_t + ($n - $mean_n) * $spacing}]
            if {abs($edge - $strobe) > $jitter} {
                set jitter [expr {abs($edge - $strobe)}]
            }
            if {abs($edge - $strobe) > $tolerance} {
                return -code error [format "clk edge at %.6g ns lies %.4g ps off the fitted period" \
                    [expr {1e9 * $edge}] [expr {1e12 * ($edge - $strobe)}]]
            }
            lappend strobes $strobe
            incr n
        }
    }
    set vin [dict get $table vin]
    set before [sample_at $times $vin [lmap strobe $strobes {expr {$strobe - 0.5e-9}}]]
    set after [sample_at $times $vin [lmap strobe $strobes {expr {$strobe + 0.5e-9}}]]
    set result [dict create strobes $strobes jitter $jitter inputs [sample_at $times $vin $strobes] \
        slopes [lmap a $after b $before {expr {($a - $b) / 1e-9}}]]
    set reads [lmap strobe $strobes {expr {$strobe + $read_delay}}]
    foreach output $outputs {
        set levels {}
        foreach value [sample_at $times [dict get $table $output] $reads] read $reads {
            if {[catch {logic_level $value $vdd} level]} {
                return -code error [format "%s at %.4g ns: %s" $output [expr {1e9 * $read}] $level]
            }
            lappend levels $level
        }
        dict set result decisions $output $levels
    }
    return $result
}

# The model's record of a sine A sin(2 pi f t) that starts at the strobe of
# conversion 0. Conversion n is fired n periods later, so its input and
# slope come from the sine itself. The record holds the input as the
# model's stimulus last stepped it, so it must lie within the sine's travel
# over stale seconds; it is returned as held. names: latches by their names
# in latch_names. Exactly count conversions must follow calibration.
proc ::decflash::model_sine_samples {record frequency amplitude period count names stale} {
    set rows [model::read_record $record]
    set all [latch_names]
    set columns {}
    foreach name $names {
        set column [lsearch -exact $all $name]
        if {$column < 0} {
            return -code error "no latch $name"
        }
        lappend columns $column
    }
    set pi [expr {acos(-1)}]
    set travel [expr {2.0 * $pi * $frequency * abs($amplitude) * $stale}]
    set inputs {}
    set held {}
    set slopes {}
    set decisions [dict create]
    foreach row $rows {
        set index [dict get $row index]
        if {$index < 0} {
            continue
        }
        if {![dict get $row done] || [dict get $row cal]} {
            return -code error "conversion $index before calibration ends"
        }
        set phase [expr {2.0 * $pi * $frequency * $index * $period}]
        set input [expr {$amplitude * sin($phase)}]
        if {abs([dict get $row vin] - $input) > $travel} {
            return -code error [format "conversion %d holds %.6g V where the sine is at %.6g V" \
                $index [dict get $row vin] $input]
        }
        lappend inputs $input
        lappend held [dict get $row vin]
        lappend slopes [expr {2.0 * $pi * $frequency * $amplitude * cos($phase)}]
        foreach name $names column $columns {
            dict lappend decisions $name [lindex [dict get $row latches] $column]
        }
    }
    if {[llength $inputs] != $count} {
        return -code error "the record holds [llength $inputs] conversions, not $count"
    }
    dict create inputs $inputs held $held slopes $slopes decisions $decisions
}

# ---------------------------------------------------------------------------
# One latch on a sine
# ---------------------------------------------------------------------------

# inputs: the input at each strobe; slopes: its slope there (only the sign
# counts); decisions: the latch's 0 or 1 for that strobe. Each slope's
# threshold is where the count of its 0 decisions puts it among its own
# inputs in order, halfway between the two inputs that bracket it; step is
# that bracket's width. A decision that contradicts the threshold by more
# than window is an error, so a swapped output or a broken latch cannot
# still give a number.
proc ::decflash::slope_thresholds {inputs slopes decisions window} {
    variable number_pattern
    set count [llength $inputs]
    if {[llength $slopes] != $count || [llength $decisions] != $count} {
        return -code error "inputs, slopes and decisions differ in length\
            ($count, [llength $slopes], [llength $decisions])"
    }
    if {![regexp $number_pattern $window] || !($window > 0)} {
        return -code error "window '$window' is not a positive number"
    }

    set sides [dict create rising {} falling {}]
    foreach input $inputs slope $slopes decision $decisions {
        foreach value [list $input $slope] {
            if {![regexp $number_pattern $value]} {
                return -code error "'$value' is not a number"
            }
        }
        if {$decision ni {0 1}} {
            return -code error "decision '$decision' is not 0 or 1"
        }
        if {$slope > 0} {
            dict lappend sides rising [list $input $decision]
        } elseif {$slope < 0} {
            dict lappend sides falling [list $input $decision]
        }
    }

    set result [dict create]
    dict for {side samples} $sides {
        set lows 0
        set highs 0
        foreach sample $samples {
            if {[lindex $sample 1]} {
                incr highs
            } else {
                incr lows
            }
        }
        if {$lows == 0 || $highs == 0} {
            return -code error "the latch never decides\
                [expr {$lows ? 1 : 0}] on the $side slope"
        }
        set sorted [lsort -real -index 0 $samples]
        set below [lindex $sorted $lows-1 0]
        set above [lindex $sorted $lows 0]
        set threshold [expr {($below + $above) / 2.0}]
        foreach sample $samples {
            lassign $sample input decision
            if {($decision && $input < $threshold - $window)
                    || (!$decision && $input > $threshold + $window)} {
                return -code error [format "decision %d at %.6g on the %s slope,\
                    more than %.6g from the threshold at %.6g" \
                    $decision $input $side $window $threshold]
            }
        }
        dict set result $side [dict create threshold $threshold \
            step [expr {$above - $below}] samples [llength $samples]]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

# model and transistors: dicts of latch name and {rising falling}
# thresholds. Each side's own mean of a latch's two thresholds is taken out,
# which leaves the half-difference (rising - falling) / 2 that the lag
# behind the input sets. Returns each latch's half-differences and their
# difference model - transistors, all in units of lsb, and the latch whose
# difference is largest in magnitude (the first of equal ones). With a
# reference latch, each side's half-difference of that latch is also taken
# from every latch's, which leaves the spread that the tap delays set, and
# the worst of those differences is returned as worst_spread.
proc ::decflash::slope_error {model transistors lsb {reference {}}} {
    variable number_pattern
    if {![regexp $number_pattern $lsb] || !($lsb > 0)} {
        return -code error "lsb '$lsb' is not a positive number"
    }
    if {[dict size $model] == 0} {
        return -code error "no latches"
    }
    if {[lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        return -code error "the model has latches [dict keys $model],\
            the transistors [dict keys $transistors]"
    }

    set result [dict create latches [dict create]]
    set names {}
    set errors {}
    dict for {name pair} $model {
        set halves {}
        foreach {label thresholds} [list model $pair transistors [dict get $transistors $name]] {
            if {[llength $thresholds] != 2} {
                return -code error "$label, $name: [llength $thresholds] thresholds, not 2"
            }
            foreach value $thresholds {
                if {![regexp $number_pattern $value]} {
                    return -code error "$label, $name: threshold '$value' is not a number"
                }
            }
            lassign $thresholds rising falling
            lappend halves [expr {($rising - $falling) / (2.0 * $lsb)}]
        }
        lassign $halves model_half transistor_half
        set error [expr {$model_half - $transistor_half}]
        dict set result latches $name [dict create model $model_half \
            transistors $transistor_half error $error]
        lappend names $name
        lappend errors $error
    }
    lassign [worst_abs $errors] worst index
    dict set result worst $worst
    dict set result worst_name [lindex $names $index]

    if {$reference ne ""} {
        if {![dict exists $result latches $reference]} {
            return -code error "no reference latch $reference"
        }
        set offset [dict get $result latches $reference error]
        set spreads {}
        foreach name $names error $errors {
            set spread [expr {$error - $offset}]
            dict set result latches $name spread $spread
            lappend spreads $spread
        }
        lassign [worst_abs $spreads] worst index
        dict set result worst_spread $worst
        dict set result worst_spread_name [lindex $names $index]
    }
    return $result
}
