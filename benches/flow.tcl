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
    if {[catch {decflash::read_text $path report} text]} {
        fail $text
    }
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

# Corners and Liberty lists as the config sets them
run_logged [file join $work corners.log] {*}$make print-CORNERS
if {![regexp -line {^CORNERS: (.+)$} [read_text [file join $work corners.log]] -> corners]
        || [llength $corners] == 0} {
    fail "the config gives no CORNERS"
}
set env(CORNERS) [string trim $corners]
set libraries [lmap corner [concat $env(CORNERS) typical] {
    string toupper $corner
}]
run_logged [file join $work libraries.log] {*}$make \
    {*}[lmap name $libraries {string cat print- $name _LIB_FILES}]
foreach line [split [read_text [file join $work libraries.log]] \n] {
    if {[regexp {^(\w+)_LIB_FILES: (.+)$} $line -> name files] && $name in $libraries} {
        set env(${name}_LIB_FILES) [string trim $files]
    }
}
foreach name $libraries {
    if {![info exists env(${name}_LIB_FILES)] || $env(${name}_LIB_FILES) eq ""} {
        fail "the config gives no ${name}_LIB_FILES"
    }
}
set env(RESULTS_DIR)  $results
set env(SDC_PATH)     [file join $root flow constraint.sdc]
set env(POWER_REPORT) [file join $work power.rpt]

# ---------------------------------------------------------------------------
# Timing and antennas, every corner
# ---------------------------------------------------------------------------

set timing_log [file join $work timing.log]
run_logged $timing_log openroad -no_init -exit [file join $root flow timing.tcl]
set corners $env(CORNERS)
set names {timing_check_lines antenna_nets}
foreach corner $corners {
    lappend names setup_slack_ns_$corner hold_slack_ns_$corner
}
if {[catch {decflash::parse_print [read_text $timing_log] $names} timing]} {
    fail "timing report: $timing"
}
if {[dict get $timing timing_check_lines] != 0} {
    fail "check_setup found unconstrained or unclocked paths ([file join $results decflash_check_setup.txt])"
}
set setups [dict create]
set holds [dict create]
foreach corner $corners {
    dict set setups $corner [dict get $timing setup_slack_ns_$corner]
    dict set holds $corner [dict get $timing hold_slack_ns_$corner]
}
lassign [flow_figures::worst_slack $setups] setup_corner setup_slack
lassign [flow_figures::worst_slack $holds] hold_corner hold_slack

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

set per_corner {}
foreach corner $corners {
    lappend per_corner setup_slack_ns_$corner [dict get $setups $corner] \
        hold_slack_ns_$corner [dict get $holds $corner]
}
foreach {name value} [list \
        setup_slack_ns      $setup_slack \
        hold_slack_ns       $hold_slack \
        {*}$per_corner \
        route_drc           $drc \
        antenna_nets        $antenna \
        violations          [expr {$drc + $antenna}] \
        logic_power_mw      [format %.4f $power]] {
    puts "$name = $value"
}
puts "flow: worst setup slack at $setup_corner, worst hold slack at $hold_corner"
# The flow's tools are this bench's children, each waited for.
puts [format "flow: tools %.1f s of CPU" [decflash::cpu_seconds [pid] children]]
exit 0
