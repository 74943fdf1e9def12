# ---------------------------------------------------------------------------
# ramp_post.test    ramp post script on synthetic ramp.dat files
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set post    [file join $root benches ramp_post.tcl]
set scratch [file join $root build tcl tests ramp_post]
file mkdir $scratch

# ---------------------------------------------------------------------------
# Synthetic ramp
# ---------------------------------------------------------------------------

# Rows every 0.5 ns, clk rising through vdd/2 at 5.5 ns + 20 ns n, rst_n
# rising at 50 ns and done 3 ns after edge done_edge. The ramp starts at the
# first conversion strobe, -17 LSB + step/2, and rises one step per strobe.
# Thresholds fall on multiples of the step, so every transition lies midway
# between two samples and the code-density estimate is exact.
proc write_ramp {path args} {
    set options [dict merge {
        -samples   340
        -step      0.1
        -errors    {}
        -done_edge 40
        -reset     1
        -vdd       1.8
        -drop      {}
    } $args]
    dict for {option value} $options {
        set [string range $option 1 end] $value
    }
    set lsb 0.025
    set rows_per_period 40

    set thresholds [dict create range_lo -16 range_hi 16]
    for {set k 0} {$k < 31} {incr k} {
        dict set thresholds therm$k [expr {$k - 15}]
    }
    dict for {name error} $errors {
        dict set thresholds $name [expr {[dict get $thresholds $name] + $error}]
    }
    set bit_names range_lo
    for {set k 0} {$k < 31} {incr k} {
        lappend bit_names therm$k
    }
    lappend bit_names range_hi

    set nominal_done [expr {$done_edge eq "" ? 40 : $done_edge}]
    set first_strobe [expr {$nominal_done + 3}]
    set last_edge [expr {$first_strobe + $samples - 1}]
    set row_count [expr {$rows_per_period * $last_edge + 11 + 20 + 1}]
    set v0 [expr {(-17.0 + $step / 2.0) * $lsb}]
    set d [expr {$step * $lsb}]

    # latch outputs per edge
    set latched {}
    for {set n 0} {$n <= $last_edge} {incr n} {
        set sample [expr {$v0 + ($n - $first_strobe) * $d}]
        lappend latched [lmap name $bit_names {
            expr {$sample > [dict get $thresholds $name] * $lsb ? $vdd : 0.0}
        }]
    }
    set low_bits [lrepeat [llength $bit_names] 0.0]

    set names [list time vinp vinn clk rst_n done vin {*}$bit_names]
    set keep {}
    set header {}
    set index 0
    foreach name $names {
        if {$name ni $drop} {
            lappend keep $index
            lappend header [format %-15s $name]
        }
        incr index
    }
    set pattern [join [lrepeat [llength $keep] %15.8e] " "]

    set channel [open $path w]
    puts $channel " [join $header { }]"
    for {set r 0} {$r < $row_count} {incr r} {
        set phase [expr {$r % $rows_per_period}]
        set clk [expr {$phase <= 10 || $phase >= 32 ? 0.0 :
            $phase == 11 || $phase == 31 ? $vdd / 2.0 : $vdd}]
        set rst_n [expr {!$reset || $r < 100 ? 0.0 : $r == 100 ? $vdd / 2.0 : $vdd}]
        set done 0.0
        if {$done_edge ne ""} {
            set done_row [expr {$rows_per_period * $done_edge + 17}]
            set done [expr {$r < $done_row ? 0.0 : $r == $done_row ? $vdd / 2.0 : $vdd}]
        }
        set vin [expr {$v0 + ($r - $rows_per_period * $first_strobe - 11) * $d / $rows_per_period}]

        # outputs settle 2 ns after each edge
        set edge [expr {($r - 15) / $rows_per_period}]
        set bits [expr {$r < 15 ? $low_bits : [lindex $latched $edge]}]

        set values [list [expr {$r * 0.5e-9}] [expr {0.9 + $vin / 2}] [expr {0.9 - $vin / 2}] \
            $clk $rst_n $done $vin {*}$bits]
        puts $channel " [format $pattern {*}[lmap i $keep {lindex $values $i}]]"
    }
    close $channel
}

# An empty vdd leaves SIGNOFF_VDD unset.
proc run_post {folder {vdd 1.8}} {
    global post
    set ::env(SIGNOFF_DIR) $folder
    if {$vdd eq ""} {
        unset -nocomplain ::env(SIGNOFF_VDD)
    } else {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set status [catch {exec [info nameofexecutable] $post 2>@1} output options]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -code error $output
    }
    list $status $output
}

proc case_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# ---------------------------------------------------------------------------
# Known transitions
# ---------------------------------------------------------------------------

set known_errors {
    range_lo -0.3   therm1   0.2   therm5   0.3
    therm9   -0.2   therm10 -0.4   therm11 -0.5   therm12 -0.4   therm13 -0.2
    therm28   0.1   therm29 -0.1   range_hi 0.4
}
set known_folder [case_folder known]
write_ramp [file join $known_folder ramp.dat] -errors $known_errors

test ramp_post-1.1 {known transitions give the exact figures} -body {
    run_post $known_folder
} -result [list 0 [join {
    {samples = 340}
    {cal_cycles = 39}
    {missing_codes = 0}
    {dnl_lsb = 0.3000}
    {inl_lsb = 0.5000}
    {lsb_measured_mv = 25.000}
    {fit_deviation_lsb = 0.4597}
    {slice4_threshold0 = 0.0000}
    {slice4_threshold1 = 1.0000}
    {slice4_threshold2 = 2.0000}
    {slice4_threshold3 = 3.0000}
    {end_range_lo = -0.3000}
    {end_therm0 = 0.0000}
    {end_therm1 = 0.2000}
    {end_therm2 = 0.0000}
    {end_therm3 = 0.0000}
    {end_therm27 = 0.0000}
    {end_therm28 = 0.1000}
    {end_therm29 = -0.1000}
    {end_therm30 = 0.0000}
    {end_range_hi = 0.4000}
} \n]]

# the file swings to 1.8 V, so a 4 V supply puts vdd/2 above every level
test ramp_post-1.2 {logic levels follow SIGNOFF_VDD} -body {
    run_post $known_folder 4.0
} -match glob -result {1 *clk has 0 rising edges*}

set missing_folder [case_folder missing_code]
write_ramp [file join $missing_folder ramp.dat] -errors {therm20 1.0}

test ramp_post-1.3 {a missing code is counted and its neighbours show it} -body {
    set lines [split [lindex [run_post $missing_folder] 1] \n]
    lsearch -all -inline -regexp $lines {^(missing_codes|dnl_lsb|inl_lsb) }
} -result {{missing_codes = 1} {dnl_lsb = 1.0000} {inl_lsb = 1.0000}}

set edge_folder [case_folder edge_code]
write_ramp [file join $edge_folder ramp.dat] -errors {therm0 -2.0}

test ramp_post-1.4 {code 0 never seen is a missing code, not an error} -body {
    set result [run_post $edge_folder]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] missing_codes*]
} -result {0 {missing_codes = 1}}

# Unequal errors on slice 4, so a swapped or shifted tap shows.
test ramp_post-1.5 {slice 4's thresholds in order, from node 4's ideal} -body {
    set folder [case_folder slice4]
    write_ramp [file join $folder ramp.dat] \
        -errors {therm15 0.1 therm16 -0.1 therm17 0.1 therm18 0.2}
    set lines [split [lindex [run_post $folder] 1] \n]
    lmap name {slice4_threshold0 slice4_threshold1 slice4_threshold2 slice4_threshold3
            fit_deviation_lsb} {
        lsearch -inline $lines "$name =*"
    }
} -result {{slice4_threshold0 = 0.1000} {slice4_threshold1 = 0.9000} {slice4_threshold2 = 2.1000} {slice4_threshold3 = 3.2000} {fit_deviation_lsb = 0.1894}}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test ramp_post-2.1 {missing ramp.dat fails} -body {
    run_post [case_folder empty]
} -match glob -result {1 *ramp.dat: no such file*}

test ramp_post-2.2 {missing column fails} -body {
    set folder [case_folder no_therm7]
    write_ramp [file join $folder ramp.dat] -samples 120 -drop therm7
    run_post $folder
} -match glob -result {1 *no column therm7*}

test ramp_post-2.3 {garbled line fails} -body {
    set folder [case_folder garbled]
    set path [file join $folder ramp.dat]
    write_ramp $path -samples 120
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 2000 [string range [lindex $lines 2000] 0 200]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    run_post $folder
} -match glob -result {1 *ramp.dat:2001: * fields, header has 40*}

test ramp_post-2.4 {non-numeric field fails} -body {
    set folder [case_folder nan]
    set path [file join $folder ramp.dat]
    write_ramp $path -samples 120
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 3000 [regsub {\S+$} [lindex $lines 3000] nan]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    run_post $folder
} -match glob -result {1 *ramp.dat:3001: field 'nan' is not a number*}

test ramp_post-2.5 {done never rising fails} -body {
    set folder [case_folder no_done]
    write_ramp [file join $folder ramp.dat] -samples 120 -done_edge {}
    run_post $folder
} -match glob -result {1 *done never rises*}

test ramp_post-2.6 {rst_n never rising fails} -body {
    set folder [case_folder no_reset]
    write_ramp [file join $folder ramp.dat] -samples 120 -reset 0
    run_post $folder
} -match glob -result {1 *rst_n never rises*}

test ramp_post-2.7 {fewer than 100 conversion samples fail} -body {
    set folder [case_folder short]
    write_ramp [file join $folder ramp.dat] -samples 99
    run_post $folder
} -match glob -result {1 *99 conversion samples, at least 100*}

test ramp_post-2.8 {exactly 100 conversion samples pass} -body {
    set folder [case_folder hundred]
    write_ramp [file join $folder ramp.dat] -samples 100 -step 0.34
    set result [run_post $folder]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] samples*]
} -result {0 {samples = 100}}

test ramp_post-2.9 {vin spanning less than 30 LSB fails} -body {
    set folder [case_folder narrow]
    write_ramp [file join $folder ramp.dat] -samples 150 -step 0.2
    run_post $folder
} -match glob -result {1 *vin spans 29.80 LSB*}

test ramp_post-2.10 {time going backwards fails} -body {
    set folder [case_folder backwards]
    set path [file join $folder ramp.dat]
    write_ramp $path -samples 120
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [lreplace $lines 500 501 [lindex $lines 501] [lindex $lines 500]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    run_post $folder
} -match glob -result {1 *time does not increase at data row 500*}

test ramp_post-2.11 {unset SIGNOFF_VDD fails} -body {
    run_post $known_folder {}
} -match glob -result {1 *SIGNOFF_VDD is not set*}

cleanupTests
