# ==============================================================================
# nwell_ring.test : parameter checks and drawing of nwell_ring
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

atilay::rf_nfet w 0.42 l 0.15 nf 2 name t_nw_child

# Bare met1 children with one port, one of them over deep n-well alone
proc plain_child {name width height {well ""}} {
    atilay::new_cell $name
    atilay::rect metal1 0 0 $width $height
    if {$well ne ""} {
        atilay::rect $well 0 0 $width $height
    }
    atilay::pin A metal1 0 0 $width $height
    atilay::save_cell $name
    atilay::write_netlist $name [list plain_netlist $name]
    return $name
}

proc plain_netlist {name} {
    return ".subckt $name A\n.ends $name\n"
}
plain_child t_nw_dot 0.3 0.3
plain_child t_nw_tall 0.3 2.0
plain_child t_nw_wide 2.0 0.3
plain_child t_nw_deep 3.0 3.0 dnwell
atilay::nwell_ring cell t_nw_child name t_nw_inner
atilay::deep_nwell cell t_nw_child name t_nw_pocket

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test nwell_ring_clearance_under {clearance just under diff/tap.9} {
    error_of {atilay::nwell_ring cell t_nw_child clearance 0.335}
} {nwell_ring: clearance = 0.335 is under 0.34 (diff/tap.9)}

test nwell_ring_clearance_at {clearance at diff/tap.9} {
    dict get [atilay::nwell_ring_params {cell t_nw_child clearance 0.34}] clearance
} 0.34

test nwell_ring_clearance_over {clearance just over the builder's bound} {
    error_of {atilay::nwell_ring cell t_nw_child clearance 100.005}
} {nwell_ring: clearance = 100.005 is over 100.0}

test nwell_ring_width_under {tap too narrow for the well's width} {
    error_of {atilay::nwell_ring cell t_nw_child width 0.475}
} {nwell_ring: width = 0.475 is under 0.48 (n-tap ring, nwell.1 less diff/tap.10 on both sides)}

test nwell_ring_width_over {tap just over the builder's bound} {
    error_of {atilay::nwell_ring cell t_nw_child width 20.005}
} {nwell_ring: width = 20.005 is over 20.0}

test nwell_ring_clearance_off_grid {clearance off the manufacturing grid} {
    error_of {atilay::nwell_ring cell t_nw_child clearance 1.0025}
} {nwell_ring: clearance = 1.0025 is off the 0.005 um grid}

test nwell_ring_width_off_grid {width off the manufacturing grid} {
    error_of {atilay::nwell_ring cell t_nw_child width 0.5025}
} {nwell_ring: width = 0.5025 is off the 0.005 um grid}

test nwell_ring_clearance_text {clearance that is not a number} {
    error_of {atilay::nwell_ring cell t_nw_child clearance wide}
} {nwell_ring: clearance = "wide" is not a decimal number}

# n-well in the child takes nwell.2a, deep n-well nwell.7
test nwell_ring_well_child_under {a child holding n-well, clearance just under nwell.2a} {
    error_of {atilay::nwell_ring cell t_nw_inner clearance 1.265 net NW2}
} {nwell_ring: clearance = 1.265 is under 1.27 (nwell.2a)}

test nwell_ring_well_child_at {a child holding n-well, clearance at nwell.2a} {
    dict get [atilay::nwell_ring_params {cell t_nw_inner clearance 1.27 net NW2}] clearance
} 1.27

test nwell_ring_deep_child_under {a child holding only deep n-well, just under nwell.7} {
    error_of {atilay::nwell_ring cell t_nw_deep clearance 4.495}
} {nwell_ring: clearance = 4.495 is under 4.5 (nwell.7)}

test nwell_ring_pocket_child_under {a pocket with its n-well ring, just under nwell.7} {
    error_of {atilay::nwell_ring cell t_nw_pocket clearance 4.495 net NW2}
} {nwell_ring: clearance = 4.495 is under 4.5 (nwell.7)}

test nwell_ring_deep_grandchild_under {deep n-well two levels down, just under nwell.7} {
    atilay::ptap_ring cell t_nw_deep name t_nw_deep_ring
    error_of {atilay::nwell_ring cell t_nw_deep_ring clearance 4.495}
} {nwell_ring: clearance = 4.495 is under 4.5 (nwell.7)}

test nwell_ring_deep_grandchild_at {deep n-well two levels down, at nwell.7} {
    dict get [atilay::nwell_ring_params {cell t_nw_deep_ring clearance 4.5}] clearance
} 4.5

# The hole is the child's narrower side plus twice the clearance.
test nwell_ring_hole_under {a small child leaves a hole under nwell.2a} {
    error_of {atilay::nwell_ring cell t_nw_dot clearance 0.48}
} {nwell_ring: clearance = 0.48 leaves a 1.260 um hole in the n-well, under 1.27 (nwell.2a)}

test nwell_ring_hole_at {a small child with the hole at nwell.2a} {
    dict get [atilay::nwell_ring_params {cell t_nw_dot clearance 0.485}] clearance
} 0.485

test nwell_ring_hole_tall {a tall narrow child takes its width} {
    error_of {atilay::nwell_ring cell t_nw_tall clearance 0.48}
} {nwell_ring: clearance = 0.48 leaves a 1.260 um hole in the n-well, under 1.27 (nwell.2a)}

test nwell_ring_hole_wide {a wide short child takes its height} {
    error_of {atilay::nwell_ring cell t_nw_wide clearance 0.48}
} {nwell_ring: clearance = 0.48 leaves a 1.260 um hole in the n-well, under 1.27 (nwell.2a)}

# ------------------------------------------------------------------------------
# Children, names and garbled lists
# ------------------------------------------------------------------------------

test nwell_ring_no_cell {no child cell named} {
    error_of {atilay::nwell_ring clearance 1.0}
} {nwell_ring: cell is not given}

test nwell_ring_unbuilt_cell {a child that was never built} {
    error_of {atilay::nwell_ring cell nokit_cell}
} {nwell_ring: cell nokit_cell has no saved layout at build/test/mag/nokit_cell.mag}

test nwell_ring_no_ports {a child whose labels are not ports} {
    set atilay::build_dir tests/cases/mag_noports
    set message [error_of {atilay::nwell_ring cell t_noports}]
    set atilay::build_dir build/test
    set message
} {nwell_ring: cell t_noports has no ports}

test nwell_ring_odd_list {a name without its value} {
    error_of {atilay::nwell_ring cell}
} {nwell_ring: parameter list "cell" has a name without a value}

test nwell_ring_not_list {a parameter list with an open brace} {
    error_of {atilay::nwell_ring_params "cell \{t_nw_child"}
} {nwell_ring: parameter list is not a Tcl list}

test nwell_ring_unknown {a misspelt parameter} {
    error_of {atilay::nwell_ring cell t_nw_child space 1.0}
} {nwell_ring: unknown parameter "space" (known: cell clearance width net name)}

test nwell_ring_bad_net {a net name that SPICE cannot take} {
    error_of {atilay::nwell_ring cell t_nw_child net {N W}}
} {nwell_ring: net = "N W" is not a cell or net name}

test nwell_ring_net_of_child {a net that names a port of the child} {
    error_of {atilay::nwell_ring cell t_nw_child net B}
} {nwell_ring: net = B names a port of t_nw_child already}

test nwell_ring_bad_name {a cell name that Magic and SPICE cannot share} {
    error_of {atilay::nwell_ring cell t_nw_child name 2bad}
} {nwell_ring: name = "2bad" is not a cell or net name}

test nwell_ring_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::nwell_ring cell t_nw_child width 0.475 name t_nw_rejected}
    expr {"t_nw_rejected" in [cellname list allcells]}
} 0

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test nwell_ring_ports {the child's ports, then the ring's net, each on metal} {
    set ports {}
    foreach entry [atilay::cell_ports [atilay::nwell_ring cell t_nw_child]] {
        lappend ports [lrange $entry 0 1]
    }
    set ports
} {{D metal2} {G metal1} {S metal2} {B metal1} {NW metal1}}

test nwell_ring_netlist {the ring netlist holds the child and one instance of it} {
    set text [join [figures::read_lines build/test/netlist/t_nw_child_nw.spice] \n]
    list [regexp -all {\.subckt t_nw_child D G S B\n} $text] \
        [regexp -all {\.subckt t_nw_child_nw D G S B NW\n} $text] \
        [regexp -all {\nX1 D G S B t_nw_child\n} $text] \
        [regexp -all {\nX} $text]
} {1 1 1 3}

# At 0.5 um clearance and a 0.6 um tap, the well's inner edge lies 0.5 um
# outside the child and the tap 0.18 um (diff/tap.10) inside the well, so
# the tap spans 0.68 to 1.28 um and the well 0.5 to 1.46 um from the child.
test nwell_ring_well {the well's four sides against the clearance} {
    atilay::nwell_ring cell t_nw_child clearance 0.5 width 0.6 name t_nw_half
    lassign [atilay::saved_bbox t_nw_child] x1 y1 x2 y2
    set inner [list [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
    set outer [list [expr {$x1 - 1.46}] [expr {$y1 - 1.46}] [expr {$x2 + 1.46}] [expr {$y2 + 1.46}]]
    expr {[mag_rects t_nw_half nwell] eq [ring_rects $inner $outer]}
} 1

test nwell_ring_tap {the tap's outer edge, and the label on its bottom side} {
    lassign [atilay::saved_bbox t_nw_child] x1 y1 x2 y2
    set label [lrange [lindex [atilay::cell_ports t_nw_half] end] 2 end]
    set bottom [list [expr {$x1 - 1.28}] [expr {$y1 - 1.28}] [expr {$x2 + 1.28}] [expr {$y1 - 0.68}]]
    set outer [list [expr {$x1 - 1.28}] [expr {$y1 - 1.28}] [expr {$x2 + 1.28}] [expr {$y2 + 1.28}]]
    list [expr {[lmap value $label {format %.3f $value}] eq [lmap value $bottom {format %.3f $value}]}] \
        [expr {[extent [mag_rects t_nw_half nsubdiff]] eq [lmap value $outer {format %.3f $value}]}]
} {1 1}

test nwell_ring_outline {the cell ends at the well's outer edge} {
    lassign [bbox_of t_nw_child] x1 y1 x2 y2
    lassign [bbox_of t_nw_half] ox1 oy1 ox2 oy2
    list [format %.3f [expr {$x1 - $ox1}]] [format %.3f [expr {$oy2 - $y2}]]
} {1.460 1.460}

# ------------------------------------------------------------------------------
# Design rules across the parameter range
# ------------------------------------------------------------------------------

test nwell_ring_drc_control {Magic's full rules see an n-well too narrow} {
    atilay::new_cell t_nw_control
    atilay::rect nwell 0 0 0.8 3
    atilay::rect nsubdiff 0.2 0.2 0.6 2.8
    expr {[drc_errors t_nw_control] > 0}
} 1

test nwell_ring_drc_sweep {no rule error with each clearance at its limit} {
    set dirty {}
    set cells {}
    foreach {w l nf width} {
        0.42  0.15  1  0.48
        1.00  0.30  5  0.48
        3.30  0.50  7  0.75
    } {
        set device [atilay::rf_nfet w $w l $l nf $nf]
        lappend cells [atilay::nwell_ring cell $device clearance 0.34 width $width]
    }
    lappend cells [atilay::nwell_ring cell t_nw_dot clearance 0.485]
    lappend cells [atilay::nwell_ring cell t_nw_inner clearance 1.27 net NW2 name t_nw_nested]
    lappend cells [atilay::nwell_ring cell t_nw_pocket clearance 4.5 net NW2 name t_nw_around]
    foreach cell $cells {
        set count [drc_errors $cell]
        if {$count != 0} {
            lappend dirty "$cell $count"
        }
    }
    set dirty
} {}

cleanupTests
