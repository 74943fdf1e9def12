# ---------------------------------------------------------------------------
# startup.tcl    calibration after power-up against a settled start
# ---------------------------------------------------------------------------

set bench_folder [file normalize [file dirname [info script]]]
set root [file dirname $bench_folder]
lappend auto_path [file join $root tcl]
package require decflash

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

# VDD, the references, IBIAS and the input (+2.5 LSB) rise from zero in
# rise with no operating point, and RST_N is released hold after that, 5 ns
# ahead of a clock edge as in the ramp deck. The settled start is the ramp
# deck's own release at 45 ns from its operating point, with the same input.
# Both stop 62 cycles after their release, four past DONE's usual 58.
set rise          10e-9
set hold          2000e-9
set period        20e-9
set first_edge    10e-9
set stop_cycles   62
set input         0.0625
set bias_band     1e-3

proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc settled_sources {} {
    global input
    list {^VINP } "VINP      INPS   0      {vcm+[expr {$input / 2.0}]}" \
        {^VINN } "VINN      INNS   0      {vcm-[expr {$input / 2.0}]}"
}

proc powerup_sources {release} {
    global input rise
    set ramp [format %.6g $rise]
    set edits {}
    foreach {pattern name nodes value} [list \
            {^VDD } VDD {VDD    0} {vdd} \
            {^VDDB } VDDB {VDDB   0} {vdd} \
            {^VREFP } VREFP {REFPS  0} {vrefp} \
            {^VREFN } VREFN {REFNS  0} {vrefn} \
            {^IBIAS } IBIAS {0      IBIAS} {ibias} \
            {^VINP } VINP {INPS   0} "vcm+[expr {$input / 2.0}]" \
            {^VINN } VINN {INNS   0} "vcm-[expr {$input / 2.0}]"] {
        lappend edits $pattern [format "%-9s %s pwl(0 0 %s {%s})" $name $nodes $ramp $value]
    }
    lappend edits {^\.param release } [format ".param release  = %.6g" $release]
    return $edits
}

# The ramp deck's own reading of the trim codes at the end of the run.
proc code_lines {} {
    global ramp_text
    set lines [split $ramp_text \n]
    set first [lsearch -exact $lines {* trim codes, held from done to the end}]
    if {$first < 0} {
        fail "the ramp deck has no trim code block"
    }
    set last [lsearch -start $first -exact $lines {}]
    if {$last < 0} {
        fail "the ramp deck's trim code block does not end"
    }
    lrange $lines $first+1 $last-1
}

proc slice_names {prefix} {
    lmap slice {0 1 2 3 4 5 6 7 8} {string cat $prefix $slice}
}

proc control_block {name stop start} {
    set trims {}
    for {set bit 44} {$bit >= 0} {incr bit -1} {
        lappend trims tl$bit
    }
    set lines [list .control "option noinit" \
        "save clk rsts done vdd [slice_names xcore.i] $trims" \
        [string trim [format "tran 1n %.6g %s" $stop $start]] \
        "rusage trantime"]
    lappend lines {*}[code_lines]
    foreach slice {0 1 2 3 4 5 6 7 8} {
        lappend lines "let bias$slice = v(xcore.i$slice)"
    }
    lappend lines "let rst_n = v(rsts)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.dat clk rst_n done [slice_names bias]" .endc
    join $lines \n
}

proc run_deck {name edits stop start} {
    global ramp_text root env
    lappend edits {^\.control} [control_block $name $stop $start]
    if {[catch {decflash::converter_deck $ramp_text $root $env(SIGNOFF_HEADER) \
            $env(SIGNOFF_NETLIST) $edits} deck]} {
        fail "$name: $deck"
    }
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {[catch {decflash::spice_batch $env(SIGNOFF_DIR) $path $log} message]} {
        fail "$name: $message"
    }
    if {[catch {decflash::ramp_log_codes [decflash::read_text $log]} codes]} {
        fail "$name: $codes"
    }
    set table [decflash::read_table [file join $env(SIGNOFF_DIR) $name.dat] \
        [list time clk rst_n done {*}[slice_names bias]]]
    list $codes $table
}

# Cycles from RST_N's rise to DONE's.
proc done_cycles {name table} {
    global vdd
    set level [expr {$vdd / 2.0}]
    set times [dict get $table time]
    set resets [decflash::crossings $times [dict get $table rst_n] $level rising]
    set dones [decflash::crossings $times [dict get $table done] $level rising]
    if {[llength $resets] != 1 || [llength $dones] != 1} {
        fail "$name: RST_N rises [llength $resets] times and DONE [llength $dones] times, not once each"
    }
    set edges [decflash::crossings $times [dict get $table clk] $level rising]
    list [lindex $resets 0] [decflash::cal_cycles $edges [lindex $resets 0] [lindex $dones 0]]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {[catch {decflash::converter_supply} vdd]} {
    fail $vdd
}
set ramp_text [decflash::read_text [file join $bench_folder ramp.sp]]

# settled start
set release 45e-9
lassign [run_deck settled [settled_sources] [expr {$release + $stop_cycles * $period}] ""] \
    settled_codes settled_table
set settled_cycles [lindex [done_cycles settled $settled_table] 1]

# power-up, released hold after the supplies, just ahead of an edge
set edge [expr {$first_edge + ceil(($rise + $hold + 5e-9 - $first_edge) / $period) * $period}]
set release [expr {$edge - 5e-9}]
lassign [run_deck powerup [powerup_sources $release] [expr {$release + $stop_cycles * $period}] uic] \
    powerup_codes powerup_table
lassign [done_cycles powerup $powerup_table] powerup_release powerup_cycles

# Slice bias gates at release against the settled start's operating point.
# The settled start's own release falls in the kick of the clock's first
# edges, which holds the end slices' gates about 2 mV low there.
set times [dict get $powerup_table time]
set settle {}
set gaps {}
foreach slice {0 1 2 3 4 5 6 7 8} {
    set values [dict get $powerup_table bias$slice]
    lappend settle [decflash::settle_time $times $values $bias_band $powerup_release]
    set operating [lindex [dict get $settled_table bias$slice] 0]
    lappend gaps [expr {abs([decflash::sample_at $times $values [list $powerup_release]] \
        - $operating)}]
}

set differing 0
foreach settled $settled_codes powerup $powerup_codes {
    if {$settled != $powerup} {
        incr differing
    }
}

puts "startup: codes after a settled start: $settled_codes"
puts "startup: codes after power-up:        $powerup_codes"
puts [format "hold_ns = %.1f" [expr {1e9 * ($powerup_release - $rise)}]]
puts "cycles_settled = $settled_cycles"
puts "cycles_powerup = $powerup_cycles"
puts "codes_differing = $differing"
puts [format "bias_settle_ns = %.1f" [expr {1e9 * ([tcl::mathfunc::max {*}$settle] - $rise)}]]
puts [format "bias_gap_mv = %.3f" [expr {1e3 * [tcl::mathfunc::max {*}$gaps]}]]
exit 0
