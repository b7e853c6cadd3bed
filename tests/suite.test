# The suite runner (tests/all.tcl) on test files of its own: failures and
# passes added up over files run side by side, and a file that stops early
# or prints garbled counts fails the suite
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set runner [file join $::testing::root tests all.tcl]
set suite_cases [file join $::testing::root tests cases suite]

# The runner's exit status and its last lines on some case files
proc run_suite {names {environment {}}} {
    set files [lmap name $names {file join $::suite_cases $name}]
    set status [catch {exec env {*}$environment [info nameofexecutable] $::runner {*}$files} output]
    set lines [split $output \n]
    list $status [lsearch -all -inline -regexp $lines {^(FAILED|\d+ passed)}]
}

test suite-adds-up "a failed and two passed tests over two files side by side" -body {
    run_suite {pass.test fail.test}
} -result {1 {{FAILED: suite-case-fail} {2 passed, 1 failed}}}

test suite-passes "files whose tests pass pass the suite" -body {
    run_suite {pass.test}
} -result {0 {{1 passed, 0 failed}}}

test suite-one-at-a-time "the same counts with one file at a time" -body {
    run_suite {fail.test pass.test} {HAKDROPSIZER_TEST_JOBS=1}
} -result {1 {{FAILED: suite-case-fail} {2 passed, 1 failed}}}

test suite-crash "a file that stops before its counts fails the suite, whatever it passed" -body {
    run_suite {pass.test crash.test}
} -result {1 {{FAILED: crash.test ended without its counts} {1 passed, 1 failed}}}

test suite-garbled "a file that prints garbled counts fails the suite" -body {
    run_suite {garbled.test}
} -result {1 {{FAILED: garbled.test printed garbled counts: suite: counts 1 x 0} {0 passed, 1 failed}}}

test suite-jobs-garbled "a number of files side by side that is no number fails" -body {
    lindex [run_suite {pass.test} {HAKDROPSIZER_TEST_JOBS=many}] 0
} -result 1
