# ---------------------------------------------------------------------------
# all.tcl    runs every tests/*.test file
# ---------------------------------------------------------------------------

package require tcltest 2.5

set tests_folder [file normalize [file dirname [info script]]]
set scratch [file join [file dirname $tests_folder] build tcl tests]
file mkdir $scratch
set log [file join $scratch all.log]
file delete $log

::tcltest::configure -testdir $tests_folder -tmpdir $scratch -file *.test \
    -asidefromdir * -outfile $log {*}$argv

# The totals are reset once printed, so they are kept here first.
set totals {0 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}

set file_errors [::tcltest::runAllTests]
flush [::tcltest::outputChannel]
close [::tcltest::outputChannel]

# report
set channel [open $log r]
set report [read $channel]
close $channel
puts -nonewline $report

# A test file that stops early counts as one failure, and so does a run with
# no tests, so neither reads as a pass.
lassign $totals passed failed
set crashed [regexp -all -line {^Test file error:} $report]
if {$crashed > 0} {
    puts stderr "$crashed test files stopped early"
    incr failed $crashed
}
if {$file_errors && $failed == 0} {
    puts stderr "a test file failed without a failed test"
    set failed 1
}
if {$passed + $failed == 0} {
    puts stderr "no tests ran"
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
