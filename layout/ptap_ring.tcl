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
    set p [normalise ptap_ring $p {clearance width}]
    dict with p {}
    if {$cell eq ""} {
        error "ptap_ring: cell is not given"
    }
    check_name   ptap_ring cell $cell
    check_number ptap_ring clearance $clearance diff_tap_space 100.0
    check_grid   ptap_ring clearance $clearance
    check_number ptap_ring width $width ring_width 20.0
    check_grid   ptap_ring width $width
    if {$width > [rule wide_metal] + 1e-9} {
        set wide [rule m1_wide_space]
        if {$clearance < $wide - 1e-9} {
            error "ptap_ring: clearance = $clearance is under $wide ([rule_name m1_wide_space])\
                   beside a ring width = $width over [rule wide_metal] um"
        }
    }
    check_name   ptap_ring net $net
    if {$name eq ""} {
        dict set p name ${cell}_ptap[extra_tag $p $ptap_ring_impl::defaults {clearance width}]
    }
    check_name ptap_ring name [dict get $p name]
    return $p
}

proc atilay::ptap_ring {args} {
    set p [ptap_ring_params $args]
    dict with p {}
    set ports [cell_ports $cell ptap_ring]
    netlist_command $cell ptap_ring

    new_cell $name
    box values 0 0 0 0
    lassign [cell_bbox [getcell $cell child 0 0]] x1 y1 x2 y2
    set outer [tap_ring [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                        [expr {$x2 + $clearance}] [expr {$y2 + $clearance}] $width]
    lassign $outer rx1 ry1 rx2 ry2

    # child ports again in the top cell, ring net on the ring
    set names [child_pins $ports $net]
    pin $net metal1 $rx1 $ry1 $rx2 [expr {$ry1 + $width}]
    lappend names $net

    save_cell $name
    ptap_ring_views $p $ports $names
    return $name
}

proc atilay::ptap_ring_views {p ports names} {
    dict with p {}
    write_netlist $name [list atilay::wrapper_netlist ptap_ring $cell $name $ports $names \
        "$cell inside a p-tap ring on net $net"]
}
