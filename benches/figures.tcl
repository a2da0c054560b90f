# ==============================================================================
# figures.tcl : reads bench figures and compares them
# ==============================================================================

namespace eval figures {}

proc figures::read_lines {path} {
    if {![file readable $path]} {
        error "figures: $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# Every value printed as "name = number" in a log or report, in order.
# A line that names the figure but carries no number stops the read.
proc figures::values {path name} {
    set found {}
    foreach line [read_lines $path] {
        if {![regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*)\$" $line -> rest]} {
            continue
        }
        set word [lindex [split [string trim $rest]] 0]
        if {![string is double -strict $word]} {
            error "figures: $name in $path reads \"[string trim $rest]\", not a number"
        }
        lappend found [expr {double($word)}]
    }
    if {![llength $found]} {
        error "figures: $path has no figure $name"
    }
    return $found
}

proc figures::value {path name} {
    set found [values $path $name]
    if {[llength $found] != 1} {
        error "figures: $path has $name [llength $found] times"
    }
    return [lindex $found 0]
}

# The whole text after "name =" of a line given exactly once.
proc figures::text {path name} {
    set found {}
    foreach line [read_lines $path] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*)\$" $line -> rest]} {
            lappend found [string trim $rest]
        }
    }
    if {![llength $found]} {
        error "figures: $path has no figure $name"
    }
    if {[llength $found] != 1} {
        error "figures: $path has $name [llength $found] times"
    }
    return [lindex $found 0]
}

proc figures::numbers {args} {
    foreach value $args {
        if {![string is double -strict $value]} {
            error "figures: \"$value\" is not a number"
        }
    }
}

# Absolute difference from a reference value, in percent of it.
proc figures::error_pct {procname value reference} {
    numbers $value $reference
    if {$reference <= 0} {
        error "$procname: reference value $reference is not positive"
    }
    return [expr {abs($value - $reference) / $reference * 100.0}]
}

# Run log and report folder of a bench's post script: the log of the run
# that signoff names in SIGNOFF_DIR unless one is given, and build/report.
proc figures::post_inputs {procname arguments} {
    if {[llength $arguments] > 2} {
        error "$procname: usage: $procname.tcl ?run.log? ?report folder?"
    }
    lassign $arguments log reports
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "$procname: SIGNOFF_DIR is not set and no run log is given"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {$reports eq ""} {
        set reports [file join build report]
    }
    return [list $log $reports]
}

# Relative difference of a reported figure from a simulated one.
proc figures::deviation {reported simulated} {
    numbers $reported $simulated
    if {$simulated == 0} {
        error "figures: simulated value is zero"
    }
    return [expr {($reported - $simulated) / double($simulated)}]
}

proc figures::within {reported simulated tolerance} {
    return [expr {abs([deviation $reported $simulated]) <= $tolerance}]
}

# Absolute difference, for figures in dB.
proc figures::near {value reference tolerance} {
    numbers $value $reference $tolerance
    return [expr {abs($value - $reference) <= $tolerance}]
}
