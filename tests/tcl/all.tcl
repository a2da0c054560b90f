# ==============================================================================
# all.tcl : runs the Tcl tests and weighs listed misses
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tests tcl runner.tcl]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set folder [expr {[info exists ::env(ATILAY_TESTS)] ? $::env(ATILAY_TESTS) : "tests/tcl"}]
set pending [expr {[info exists ::env(ATILAY_PENDING)] ? $::env(ATILAY_PENDING) : "signoff/pending"}]
set results_path [expr {[info exists ::env(ATILAY_RESULTS)] ? $::env(ATILAY_RESULTS) : "build/test/results.txt"}]

if {[catch {runner::listed $pending} listed]} {
    puts $listed
    puts "0 passed, 1 failed"
    exit 1
}

file mkdir [file dirname $results_path]
set results_file [open $results_path w]
set text ""

# The transcript goes to the results file. The terminal gets one line for
# each finished file, its listed misses, and the details of other failures.
proc finished {name output} {
    global results_file text listed
    puts $results_file "---- $name\n$output"
    flush $results_file
    append text "---- $name\n$output\n"
    set results [runner::results $output]
    puts [runner::progress [file tail $name] $results $listed]
    foreach test [dict get $results failed] {
        if {$test in $listed} {
            puts "    listed miss: $test"
        } else {
            puts [runner::details $output $test]
        }
    }
    flush stdout
}

# pytest starts first and runs beside the Magic files, on a core of its own.
# Its transcript and exit status go to files beside the results file, which
# are read once the Magic files are done.
set python [file join $root build venv bin python]
set pytests [expr {[info exists ::env(ATILAY_PYTESTS)] ? $::env(ATILAY_PYTESTS) : "tests/python"}]
set pytest_log [file join [file dirname $results_path] pytest.txt]
set pytest_status $pytest_log.status
file delete -force $pytest_log $pytest_status $pytest_status.part
set command [list env PYTHONDONTWRITEBYTECODE=1 PYTHONUNBUFFERED=1 \
    $python -m pytest -v -p no:cacheprovider [file join $root $pytests]]
set started [catch {
    exec env PYTEST_LOG=$pytest_log PYTEST_STATUS=$pytest_status \
        sh -c {"$@" > "$PYTEST_LOG" 2>&1; echo $? > "$PYTEST_STATUS.part"
               mv "$PYTEST_STATUS.part" "$PYTEST_STATUS"} sh {*}$command &
} message]

# Each file runs in a Magic of its own, so that no cell or state leaks.
foreach file [lsort [glob -nocomplain -directory [file join $root $folder] *.test]] {
    set ::env(ATILAY_TEST) $file
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root tests tcl one.tcl] 2>@1} output]} {
        append output "\n==== [file rootname [file tail $file]] FAILED (Magic stopped: $::errorCode)"
    }
    finished $file $output
}

# Each Python file reports when its last case is done. The failure report
# comes at the end of pytest's output, so details wait for the whole run.
# Exit 1 means that tests failed, which the tally weighs; any other failure
# stops the run.
proc pytest_file {path chunk} {
    global listed
    if {$path ne ""} {
        puts [runner::progress [file tail $path] [runner::results $chunk] $listed]
        flush stdout
    }
}

set output ""
if {$started} {
    set output "==== pytest FAILED (pytest did not start: $message)"
} else {
    while {![file exists $pytest_status]} {
        after 500
    }
    set status [string trim [join [figures::read_lines $pytest_status] ""]]
    set current ""
    set chunk ""
    foreach line [figures::read_lines $pytest_log] {
        append output $line\n
        if {![regexp {^(\S+\.py)::.+ (PASSED|FAILED|ERROR)( +\[ *[0-9]+%\])?$} $line -> path]} {
            continue
        }
        if {$path ne $current} {
            pytest_file $current $chunk
            set current $path
            set chunk ""
        }
        append chunk $line\n
    }
    pytest_file $current $chunk
    if {$status ni {0 1}} {
        append output "\n==== pytest FAILED (pytest stopped with status $status)"
    } elseif {$status == 1 && ![llength [dict get [runner::results $output] failed]]} {
        # pytest found failures that no verdict line showed
        append output "\n==== pytest FAILED (pytest failed without a failed case read)"
    }
}
set results [runner::results $output]
foreach test [dict get $results failed] {
    if {$test in $listed} {
        puts "    listed miss: $test"
    } else {
        puts [runner::details $output $test]
    }
}
puts $results_file "---- $pytests\n$output"
close $results_file
append text "---- $pytests\n$output\n"

# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------

set results [runner::results $text]
set verdict [runner::weigh $results $listed]
dict with verdict {}
if {[llength $misses]} {
    puts "listed misses ($pending): [join $misses {, }]"
}
if {[llength $stale]} {
    puts "listed as missing but not failing, so the row must go: [join $stale {, }]"
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
if {![llength [dict get $results passed]] && ![llength [dict get $results failed]]} {
    puts "no test ran"
}
puts "transcript: $results_path"
puts "[llength [dict get $results passed]] passed, [expr {[llength $unlisted] + [llength $stale]}] failed"
exit [expr {$bad ? 1 : 0}]
