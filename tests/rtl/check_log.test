# ---------------------------------------------------------------------------
# check_log.test    tests of the testbench log verdict
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] check_log.tcl]

proc verdict {log known} {
    lindex [check_log::judge $log $known] 0
}

set empty_list "# case, then reason\n"

test clean_log {every case passed} -body {
    verdict "NOTE run\n12 passed, 0 failed\n" $empty_list
} -result pass

test unlisted_miss {a miss that is not listed fails} -body {
    verdict "MISS plain_run3_ch2_null_7.25 code 9\n11 passed, 1 failed\n" $empty_list
} -result fail

test listed_miss {a listed miss is reported and passes} -body {
    check_log::judge "MISS vote_run1_cal cal low\n11 passed, 1 failed\n" \
        "vote_run1_cal cal falls one edge early\n"
} -result {pass {{listed miss: vote_run1_cal (cal falls one edge early)} {11 passed, 1 failed, 1 listed}}}

test listed_and_unlisted {one unlisted miss among listed ones fails} -body {
    verdict "MISS a x\nMISS b y\n10 passed, 2 failed\n" "a reason\n"
} -result fail

test stale_entry {a listed case that passes fails} -body {
    verdict "12 passed, 0 failed\n" "plain_run0_cal fixed since\n"
} -result fail

test no_closing_line {a log cut short fails} -body {
    verdict "MISS a x\n" "a reason\n"
} -result fail

test closing_not_last {output after the closing line fails} -body {
    verdict "12 passed, 0 failed\nMISS a x\n" "a reason\n"
} -result fail

test two_closing_lines {two closing lines fail} -body {
    verdict "12 passed, 0 failed\n12 passed, 0 failed\n" $empty_list
} -result fail

test count_mismatch {a failed count without its MISS lines fails} -body {
    verdict "10 passed, 2 failed\n" $empty_list
} -result fail

test no_cases {zero cases fail} -body {
    verdict "0 passed, 0 failed\n" $empty_list
} -result fail

test garbled_closing {a garbled closing line fails} -body {
    verdict "12 passed; 0 failed\n" $empty_list
} -result fail

test empty_log {an empty log fails} -body {
    verdict "" $empty_list
} -result fail

test entry_without_reason {a listed name without a reason fails} -body {
    verdict "MISS a x\n11 passed, 1 failed\n" "a\n"
} -result fail

test duplicate_entry {a name listed twice fails} -body {
    verdict "MISS a x\n11 passed, 1 failed\n" "a one\na two\n"
} -result fail

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
