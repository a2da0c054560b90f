# ==============================================================================
# nwell_ring.tcl : n-well ring with its n-tap around a child cell
# ==============================================================================

namespace eval atilay::nwell_ring_impl {
    variable defaults {
        cell        ""
        clearance   1.0
        width       0.48
        net         NW
        name        ""
    }
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# The clearance runs from the child's bounding box to the inner edge of the
# well, so its floor depends on what the child holds: n-diffusion needs
# diff/tap.9, n-well nwell.2a and deep n-well nwell.7.
proc atilay::nwell_ring_params {arglist} {
    set p [params nwell_ring $nwell_ring_impl::defaults $arglist]
    set p [normalise nwell_ring $p {clearance width}]
    dict with p {}
    if {$cell eq ""} {
        error "nwell_ring: cell is not given"
    }
    check_name   nwell_ring cell $cell
    check_number nwell_ring clearance $clearance ndiff_nwell_space 100.0
    check_grid   nwell_ring clearance $clearance
    check_number nwell_ring width $width nwell_ring_width 20.0
    check_grid   nwell_ring width $width
    check_name   nwell_ring net $net
    if {$name eq ""} {
        dict set p name ${cell}_nw[extra_tag $p $nwell_ring_impl::defaults {clearance width}]
    }
    check_name nwell_ring name [dict get $p name]

    # nothing joins the n-well to the child, so it cannot share a port's name
    foreach entry [cell_ports $cell nwell_ring] {
        if {[lindex $entry 0] eq $net} {
            error "nwell_ring: net = $net names a port of $cell already"
        }
    }
    netlist_command $cell nwell_ring
    set layers [cell_layers $cell nwell_ring]
    if {"nwell" in $layers} {
        check_number nwell_ring clearance $clearance nwell_space 100.0
    }
    if {"dnwell" in $layers} {
        check_number nwell_ring clearance $clearance nwell_dnwell_space 100.0
    }

    # the hole of the ring is a well spacing too
    lassign [saved_bbox $cell] x1 y1 x2 y2
    set hole [expr {min($x2 - $x1, $y2 - $y1) + 2 * $clearance}]
    if {$hole < [rule nwell_space] - 1e-9} {
        error "nwell_ring: clearance = $clearance leaves a [fmt $hole] um hole in the\
               n-well, under [rule nwell_space] ([rule_name nwell_space])"
    }
    return $p
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc atilay::nwell_ring {args} {
    set p [nwell_ring_params $args]
    dict with p {}
    set ports [cell_ports $cell nwell_ring]
    set encl [rule ntap_nwell_encl]

    new_cell $name
    lassign [cell_bbox [getcell $cell child 0 0]] x1 y1 x2 y2
    lassign [ntap_ring [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                       [expr {$x2 + $clearance}] [expr {$y2 + $clearance}] \
                       $width $encl $encl] tap
    lassign $tap tx1 ty1 tx2 ty2

    # child ports again in the top cell, ring net on the ring
    set names [child_pins $ports {}]
    pin $net metal1 $tx1 $ty1 $tx2 [expr {$ty1 + $width}]
    lappend names $net

    save_cell $name
    write_netlist $name [list atilay::wrapper_netlist nwell_ring $cell $name $ports $names \
        "$cell inside an n-well ring on net $net"]
    return $name
}
