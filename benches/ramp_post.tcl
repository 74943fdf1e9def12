# ---------------------------------------------------------------------------
# ramp_post.tcl    static linearity and calibration time from ramp.dat
# ---------------------------------------------------------------------------

lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require decflash

# ---------------------------------------------------------------------------
# Converter constants
# ---------------------------------------------------------------------------

set lsb         0.025
set code_count  32
set therm_count 31
set min_samples 100
set min_span    30

# therm15 is node 4, the converter's midpoint
set slice4_first 15

set therm_names {}
for {set k 0} {$k < $therm_count} {incr k} {
    lappend therm_names therm$k
}
set columns [list time clk rst_n done vin range_lo {*}$therm_names range_hi]

# ideal thresholds in LSB for the end-threshold figures
set end_bits [list range_lo -16]
foreach k {0 1 2 3 27 28 29 30} {
    lappend end_bits therm$k [expr {$k - 15}]
}
lappend end_bits range_hi 16

# Rounding first keeps a residue such as -1e-12 from printing as -0.0000.
proc fixed {value digits} {
    set scale [expr {10.0 ** $digits}]
    format %.${digits}f [expr {round($value * $scale) / $scale}]
}

proc fail {message} {
    puts stderr "ramp_post: $message"
    exit 1
}

proc measure {} {
    global lsb code_count therm_names columns min_samples min_span end_bits slice4_first

    # -----------------------------------------------------------------------
    # Inputs
    # -----------------------------------------------------------------------

    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < 10)} {
        fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    set level [expr {$vdd / 2.0}]

    set table [decflash::read_table [file join $::env(SIGNOFF_DIR) ramp.dat] $columns]
    set times [dict get $table time]
    set previous {}
    set row 0
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            fail "time does not increase at data row $row"
        }
        set previous $time
        incr row
    }

    # -----------------------------------------------------------------------
    # Strobes, reset and done
    # -----------------------------------------------------------------------

    set edges [decflash::crossings $times [dict get $table clk] $level rising]
    if {[llength $edges] < 2} {
        fail "clk has [llength $edges] rising edges, at least 2 are needed"
    }
    set spacings {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend spacings [expr {$later - $earlier}]
    }
    set period [decflash::median $spacings]

    set reset_rises [decflash::crossings $times [dict get $table rst_n] $level rising]
    if {[llength $reset_rises] == 0} {
        fail "rst_n never rises"
    }
    set reset_time [lindex $reset_rises 0]

    # done counts only once reset has been released
    set done_time {}
    foreach rise [decflash::crossings $times [dict get $table done] $level rising] {
        if {$rise > $reset_time} {
            set done_time $rise
            break
        }
    }
    if {$done_time eq ""} {
        fail "done never rises after rst_n"
    }

    # -----------------------------------------------------------------------
    # Conversion samples
    # -----------------------------------------------------------------------

    set end_time [lindex $times end]
    set strobes [decflash::conversion_strobes $edges $done_time $period $end_time]
    set count [llength $strobes]
    if {$count < $min_samples} {
        fail "$count conversion samples, at least $min_samples are needed"
    }
    set reads [lmap strobe $strobes {expr {$strobe + 0.5 * $period}}]

    set inputs [decflash::sample_at $times [dict get $table vin] $strobes]
    set low [tcl::mathfunc::min {*}$inputs]
    set high [tcl::mathfunc::max {*}$inputs]
    set span [expr {($high - $low) / $lsb}]
    if {$span < $min_span} {
        fail [format "vin spans %.2f LSB over the conversion samples,\
            at least %d are needed" $span $min_span]
    }

    set latched [dict create]
    foreach name [list range_lo {*}$therm_names range_hi] {
        dict set latched $name [decflash::sample_at $times [dict get $table $name] $reads]
    }
    set codes {}
    set index 0
    foreach strobe $strobes {
        set outputs [lmap name $therm_names {lindex [dict get $latched $name] $index}]
        lappend codes [decflash::thermometer_code $outputs $level]
        incr index
    }

    # -----------------------------------------------------------------------
    # Linearity
    # -----------------------------------------------------------------------

    set transitions [decflash::histogram_transitions $codes $inputs $code_count]
    set linearity [decflash::dnl_inl $transitions]
    set dnl_worst [decflash::worst_abs [dict get $linearity dnl] 1]
    set inl_worst [decflash::worst_abs [dict get $linearity inl] 1]
    set fit [decflash::fit_deviation $transitions]
    set fit_worst [decflash::worst_abs [dict get $fit deviation] 1]

    set figures [list \
        samples         $count \
        cal_cycles      [decflash::cal_cycles $edges $reset_time $done_time] \
        missing_codes   [llength [decflash::missing_codes $codes $code_count]] \
        dnl_lsb         [fixed [expr {abs([lindex $dnl_worst 0])}] 4] \
        inl_lsb         [fixed [expr {abs([lindex $inl_worst 0])}] 4] \
        lsb_measured_mv [fixed [expr {1000.0 * [dict get $linearity mean]}] 3] \
        fit_deviation_lsb [fixed [expr {abs([lindex $fit_worst 0])}] 4]]

    # -----------------------------------------------------------------------
    # Slice 4, node first, from node 4's ideal threshold
    # -----------------------------------------------------------------------

    foreach tap {0 1 2 3} {
        lappend figures slice4_threshold$tap \
            [fixed [expr {[lindex $transitions [expr {$slice4_first + $tap}]] / $lsb}] 4]
    }

    # -----------------------------------------------------------------------
    # End thresholds
    # -----------------------------------------------------------------------

    foreach {name ideal} $end_bits {
        set bits [decflash::logic_levels [dict get $latched $name] $level]
        set transition [lindex [decflash::histogram_transitions $bits $inputs 2] 0]
        lappend figures end_$name [fixed [expr {$transition / $lsb - $ideal}] 4]
    }
    return $figures
}

if {[catch {measure} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
exit 0
