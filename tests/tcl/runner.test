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

test runner_results_pytest_spaces {a parameter with spaces, passed and failed, with and without the percentage} {
    runner::results "tests/python/test_a.py::test_g\[a b-c d\] FAILED \[ 50%\]
tests/python/test_a.py::test_h\[x y\] PASSED
tests/python/test_a.py::test_i\[PASSED x\] PASSED \[100%\]"
} {passed {{test_h[x y]} {test_i[PASSED x]}} failed {{test_g[a b-c d]}}}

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

test runner_listed_parameter {a row may name one case of a parametrized test} {
    set path [file join $root build test parameter_pending]
    set handle [open $path w]
    puts $handle "tests:test_budget\[load_cascode\]   over its bound"
    close $handle
    runner::listed $path
} {{test_budget[load_cascode]}}

test runner_listed_bad_parameter {a parameter with a space in its brackets fails} {
    set path [file join $root build test bad_parameter_pending]
    set handle [open $path w]
    puts $handle "tests:test_budget\[load cascode\]"
    close $handle
    error_of {runner::listed $path}
} {runner: pending row "tests:test_budget[load cascode]" names no test}

test runner_parameter_miss {a listed failing case of a parametrized test is a miss} {
    dict get [runner::weigh [runner::results "tests/python/test_a.py::test_b\[x\] FAILED \[ 50%\]"] \
        {{test_b[x]}}] misses
} {{test_b[x]}}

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

test runner_progress {passed, failed and listed counts of one file} {
    runner::progress sample [runner::results "$output\n==== d FAILED\n==== e FAILED"] {b d}
} [format "%-24s %4d passed, %d failed, 2 listed misses" sample 2 1]

test runner_progress_one_miss {a single listed miss} {
    runner::progress sample [runner::results $output] b
} [format "%-24s %4d passed, %d failed, 1 listed miss" sample 2 0]

test runner_progress_clean {a file without failures} {
    runner::progress sample [runner::results "++++ a PASSED"] {}
} [format "%-24s %4d passed, %d failed" sample 1 0]

set transcript "++++ a PASSED
==== b check FAILED
---- Result was:
0
---- Result should have been (exact matching):
1
==== b FAILED
==== bb other FAILED
==== bb FAILED
==== c FAILED (file did not run: no such file)"

test runner_details_block {the tcltest block of one failure, not of a longer name} {
    runner::details $transcript b
} "==== b check FAILED
---- Result was:
0
---- Result should have been (exact matching):
1
==== b FAILED"

test runner_details_file {a file that did not run} {
    runner::details $transcript c
} {==== c FAILED (file did not run: no such file)}

set report "tests/python/test_a.py::test_e FAILED \[ 50%\]
tests/python/test_a.py::TestB::test_g FAILED \[100%\]
=================================== FAILURES ===================================
____________________________________ test_e ____________________________________
    def test_e():
>       assert 1 == 2
E       assert 1 == 2
________________________________ TestB.test_g _________________________________
    def test_g(self):
>       assert 0
=========================== short test summary info ============================
FAILED tests/python/test_a.py::test_e - assert 1 == 2"

test runner_details_pytest {the section of one pytest failure} {
    runner::details $report test_e
} "____________________________________ test_e ____________________________________
    def test_e():
>       assert 1 == 2
E       assert 1 == 2"

test runner_details_pytest_class {the last section, of a test in a class} {
    runner::details $report TestB::test_g
} "________________________________ TestB.test_g _________________________________
    def test_g(self):
>       assert 0"

test runner_details_pytest_no_section {a failure without a section gives its result lines} {
    runner::details [lindex [split $report \n] 0] test_e
} {tests/python/test_a.py::test_e FAILED [ 50%]}

# The whole runner on the sample cases, with its transcript kept apart
# from that of the run that holds this file.
proc run_all {pending {pytests tests/cases/runner/python}} {
    global root cases
    set code [catch {
        exec env ATILAY_TESTS=tests/cases/runner/tests ATILAY_PENDING=$pending \
            ATILAY_PYTESTS=$pytests ATILAY_RESULTS=build/test/runner/results.txt \
            tclsh [file join $root tests tcl all.tcl]
    } output]
    set ::run_output $output
    return [list $code [lsearch -inline -regexp [split $output \n] {^\d+ passed}]]
}

test runner_whole_listed {the whole runner passes a listed miss} {
    run_all tests/cases/runner/listed
} {0 {2 passed, 0 failed}}

test runner_whole_unlisted {the whole runner fails an unlisted one} {
    run_all tests/cases/runner/unlisted
} {1 {2 passed, 1 failed}}

test runner_whole_pytest_space {a failing case whose name holds a space fails the run} {
    run_all tests/cases/runner/listed tests/cases/runner/python_space
} {1 {1 passed, 1 failed}}

test runner_whole_pytest_stopped {pytest that cannot run fails the run} {
    run_all tests/cases/runner/listed tests/cases/runner/absent
} {1 {1 passed, 1 failed}}

test runner_whole_progress {one line for each file, a listed miss named as such} {
    run_all tests/cases/runner/listed
    list [lsearch -all -inline -regexp [split $::run_output \n] {passed, \d+ failed}] \
        [lsearch -all -inline -glob [split $::run_output \n] "*listed miss:*"] \
        [lsearch -all -inline -glob [split $::run_output \n] "*FAILED*"]
} [list [list [format "%-24s %4d passed, %d failed, 1 listed miss" sample.test 1 0] \
              [format "%-24s %4d passed, %d failed" test_sample.py 1 0] \
              {2 passed, 0 failed}] \
        {{    listed miss: sample_miss}} {}]

test runner_whole_details {an unlisted failure prints its details} {
    run_all tests/cases/runner/unlisted
    lsearch -all -inline -glob [split $::run_output \n] "==== sample_miss*"
} {{==== sample_miss fails on purpose FAILED} {==== sample_miss FAILED}}

test runner_whole_transcript {the transcript goes to the results file, not the terminal} {
    run_all tests/cases/runner/listed
    set kept [join [figures::read_lines build/test/runner/results.txt] \n]
    list [string match "*++++ sample_pass PASSED*==== sample_miss FAILED*" $kept] \
        [string match "*test_sample_pass PASSED*" $kept] [string match "*++++*" $::run_output]
} {1 1 0}

cleanupTests
