# ---------------------------------------------------------------------------
# agreement.tcl    latch transitions, model against transistors
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export latch_names latch_transition ramp_latch_samples \
        read_model_record ramp_transitions compare_transitions split_ramp merge_ramp_samples \
        shifted_ramps join_samples ramp_log_codes quiet_parameters
}

# range_lo, therm0 .. therm30, range_hi: ideal transition k at (k - 16) LSB
proc ::decflash::latch_names {} {
    set names range_lo
    for {set k 0} {$k < 31} {incr k} {
        lappend names therm$k
    }
    lappend names range_hi
}

# ---------------------------------------------------------------------------
# One latch on a ramp
# ---------------------------------------------------------------------------

# The transition is where the count of low outputs puts it, as the code
# density does for a code. A latch that is high further than window below
# its transition, or low further than window above it, is an error: a
# swapped output or a broken latch would otherwise still give a number.
proc ::decflash::latch_transition {inputs bits window} {
    if {[llength $inputs] != [llength $bits]} {
        return -code error "inputs and outputs differ in length"
    }
    set lows 0
    set highs 0
    foreach bit $bits {
        if {$bit eq "0"} {
            incr lows
        } elseif {$bit eq "1"} {
            incr highs
        } else {
            return -code error "output '$bit' is not 0 or 1"
        }
    }
    if {$lows == 0 || $highs == 0} {
        return -code error "output never [expr {$lows ? {goes high} : {goes low}}] on the ramp"
    }
    set transition [lindex [histogram_transitions $bits $inputs 2] 0]
    foreach input $inputs bit $bits {
        if {($bit && $input < $transition - $window) || (!$bit && $input > $transition + $window)} {
            return -code error [format "output %d at %.6g V, more than %.6g V from the transition\
                at %.6g V" $bit $input $window $transition]
        }
    }
    return $transition
}

# Transitions of every latch in latch_names order. samples is a dict with
# inputs and, under bits, one 0/1 list per latch.
proc ::decflash::ramp_transitions {samples window} {
    set inputs [dict get $samples inputs]
    set result {}
    foreach name [latch_names] {
        if {![dict exists $samples bits $name]} {
            return -code error "no outputs of $name"
        }
        if {[catch {latch_transition $inputs [dict get $samples bits $name] $window} transition]} {
            return -code error "$name: $transition"
        }
        lappend result $transition
    }
    return $result
}

# ---------------------------------------------------------------------------
# Transistor ramp
# ---------------------------------------------------------------------------

# table: columns of ramp.dat (time clk rst_n done vin and every latch), as
# read_table gives them. Conversions are taken as in the ramp's own post
# script: strobes from two periods after done, the input at the strobe, the
# latch half a period later.
proc ::decflash::ramp_latch_samples {table vdd} {
    set level [expr {$vdd / 2.0}]
    set times [table_times $table [list clk rst_n done vin {*}[latch_names]]]

    set edges [crossings $times [dict get $table clk] $level rising]
    if {[llength $edges] < 2} {
        return -code error "clk has [llength $edges] rising edges"
    }
    set spacings {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend spacings [expr {$later - $earlier}]
    }
    set period [median $spacings]

    set resets [crossings $times [dict get $table rst_n] $level rising]
    if {[llength $resets] == 0} {
        return -code error "rst_n never rises"
    }
    set done_time {}
    foreach rise [crossings $times [dict get $table done] $level rising] {
        if {$rise > [lindex $resets 0]} {
            set done_time $rise
            break
        }
    }
    if {$done_time eq ""} {
        return -code error "done never rises after rst_n"
    }

    set strobes [conversion_strobes $edges $done_time $period [lindex $times end]]
    if {[llength $strobes] == 0} {
        return -code error "no conversion after done"
    }
    set reads [lmap strobe $strobes {expr {$strobe + 0.5 * $period}}]
    set samples [dict create inputs [sample_at $times [dict get $table vin] $strobes]]
    foreach name [latch_names] {
        dict set samples bits $name \
            [logic_levels [sample_at $times [dict get $table $name] $reads] $level]
    }
    return $samples
}

# ---------------------------------------------------------------------------
# Model record
# ---------------------------------------------------------------------------

# One line a conversion: sample index, vin in volts, the 33 latch outputs in
# latch_names order, cal, done. Lines that start with # are comments. Only
# conversions with done high and cal low count.
proc ::decflash::read_model_record {path} {
    set text [::decflash::read_text $path]

    set names [latch_names]
    set width [expr {[llength $names] + 4}]
    set inputs {}
    foreach name $names {
        set bits($name) {}
    }
    set previous {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            return -code error "$path:$line_number: [llength $fields] fields, not $width"
        }
        set index [lindex $fields 0]
        set vin [lindex $fields 1]
        if {![string is entier -strict $index] || ($previous ne "" && $index <= $previous)} {
            return -code error "$path:$line_number: sample index '$index' does not increase"
        }
        if {![regexp $::decflash::number_pattern $vin] || abs($vin) > 10} {
            return -code error "$path:$line_number: vin '$vin' is not a voltage"
        }
        foreach field [lrange $fields 2 end] {
            if {$field ni {0 1}} {
                return -code error "$path:$line_number: '$field' is not 0 or 1"
            }
        }
        set previous $index
        incr rows
        lassign [lrange $fields end-1 end] cal done
        if {!$done || $cal} {
            continue
        }
        lappend inputs $vin
        foreach name $names bit [lrange $fields 2 end-2] {
            lappend bits($name) $bit
        }
    }
    if {$rows == 0} {
        return -code error "$path: no conversions"
    }
    if {[llength $inputs] == 0} {
        return -code error "$path: no conversion with done high and cal low"
    }
    set samples [dict create inputs $inputs]
    foreach name $names {
        dict set samples bits $name $bits($name)
    }
    return $samples
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Differences model - transistors in LSB, in latch order, and the one of
# largest magnitude with its latch name.
proc ::decflash::compare_transitions {model transistors lsb} {
    set count [llength [latch_names]]
    foreach {label values} [list model $model transistors $transistors] {
        if {[llength $values] != $count} {
            return -code error "$label: [llength $values] transitions, not $count"
        }
        foreach value $values {
            if {![regexp $::decflash::number_pattern $value]} {
                return -code error "$label: transition '$value' is not a number"
            }
        }
    }
    set differences [lmap a $model b $transistors {expr {($a - $b) / $lsb}}]
    lassign [worst_abs $differences] worst index
    dict create differences $differences worst $worst worst_name [lindex [latch_names] $index]
}

# ---------------------------------------------------------------------------
# A ramp in two pieces
# ---------------------------------------------------------------------------

# The ramp deck's text as two decks that each calibrate and then run one
# piece of the same ramp: the first its first cycles, from vlow to the
# split, the second the rest, from the split to vhigh, at the same slope.
# The deck must give vlow, vhigh and ramp_off = {ramp_on + N*period} as
# plain .param lines, and 0 < cycles < N. Returns the two texts and the
# split in volts.
proc ::decflash::split_ramp {text cycles} {
    foreach name {vlow vhigh} {
        set pattern "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$"
        if {[regexp -all -line -nocase -- $pattern $text] != 1
                || ![regexp -line -nocase -- $pattern $text -> value]
                || ![string is double -strict $value]} {
            return -code error "the ramp deck has no single numeric .param $name"
        }
        set $name $value
    }
    set pattern {^\.param\s+ramp_off\s*=\s*\{ramp_on\s*\+\s*(\d+)\s*\*\s*period\}\s*$}
    if {[regexp -all -line -nocase -- $pattern $text] != 1
            || ![regexp -line -nocase -- $pattern $text -> total]} {
        return -code error "the ramp deck has no single ramp_off of the form {ramp_on + N*period}"
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || $cycles >= $total} {
        return -code error "a split after $cycles of $total cycles"
    }
    set split [expr {$vlow + ($vhigh - $vlow) * $cycles / double($total)}]
    set pieces {}
    foreach {low high count} [list $vlow $split $cycles $split $vhigh [expr {$total - $cycles}]] {
        set piece $text
        foreach {name value} [list vlow $low vhigh $high] {
            regsub -line -nocase -- "^(\\.param\\s+$name\\s*=\\s*)\\S+(\\s*)\$" $piece \
                "\\1[format %.9g $value]\\2" piece
        }
        regsub -line -nocase -- {^(\.param\s+ramp_off\s*=\s*\{ramp_on\s*\+\s*)\d+} $piece \
            "\\1$count" piece
        lappend pieces $piece
    }
    list {*}$pieces $split
}

# Samples of the two pieces as one ramp: the second piece's conversions
# before its ramp starts sit at the split, where the first piece ends, so
# only its samples above the first piece's highest input are kept.
proc ::decflash::merge_ramp_samples {lower upper} {
    foreach piece {lower upper} {
        if {![dict exists [set $piece] inputs] || [llength [dict get [set $piece] inputs]] == 0} {
            return -code error "the $piece piece has no conversions"
        }
    }
    set names [lsort [dict keys [dict get $lower bits]]]
    if {$names ne [lsort [dict keys [dict get $upper bits]]]} {
        return -code error "the two pieces have different latches"
    }
    set top [tcl::mathfunc::max {*}[dict get $lower inputs]]
    set keep {}
    set index 0
    foreach input [dict get $upper inputs] {
        if {$input > $top} {
            lappend keep $index
        }
        incr index
    }
    if {[llength $keep] == 0} {
        return -code error "the upper piece has no conversion above [format %.6g $top] V"
    }
    set merged [dict create inputs [concat [dict get $lower inputs] \
        [lmap k $keep {lindex [dict get $upper inputs] $k}]]]
    foreach name $names {
        set bits [dict get $upper bits $name]
        dict set merged bits $name [concat [dict get $lower bits $name] [lmap k $keep {lindex $bits $k}]]
    }
    return $merged
}

# ---------------------------------------------------------------------------
# Model transitions finer than one ramp sample
# ---------------------------------------------------------------------------

# A ramp stimulus (kind ramp, cycles, low, high) as count ramps of the same
# slope, the k-th moved up by k / count of one sample, so that their
# conversions together step count times finer.
proc ::decflash::shifted_ramps {stimulus count} {
    foreach key {kind cycles low high} {
        if {![dict exists $stimulus $key]} {
            return -code error "the stimulus has no $key"
        }
    }
    if {[dict get $stimulus kind] ne "ramp"} {
        return -code error "the stimulus is a [dict get $stimulus kind], not a ramp"
    }
    set cycles [dict get $stimulus cycles]
    set low [dict get $stimulus low]
    set high [dict get $stimulus high]
    if {![string is integer -strict $cycles] || $cycles <= 0
            || ![string is double -strict $low] || ![string is double -strict $high]
            || !($high > $low)} {
        return -code error "ramp of $cycles cycles from '$low' to '$high'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "count '$count' is not a whole number of ramps"
    }
    set sample [expr {($high - $low) / double($cycles)}]
    set ramps {}
    for {set k 0} {$k < $count} {incr k} {
        set shift [expr {$k * $sample / double($count)}]
        lappend ramps [dict merge $stimulus [dict create \
            low [format %.9g [expr {$low + $shift}]] high [format %.9g [expr {$high + $shift}]]]]
    }
    return $ramps
}

# Conversions of several runs as one set, in the order given. The
# transitions count the low outputs, so the order does not matter to them.
proc ::decflash::join_samples {runs} {
    if {[llength $runs] == 0} {
        return -code error "no runs to join"
    }
    set names {}
    set joined [dict create inputs {}]
    set index 0
    foreach run $runs {
        if {![dict exists $run inputs] || ![dict exists $run bits]
                || [llength [dict get $run inputs]] == 0} {
            return -code error "run $index has no conversions"
        }
        set run_names [lsort [dict keys [dict get $run bits]]]
        if {$index == 0} {
            set names $run_names
        } elseif {$run_names ne $names} {
            return -code error "run $index has other latches than run 0"
        }
        dict set joined inputs [concat [dict get $joined inputs] [dict get $run inputs]]
        foreach name $names {
            set bits [dict get $run bits $name]
            if {[llength $bits] != [llength [dict get $run inputs]]} {
                return -code error "run $index: $name has [llength $bits] outputs for\
                    [llength [dict get $run inputs]] inputs"
            }
            dict set joined bits $name [concat \
                [expr {[dict exists $joined bits $name] ? [dict get $joined bits $name] : {}}] $bits]
        }
        incr index
    }
    return $joined
}

# Trim codes printed by a ramp deck's log (code_ch0 .. code_ch8), by channel.
proc ::decflash::ramp_log_codes {text} {
    set codes {}
    for {set channel 0} {$channel < 9} {incr channel} {
        set found [regexp -all -inline -line "^code_ch$channel = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            return -code error "the log gives code_ch$channel [expr {[llength $found] / 2}] times"
        }
        set code [lindex $found 1]
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            return -code error "code_ch$channel '$code' is not a 5-bit code"
        }
        lappend codes $code
    }
    return $codes
}

# A model parameter file with every value of one parameter mapped through
# a lambda of the value, written to out. A file without that parameter, or
# a value that is not a number, fails.
proc ::decflash::map_parameter {in out name lambda} {
    set text [::decflash::read_text $in]
    set lines {}
    set mapped 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^(\S+)\s+(\d+)\s+(\S+)\s*$} $line -> found index value] && $found eq $name} {
            if {![string is double -strict $value]} {
                return -code error "$in: $name $index has the value '$value'"
            }
            set line [format "%-20s %3d %.9g" $name $index [apply $lambda $value]]
            incr mapped
        }
        lappend lines $line
    }
    if {$mapped == 0} {
        return -code error "$in has no $name"
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return $out
}

# The parameter file without tap noise: the transistor ramp has none.
proc ::decflash::quiet_parameters {in out} {
    map_parameter $in $out tap_noise {{value} {expr {0.0}}}
}
