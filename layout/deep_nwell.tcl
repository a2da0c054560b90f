# ==============================================================================
# deep_nwell.tcl : deep n-well pocket with its rings around a child cell
# ==============================================================================

namespace eval atilay::deep_nwell_impl {
    variable defaults {
        cell        ""
        clearance   1.0
        gap         0.5
        inside      1.03
        outside     0.4
        width       0.41
        net         NW
        body        B
        name        ""
    }
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# The clearance runs from the child to the inner p-tap ring and the gap from
# that ring to the n-well. Inside and outside place the n-well ring on either
# side of the pocket's edge, with the n-tap centred in it. The pocket is at
# least 2 (0.27 + 0.41 + 0.13 + 1.03) = 3.68 um wide, so dnwell.2 (3.0 um)
# needs no check of its own.
proc atilay::deep_nwell_params {arglist} {
    set p [params deep_nwell $deep_nwell_impl::defaults $arglist]
    set p [normalise deep_nwell $p {clearance gap inside outside width}]
    dict with p {}
    if {$cell eq ""} {
        error "deep_nwell: cell is not given"
    }
    check_name deep_nwell cell $cell
    foreach {key minimum} {
        clearance  diff_tap_space
        gap        ptap_nwell_space
        inside     nwell_dnwell_in
        outside    nwell_dnwell_out
        width      ring_width
    } {
        check_number deep_nwell $key [dict get $p $key] $minimum 100.0
        check_grid   deep_nwell $key [dict get $p $key]
    }
    set room [expr {$inside + $outside - 2 * [rule ntap_nwell_encl]}]
    if {$width > $room + 1e-9} {
        error "deep_nwell: width = $width is over [fmt $room], the n-well ring\
               (inside + outside) less [rule_name ntap_nwell_encl] on both sides"
    }
    check_name deep_nwell net $net
    check_name deep_nwell body $body
    if {$net eq $body} {
        error "deep_nwell: net = $net is the body net too"
    }
    if {$name eq ""} {
        dict set p name ${cell}_dnw[extra_tag $p $deep_nwell_impl::defaults {clearance gap inside outside width}]
    }
    check_name deep_nwell name [dict get $p name]

    # nothing joins the n-well to the child, so it cannot share a port's name
    foreach entry [cell_ports $cell deep_nwell] {
        if {[lindex $entry 0] eq $net} {
            error "deep_nwell: net = $net names a port of $cell already"
        }
    }
    netlist_command $cell deep_nwell
    set layers [cell_layers $cell deep_nwell]
    if {"dnwell" in $layers} {
        error "deep_nwell: cell $cell holds a deep n-well of its own"
    }
    if {"nwell" in $layers} {
        set reach [expr {$clearance + [rule ring_width] + $gap}]
        if {$reach < [rule nwell_space] - 1e-9} {
            error "deep_nwell: gap = $gap puts the n-well ring [fmt $reach] um from the\
                   child's n-well, under [rule nwell_space] ([rule_name nwell_space])"
        }
    }
    return $p
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc atilay::deep_nwell {args} {
    set p [deep_nwell_params $args]
    dict with p {}
    set ports [cell_ports $cell deep_nwell]
    set ring [rule ring_width]
    set inset [snap_up [expr {($inside + $outside - $width) / 2.0}]]
    set outset [expr {$inside + $outside - $width - $inset}]

    new_cell $name
    lassign [cell_bbox [getcell $cell child 0 0]] x1 y1 x2 y2

    # inner p-tap ring on the pocket's p-well
    lassign [tap_ring [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                      [expr {$x2 + $clearance}] [expr {$y2 + $clearance}] $ring] \
        bx1 by1 bx2 by2

    # n-well ring over the pocket's edge
    set wx1 [expr {$bx1 - $gap}]
    set wy1 [expr {$by1 - $gap}]
    set wx2 [expr {$bx2 + $gap}]
    set wy2 [expr {$by2 + $gap}]
    lassign [ntap_ring $wx1 $wy1 $wx2 $wy2 $width $inset $outset] tap
    lassign $tap tx1 ty1 tx2 ty2
    rect dnwell [expr {$wx1 - $inside}] [expr {$wy1 - $inside}] \
                [expr {$wx2 + $inside}] [expr {$wy2 + $inside}]

    # child ports again in the top cell, then body and well nets
    set names [child_pins $ports $body]
    pin $body metal1 $bx1 $by1 $bx2 [expr {$by1 + $ring}]
    pin $net metal1 $tx1 $ty1 $tx2 [expr {$ty1 + $width}]
    lappend names $body $net

    save_cell $name
    write_netlist $name [list atilay::wrapper_netlist deep_nwell $cell $name $ports $names \
        "$cell in a deep n-well pocket, body $body, n-well $net"]
    return $name
}
