# ---------------------------------------------------------------------------
# flow.tcl    calibration logic through the OpenROAD flow on sky130hd
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require decflash
source [file join $root flow figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command with its output in log; a non-zero exit fails the bench
# with the log's tail.
proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-15 end]
        fail "[lindex $args 0] failed: [join $tail \n]"
    }
}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
file delete -force $work
file mkdir $work

# Yosys's abc hangs under a long TMPDIR.
set env(TMPDIR)        /tmp
set env(DECFLASH_ROOT) $root
set config [file join $root flow config.mk]
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=2]

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

cd $work
run_logged [file join $work flow.log] {*}$make finish

set results [file join $work results sky130hd decflash_cal base]
set logs    [file join $work logs sky130hd decflash_cal base]
foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $file]]} {
        fail "the flow left no $file"
    }
}

# Liberty lists as the config sets them
run_logged [file join $work libraries.log] {*}$make print-SLOW_LIB_FILES \
    print-FAST_LIB_FILES print-TYPICAL_LIB_FILES
foreach line [split [read_text [file join $work libraries.log]] \n] {
    if {[regexp {^(SLOW|FAST|TYPICAL)_LIB_FILES: (.+)$} $line -> corner files]} {
        set env(${corner}_LIB_FILES) [string trim $files]
    }
}
foreach corner {SLOW FAST TYPICAL} {
    if {![info exists env(${corner}_LIB_FILES)] || $env(${corner}_LIB_FILES) eq ""} {
        fail "the config gives no ${corner}_LIB_FILES"
    }
}
set env(RESULTS_DIR)  $results
set env(SDC_PATH)     [file join $root flow constraint.sdc]
set env(POWER_REPORT) [file join $work power.rpt]

# ---------------------------------------------------------------------------
# Timing and antennas, both corners
# ---------------------------------------------------------------------------

set timing_log [file join $work timing.log]
run_logged $timing_log openroad -no_init -exit [file join $root flow timing.tcl]
set names {setup_slack_ns_slow hold_slack_ns_slow setup_slack_ns_fast hold_slack_ns_fast
    timing_check_lines antenna_nets}
if {[catch {decflash::parse_print [read_text $timing_log] $names} timing]} {
    fail "timing report: $timing"
}
if {[dict get $timing timing_check_lines] != 0} {
    fail "check_setup found unconstrained or unclocked paths ([file join $results decflash_check_setup.txt])"
}
lassign [flow_figures::worst_slack [dict create \
    slow [dict get $timing setup_slack_ns_slow] fast [dict get $timing setup_slack_ns_fast]]] \
    setup_corner setup_slack
lassign [flow_figures::worst_slack [dict create \
    slow [dict get $timing hold_slack_ns_slow] fast [dict get $timing hold_slack_ns_fast]]] \
    hold_corner hold_slack

if {[catch {flow_figures::route_drc_count [read_text [file join $logs 5_2_route.json]]} drc]} {
    fail $drc
}
set antenna [dict get $timing antenna_nets]

# ---------------------------------------------------------------------------
# Power after done, typical
# ---------------------------------------------------------------------------

run_logged [file join $work power.log] openroad -no_init -exit [file join $root flow power.tcl]
if {[catch {flow_figures::power_total_mw [read_text $env(POWER_REPORT)]} power]} {
    fail $power
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

foreach {name value} [list \
        setup_slack_ns      $setup_slack \
        hold_slack_ns       $hold_slack \
        setup_slack_ns_slow [dict get $timing setup_slack_ns_slow] \
        setup_slack_ns_fast [dict get $timing setup_slack_ns_fast] \
        hold_slack_ns_slow  [dict get $timing hold_slack_ns_slow] \
        hold_slack_ns_fast  [dict get $timing hold_slack_ns_fast] \
        route_drc           $drc \
        antenna_nets        $antenna \
        violations          [expr {$drc + $antenna}] \
        logic_power_mw      [format %.4f $power]] {
    puts "$name = $value"
}
# The flow's tools are this bench's children, each waited for.
puts [format "flow: tools %.1f s of CPU" [decflash::cpu_seconds [pid] children]]
exit 0
