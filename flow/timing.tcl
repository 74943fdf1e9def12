# ---------------------------------------------------------------------------
# timing.tcl    routed slack at every corner and antenna check
# ---------------------------------------------------------------------------

# Run by benches/flow.tcl in openroad on the flow's results. Every figure is
# printed as 'name = value' for the bench to read.
foreach name {RESULTS_DIR SDC_PATH CORNERS} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set corners $::env(CORNERS)
foreach corner $corners {
    if {![info exists ::env([string toupper $corner]_LIB_FILES)]} {
        puts stderr "timing.tcl: [string toupper $corner]_LIB_FILES is not set"
        exit 1
    }
}

define_corners {*}$corners
foreach corner $corners {
    foreach path $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $path
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

foreach corner $corners {
    puts [format "setup_slack_ns_%s = %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "hold_slack_ns_%s = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# An unconstrained endpoint would leave its paths out of the slack above.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -loops -generated_clocks > $::env(RESULTS_DIR)/decflash_check_setup.txt
set channel [open $::env(RESULTS_DIR)/decflash_check_setup.txt]
set text [read $channel]
close $channel
puts "timing_check_lines = [llength [regexp -all -inline -line {^.*\S.*$} $text]]"

# ---------------------------------------------------------------------------
# Antennas
# ---------------------------------------------------------------------------

puts "antenna_nets = [check_antennas]"
exit 0
