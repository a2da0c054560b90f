# ==============================================================================
# mim_unit.tcl : reported unit capacitance against the extracted array
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval mim_unit {
    variable limit_pct 15.0
    variable freq      1e6
}

# Ports and device count of one subcircuit of an extracted netlist.
proc mim_unit::extracted {path cell} {
    if {![file exists $path]} {
        error "mim_unit: no extracted netlist at $path"
    }
    set lines {}
    foreach line [figures::read_lines $path] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports ""
    set inside 0
    set closed 0
    set devices 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set closed 1
            break
        } elseif {$inside && [lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] > 0} {
            incr devices
        }
    }
    if {!$inside} {
        error "mim_unit: $path holds no subcircuit $cell"
    }
    if {!$closed} {
        error "mim_unit: subcircuit $cell in $path has no .ends"
    }
    foreach port {TOP C0} {
        if {$port ni $ports} {
            error "mim_unit: subcircuit $cell in $path has no port $port (ports: $ports)"
        }
    }
    if {!$devices} {
        error "mim_unit: subcircuit $cell in $path holds no sky130_fd_pr__cap_mim_m3_1"
    }
    return [list $ports $devices]
}

# The tt deck: TOP driven, C0 metered, every other port grounded.
proc mim_unit::deck {path cell ports} {
    variable freq
    if {![info exists ::env(PDK_ROOT)]} {
        error "mim_unit: PDK_ROOT is not set"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    if {![file readable $lib]} {
        error "mim_unit: no kit model library at $lib"
    }
    set nodes [lmap port $ports {
        expr {$port eq "TOP" ? "top" : ($port eq "C0" ? "bottom" : "0")}
    }]
    return [join [list \
        "mim_unit: capacitance from TOP to C0 of $cell at tt" \
        ".lib $lib tt" \
        ".include [file normalize $path]" \
        "X1 $nodes $cell" \
        "Vtop top 0 dc 0 ac 1" \
        "Vmeter bottom 0 0" \
        ".control" \
        "ac lin 1 $freq $freq" \
        "let c = imag(i(vmeter)) / (2 * pi * $freq)" \
        "echo \"c0_f = \$&c\"" \
        ".endc" \
        ".end" ""] \n]
}

proc mim_unit::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# One ngspice thread, which it takes from the run folder's .spiceinit.
proc mim_unit::simulate {text folder {figure c0_f}} {
    file mkdir $folder
    write [file join $folder deck.sp] $text
    write [file join $folder .spiceinit] "set num_threads=1\n"
    file delete [file join $folder run.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp -o run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "mim_unit: ngspice failed in $folder: $message"
    }
    return [figures::value [file join $folder run.log] $figure]
}

proc mim_unit::main {arguments} {
    variable limit_pct
    if {[llength $arguments] < 1 || [llength $arguments] > 4} {
        error "mim_unit: usage: mim_unit.tcl CELL ?extracted netlist? ?report? ?run folder?"
    }
    lassign $arguments cell path report folder
    if {$path eq ""} {
        set path [file join build extracted $cell.spice]
    }
    if {$report eq ""} {
        set report [file join build report $cell.rpt]
    }
    if {$folder eq ""} {
        set folder [file join build mim_unit $cell]
    }

    lassign [extracted $path $cell] ports devices
    set unit [figures::value $report unit_ff]
    set units [lindex [figures::text $report group_units] 0]
    if {![string is integer -strict $units] || $units < 1} {
        error "mim_unit: group_units in $report does not start with a unit count"
    }
    set simulated [expr {[simulate [deck $path $cell $ports] $folder] * 1e15}]
    set reported [expr {$unit * $units}]
    set pct [figures::error_pct mim_unit $simulated $reported]
    set lines [list \
        "cell $cell: $devices capacitors extracted, C0 of $units unit" \
        "simulated = [format %.4f $simulated] fF" \
        "reported = [format %.4f $reported] fF" \
        "unit_error_pct = [format %.3f $pct]"]
    if {$pct > $limit_pct} {
        error "[join $lines \n]\nmim_unit: $cell misses by [format %.3f $pct] %, over $limit_pct %"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mim_unit::main $::argv} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
