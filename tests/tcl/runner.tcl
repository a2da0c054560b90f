# ==============================================================================
# runner.tcl : tallies tcltest output against the listed misses
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. benches figures.tcl]

namespace eval runner {}

# Names of passed and failed tests in the verbose output of tcltest and of
# pytest. A pytest error in set-up or tear-down counts as a failure.
proc runner::results {text} {
    set passed {}
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {^\S+\.py::(\S+) (PASSED|FAILED|ERROR)} $line -> name verdict]} {
            if {$verdict eq "PASSED"} {
                lappend passed $name
            } else {
                lappend failed $name
            }
        }
    }
    return [dict create passed [lsort -unique $passed] failed [lsort -unique $failed]]
}

# Own misses stand in the pending list as tests:NAME.
proc runner::listed {path} {
    set names {}
    foreach line [figures::read_lines $path] {
        if {[regexp {^tests:(\S*)} $line -> name]} {
            if {![regexp {^[A-Za-z0-9_]+$} $name]} {
                error "runner: pending row \"$line\" names no test"
            }
            lappend names $name
        }
    }
    return $names
}

# A failure not listed, a listed test that passed or never ran, and a run
# with no test at all each fail the whole run.
proc runner::weigh {results listed} {
    set passed [dict get $results passed]
    set failed [dict get $results failed]
    set misses {}
    set unlisted {}
    set stale {}
    foreach name $failed {
        if {$name in $listed} {
            lappend misses $name
        } else {
            lappend unlisted $name
        }
    }
    foreach name $listed {
        if {$name ni $failed} {
            lappend stale $name
        }
    }
    set bad [expr {[llength $unlisted] + [llength $stale]}]
    if {![llength $passed] && ![llength $failed]} {
        incr bad
    }
    return [dict create misses $misses unlisted $unlisted stale $stale bad $bad]
}
