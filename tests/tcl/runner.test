# ==============================================================================
# runner.test : tallies of the test runner
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
source [file join $root tests tcl runner.tcl]

set cases [file join $root tests cases runner]
set output "++++ a PASSED\n==== b check FAILED\n==== b FAILED\n++++ c PASSED"

test runner_results {passed and failed names, each once} {
    runner::results $output
} {passed {a c} failed b}

set pytest "tests/python/test_a.py::test_d PASSED \[ 33%\]
tests/python/test_a.py::test_e FAILED \[ 66%\]
tests/python/test_a.py::test_f PASSED \[100%\]
tests/python/test_a.py::test_f ERROR \[100%\]
FAILED tests/python/test_a.py::test_e - assert 1 == 2"

test runner_results_pytest {pytest verdicts; an error in tear-down fails} {
    runner::results $pytest
} {passed {test_d test_f} failed {test_e test_f}}

test runner_listed {tests rows only} {
    runner::listed $cases/listed
} sample_miss

test runner_listed_missing {a missing pending list fails} {
    error_of {runner::listed $cases/absent}
} "figures: $cases/absent is missing or unreadable"

test runner_listed_garbled {a tests row without a name fails} {
    set path [file join $root build test garbled_pending]
    set handle [open $path w]
    puts $handle "tests: no name"
    close $handle
    error_of {runner::listed $path}
} {runner: pending row "tests: no name" names no test}

test runner_miss {a listed failure is a miss, not a failure} {
    runner::weigh [runner::results $output] b
} {misses b unlisted {} stale {} bad 0}

test runner_unlisted {an unlisted failure fails the run} {
    dict get [runner::weigh [runner::results $output] {}] bad
} 1

test runner_stale {a listed test that passed fails the run} {
    dict get [runner::weigh [runner::results $output] {a b}] stale
} a

test runner_absent {a listed test that never ran fails the run} {
    dict get [runner::weigh [runner::results $output] {b gone}] bad
} 1

test runner_nothing {a run with no test fails} {
    dict get [runner::weigh [runner::results ""] {}] bad
} 1

proc run_all {pending {pytests tests/cases/runner/python}} {
    global root cases
    set code [catch {
        exec env ATILAY_TESTS=tests/cases/runner/tests ATILAY_PENDING=$pending \
            ATILAY_PYTESTS=$pytests \
            tclsh [file join $root tests tcl all.tcl]
    } output]
    return [list $code [lsearch -inline -regexp [split $output \n] {^\d+ passed}]]
}

test runner_whole_listed {the whole runner passes a listed miss} {
    run_all tests/cases/runner/listed
} {0 {2 passed, 0 failed}}

test runner_whole_unlisted {the whole runner fails an unlisted one} {
    run_all tests/cases/runner/unlisted
} {1 {2 passed, 1 failed}}

test runner_whole_pytest_stopped {pytest that cannot run fails the run} {
    run_all tests/cases/runner/listed tests/cases/runner/absent
} {1 {1 passed, 1 failed}}

cleanupTests
