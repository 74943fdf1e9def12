# ---------------------------------------------------------------------------
# flow.test    readers of the flow bench's reports
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root flow figures.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

# flow_power.rpt is a report_power table from the flow bench.
test power_total_mw-1.1 {total of a report in milliwatts} -body {
    format %.5f [flow_figures::power_total_mw [read_case flow_power.rpt]]
} -result 0.00821

test power_total_mw-1.2 {a total twice its parts fails} -body {
    flow_figures::power_total_mw [string map {{8.21e-06 100.0%} {1.64e-05 100.0%}} \
        [read_case flow_power.rpt]]
} -returnCodes error -result {power report total 1.64e-05 W is not the sum of its parts (8.21e-06 W)}

test power_total_mw-1.3 {a report without its Total row fails} -body {
    flow_figures::power_total_mw [regsub -line {^Total.*$} [read_case flow_power.rpt] ""]
} -returnCodes error -result {power report has 0 Total rows, not 1}

test power_total_mw-1.4 {a garbled total fails} -body {
    flow_figures::power_total_mw [string map {{8.21e-06 100.0%} {nan 100.0%}} \
        [read_case flow_power.rpt]]
} -returnCodes error -result {power report has 0 Total rows, not 1}

# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------

test route_drc_count-1.1 {final count, not an iteration's} -body {
    flow_figures::route_drc_count [read_case flow_route_metrics.json]
} -result 3

test route_drc_count-1.2 {metrics without the final count fail} -body {
    flow_figures::route_drc_count [regsub -line {^.*"detailedroute__route__drc_errors":.*$} \
        [read_case flow_route_metrics.json] ""]
} -returnCodes error -result {route metrics hold 0 final DRC counts, not 1}

# ---------------------------------------------------------------------------
# Worst slack
# ---------------------------------------------------------------------------

test worst_slack-1.1 {worst corner in either order} -body {
    list [flow_figures::worst_slack {slow 3.92 fast 0.104}] \
        [flow_figures::worst_slack {fast 0.104 slow 3.92}] \
        [flow_figures::worst_slack {slow -0.5 fast 0.2}]
} -result {{fast 0.104} {fast 0.104} {slow -0.5}}

test worst_slack-1.2 {a slack that is not a number fails} -body {
    flow_figures::worst_slack {slow 3.92 fast INF}
} -returnCodes error -result {slack 'INF' at fast is not a number}

test worst_slack-1.3 {no corners fails} -body {
    flow_figures::worst_slack {}
} -returnCodes error -result {no slack to judge}

cleanupTests
