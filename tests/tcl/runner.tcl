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
        } elseif {[regexp {^\S+\.py::(.+) (PASSED|FAILED|ERROR)( +\[ *[0-9]+%\])?$} $line -> name verdict]} {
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
            if {![regexp {^[A-Za-z0-9_]+(\[[A-Za-z0-9_.-]+\])?$} $name]} {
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

# One line of progress for a finished test file.
proc runner::progress {name results listed} {
    set misses 0
    set failed 0
    foreach test [dict get $results failed] {
        if {$test in $listed} {
            incr misses
        } else {
            incr failed
        }
    }
    set line [format "%-24s %4d passed, %d failed" $name [llength [dict get $results passed]] $failed]
    if {$misses == 1} {
        append line ", 1 listed miss"
    } elseif {$misses > 1} {
        append line ", $misses listed misses"
    }
    return $line
}

# The lines of a transcript that tell why one test failed: the block that
# tcltest writes between its two "==== NAME" lines, or the section of the
# pytest failure report headed by the test's name.
proc runner::details {text name} {
    set lines [split $text \n]
    set first -1
    set index 0
    foreach line $lines {
        if {[string first "==== $name " $line] == 0} {
            set first $index
            break
        }
        incr index
    }
    if {$first >= 0} {
        for {set last $first} {$last < [llength $lines]} {incr last} {
            if {[string first "==== $name FAILED" [lindex $lines $last]] == 0} {
                return [join [lrange $lines $first $last] \n]
            }
        }
        return [join [lrange $lines $first end] \n]
    }

    set header [string map {:: .} $name]
    set first -1
    set index 0
    foreach line $lines {
        if {[regexp {^_{3,} (\S+) _{3,}$} $line -> title]
                && ($title eq $header || [string match "*.$header" $title])} {
            set first $index
            break
        }
        incr index
    }
    if {$first < 0} {
        return [join [lsearch -all -inline -glob $lines "*::$name *"] \n]
    }
    set last [expr {$first + 1}]
    while {$last < [llength $lines] && ![regexp {^(_{3,} \S+ _{3,}|={3,}.*)$} [lindex $lines $last]]} {
        incr last
    }
    return [join [lrange $lines $first [expr {$last - 1}]] \n]
}
