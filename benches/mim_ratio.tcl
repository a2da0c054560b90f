# ==============================================================================
# mim_ratio.tcl : worst ratio error between capacitor array groups
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval mim_ratio {}

# Group capacitances of a run log, as {cell {group value ...} ...} with the
# cells and groups in the order printed.
proc mim_ratio::measured {log} {
    set found [dict create]
    foreach line [figures::read_lines $log] {
        if {![regexp {^cap\s} $line]} {
            continue
        }
        if {![regexp {^cap\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> cell group word]} {
            error "mim_ratio: $log has a cap line that does not read \"cap CELL GROUP VALUE\": $line"
        }
        if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
            error "mim_ratio: $cell $group in $log reads \"$word\", not a number"
        }
        if {$word <= 0} {
            error "mim_ratio: $cell $group in $log reads $word F, not a positive capacitance"
        }
        if {[dict exists $found $cell $group]} {
            error "mim_ratio: $log gives $cell $group twice"
        }
        dict set found $cell $group [expr {double($word)}]
    }
    if {![dict size $found]} {
        error "mim_ratio: $log has no cap line"
    }
    return $found
}

# Unit counts of a cell's groups, in port order, from its report.
proc mim_ratio::weights {report} {
    set line [figures::text $report group_units]
    set counts {}
    foreach word $line {
        if {![string is integer -strict $word] || $word < 1} {
            error "mim_ratio: group_units in $report reads \"$line\", not unit counts"
        }
        lappend counts $word
    }
    if {[llength $counts] < 2} {
        error "mim_ratio: group_units in $report names fewer than two groups"
    }
    return $counts
}

# Worst ratio error between any two groups, each taken per unit: the
# largest over the smallest value per unit, less one, in percent. Returns
# {pct highest lowest} with the two groups' names.
proc mim_ratio::worst {groups values counts} {
    if {[llength $groups] != [llength $values] || [llength $groups] != [llength $counts]} {
        error "mim_ratio: [llength $groups] groups, [llength $values] values and [llength $counts] unit counts"
    }
    if {[llength $groups] < 2} {
        error "mim_ratio: a ratio needs two groups"
    }
    set high ""
    set low ""
    foreach group $groups value $values count $counts {
        figures::numbers $value $count
        if {$value <= 0 || $count <= 0} {
            error "mim_ratio: group $group has value $value and $count units"
        }
        set unit [expr {double($value) / $count}]
        if {$high eq "" || $unit > $high_unit} {
            set high $group
            set high_unit $unit
        }
        if {$low eq "" || $unit < $low_unit} {
            set low $group
            set low_unit $unit
        }
    }
    return [list [expr {($high_unit / $low_unit - 1.0) * 100.0}] $high $low]
}

proc mim_ratio::main {arguments} {
    lassign [figures::post_inputs mim_ratio $arguments] log reports
    set lines {}
    dict for {cell measured} [measured $log] {
        set report [file join $reports $cell.rpt]
        set counts [weights $report]
        set groups {}
        for {set k 0} {$k < [llength $counts]} {incr k} {
            lappend groups C$k
        }
        if {[lsort [dict keys $measured]] ne [lsort $groups]} {
            error "mim_ratio: $log gives groups [dict keys $measured] of $cell, its report $groups"
        }
        set values {}
        foreach group $groups {
            lappend values [dict get $measured $group]
        }
        lassign [worst $groups $values $counts] pct high low
        lappend lines "cell $cell: [format %.4g [expr {[dict get $measured C0] * 1e15}]] fF in C0,\
            most per unit in $high, least in $low" \
            "ratio_error_pct = [format %.4f $pct]"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mim_ratio::main $::argv} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
