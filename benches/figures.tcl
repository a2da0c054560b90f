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
