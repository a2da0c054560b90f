# ==============================================================================
# res_error.tcl : simulated against computed resistor values
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval res_error {}

# Simulated values of a run log, as {cell value ...} in order. Each value
# belongs to the "cell NAME" line above it.
proc res_error::simulated {log} {
    set found {}
    set cell ""
    set pending 0
    foreach line [figures::read_lines $log] {
        if {[regexp {^cell\s+(\S+)\s*$} $line -> name]} {
            if {$pending} {
                error "res_error: $log has no r_ohm for $cell"
            }
            set cell $name
            set pending 1
        } elseif {[regexp {^\s*r_ohm\s*=\s*(.*)$} $line -> rest]} {
            set word [lindex [split [string trim $rest]] 0]
            if {!$pending} {
                error "res_error: $log has an r_ohm with no cell line above it"
            }
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "res_error: r_ohm of $cell in $log reads \"[string trim $rest]\", not a number"
            }
            lappend found $cell [expr {double($word)}]
            set pending 0
        }
    }
    if {$pending} {
        error "res_error: $log has no r_ohm for $cell"
    }
    if {![llength $found]} {
        error "res_error: $log names no cell"
    }
    return $found
}

proc res_error::main {arguments} {
    lassign [figures::post_inputs res_error $arguments] log reports
    set lines {}
    foreach {cell simulated} [simulated $log] {
        set computed [figures::value [file join $reports $cell.rpt] r_ohm]
        set pct [figures::error_pct res_error $simulated $computed]
        lappend lines "cell $cell: simulated $simulated Ohm, computed $computed Ohm" \
            "error_pct = [format %.4f $pct]"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {res_error::main $::argv} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
