# ==============================================================================
# ptap_ring.tcl : p-tap guard ring around a child cell
# ==============================================================================

namespace eval atilay::ptap_ring_impl {
    variable defaults {
        cell        ""
        clearance   1.0
        width       0.41
        net         B
        name        ""
    }
}

proc atilay::ptap_ring_params {arglist} {
    set p [params ptap_ring $ptap_ring_impl::defaults $arglist]
    dict with p {}
    if {$cell eq ""} {
        error "ptap_ring: cell is not given"
    }
    check_name   ptap_ring cell $cell
    check_number ptap_ring clearance $clearance diff_tap_space 100.0
    check_grid   ptap_ring clearance $clearance
    check_number ptap_ring width $width ring_width 20.0
    check_grid   ptap_ring width $width
    check_name   ptap_ring net $net
    if {$name eq ""} {
        dict set p name ${cell}_ptap
    }
    check_name ptap_ring name [dict get $p name]
    return $p
}

# Ports of a saved cell, in port order: {name layer x1 y1 x2 y2} in um.
proc atilay::mag_ports {cell} {
    variable build_dir
    set path [file join $build_dir mag $cell.mag]
    if {![file readable $path]} {
        error "ptap_ring: cell $cell has no saved layout at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set scale 1.0
    set labels {}
    set ports {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {$num * 0.01 / $den}]
        } elseif {[regexp {^[fr]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 text]} {
            set labels [list $text $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^port (\d+)} $line -> index] && [llength $labels]} {
            lassign $labels text layer x1 y1 x2 y2
            lappend ports [list $index $text $layer \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            set labels {}
        }
    }
    if {![llength $ports]} {
        error "ptap_ring: cell $cell has no ports in $path"
    }
    set ordered {}
    foreach entry [lsort -integer -index 0 $ports] {
        lappend ordered [lrange $entry 1 end]
    }
    return $ordered
}

proc atilay::ptap_ring {args} {
    variable build_dir
    set p [ptap_ring_params $args]
    dict with p {}
    set ports [mag_ports $cell]

    new_cell $name
    box values 0 0 0 0
    lassign [cell_bbox [getcell $cell child 0 0]] x1 y1 x2 y2
    set outer [tap_ring [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                        [expr {$x2 + $clearance}] [expr {$y2 + $clearance}] $width]
    lassign $outer rx1 ry1 rx2 ry2

    # child ports again in the top cell, ring net on the ring
    set names {}
    foreach entry $ports {
        lassign $entry text layer px1 py1 px2 py2
        if {$text eq $net} {
            continue
        }
        rect $layer $px1 $py1 $px2 $py2
        pin $text $layer $px1 $py1 $px2 $py2
        lappend names $text
    }
    pin $net metal1 $rx1 $ry1 $rx2 [expr {$ry1 + $width}]
    lappend names $net

    save_cell $name
    ptap_ring_views $p $ports $names
    return $name
}

proc atilay::ptap_ring_views {p ports names} {
    variable build_dir
    dict with p {}
    set child_path [file join $build_dir netlist $cell.spice]
    if {![file readable $child_path]} {
        error "ptap_ring: cell $cell has no netlist at $child_path"
    }
    set handle [open $child_path]
    set text [read $handle]
    close $handle

    set child_ports {}
    foreach entry $ports {
        lappend child_ports [lindex $entry 0]
    }
    append text "\n* $name : $cell inside a p-tap ring on net $net\n"
    append text ".subckt $name $names\n"
    append text "X1 $child_ports $cell\n"
    append text ".ends $name\n"
    write_text [out_path netlist $name .spice] $text
}
