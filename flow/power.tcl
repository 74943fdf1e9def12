# ---------------------------------------------------------------------------
# power.tcl    logic power after done, typical Liberty, 50 MHz
# ---------------------------------------------------------------------------

foreach name {RESULTS_DIR SDC_PATH TYPICAL_LIB_FILES POWER_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "power.tcl: $name is not set"
        exit 1
    }
}

foreach path $::env(TYPICAL_LIB_FILES) {
    read_liberty $path
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---------------------------------------------------------------------------
# Activity while converting
# ---------------------------------------------------------------------------

# After done the clock gate holds its output low, so the gated tree, every
# register and the search logic are still. Only the free clock runs, from
# the clk port through its buffers into the gate. OpenSTA keeps a clock's
# full activity through a case analysis on the gate's output, so the gate's
# clock arc is disabled here and its output is set still. Every register
# output is set still too, and rst_n is held high. Each decision input is
# given 0.5 transitions a cycle, since a full-scale input at 23 MHz crosses
# a node about once a cycle at most; it reaches only the input buffers and
# the vote registers' data pins.
set gate [get_cells -hierarchical *search_clock_gate*]
if {[llength $gate] != 1} {
    puts stderr "power.tcl: expected one clock gate, found [llength $gate]"
    exit 1
}
set_disable_timing -from CLK -to GCLK $gate
set_power_activity -pins [get_pins -of_objects $gate -filter "direction == output"] \
    -activity 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {decision[*]}] -activity 0.5 -duty 0.5

set still 0
foreach register [all_registers -edge_triggered] {
    set_power_activity -pins [get_pins -of_objects $register -filter "direction == output"] \
        -activity 0 -duty 0
    incr still
}
puts "still_registers = $still"

report_power > $::env(POWER_REPORT)
exit 0
