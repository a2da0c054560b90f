# ==============================================================================
# deep_nwell.test : parameter checks and drawing of deep_nwell
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

atilay::rf_nfet w 0.42 l 0.15 nf 2 name t_dnw_child
atilay::nwell_ring cell t_dnw_child name t_dnw_well
atilay::deep_nwell cell t_dnw_child name t_dnw_inner

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test deep_nwell_clearance_under {clearance just under diff/tap.3} {
    error_of {atilay::deep_nwell cell t_dnw_child clearance 0.265}
} {deep_nwell: clearance = 0.265 is under 0.27 (diff/tap.3)}

test deep_nwell_gap_under {inner ring to n-well just under diff/tap.11} {
    error_of {atilay::deep_nwell cell t_dnw_child gap 0.125}
} {deep_nwell: gap = 0.125 is under 0.13 (diff/tap.11)}

test deep_nwell_inside_under {n-well inside the pocket just under nwell.6} {
    error_of {atilay::deep_nwell cell t_dnw_child inside 1.025}
} {deep_nwell: inside = 1.025 is under 1.03 (nwell.6, n-well inside the deep n-well edge)}

test deep_nwell_outside_under {n-well past the pocket just under nwell.5a} {
    error_of {atilay::deep_nwell cell t_dnw_child outside 0.395}
} {deep_nwell: outside = 0.395 is under 0.4 (nwell.5a, n-well past the deep n-well edge)}

test deep_nwell_width_under {n-tap too narrow for its contacts} {
    error_of {atilay::deep_nwell cell t_dnw_child width 0.405}
} {deep_nwell: width = 0.405 is under 0.41 (tap ring, licon.7 on both sides)}

test deep_nwell_limits_at {every spacing at its limit} {
    set p [atilay::deep_nwell_params {cell t_dnw_child clearance 0.27 gap 0.13
                                      inside 1.03 outside 0.4 width 1.07}]
    dict get $p width
} 1.07

# The n-tap fits the n-well ring, inside + outside, less diff/tap.10 twice.
test deep_nwell_width_over {n-tap just wider than the n-well ring holds} {
    error_of {atilay::deep_nwell cell t_dnw_child width 1.075}
} {deep_nwell: width = 1.075 is over 1.070, the n-well ring (inside + outside) less diff/tap.10 on both sides}

test deep_nwell_width_over_inside {the ring widened inside the pocket} {
    error_of {atilay::deep_nwell cell t_dnw_child inside 1.5 width 1.545}
} {deep_nwell: width = 1.545 is over 1.540, the n-well ring (inside + outside) less diff/tap.10 on both sides}

test deep_nwell_width_over_outside {the ring widened outside the pocket} {
    error_of {atilay::deep_nwell cell t_dnw_child outside 0.9 width 1.575}
} {deep_nwell: width = 1.575 is over 1.570, the n-well ring (inside + outside) less diff/tap.10 on both sides}

test deep_nwell_clearance_over {clearance just over the builder's bound} {
    error_of {atilay::deep_nwell cell t_dnw_child clearance 100.005}
} {deep_nwell: clearance = 100.005 is over 100.0}

test deep_nwell_gap_over {gap just over the builder's bound} {
    error_of {atilay::deep_nwell cell t_dnw_child gap 100.005}
} {deep_nwell: gap = 100.005 is over 100.0}

test deep_nwell_off_grid {each spacing off the manufacturing grid} {
    set messages {}
    foreach key {clearance gap inside outside width} value {1.0025 0.5025 1.0325 0.4025 0.4125} {
        lappend messages [error_of [list atilay::deep_nwell cell t_dnw_child $key $value]]
    }
    join $messages \n
} {deep_nwell: clearance = 1.0025 is off the 0.005 um grid
deep_nwell: gap = 0.5025 is off the 0.005 um grid
deep_nwell: inside = 1.0325 is off the 0.005 um grid
deep_nwell: outside = 0.4025 is off the 0.005 um grid
deep_nwell: width = 0.4125 is off the 0.005 um grid}

test deep_nwell_gap_text {gap that is not a number} {
    error_of {atilay::deep_nwell cell t_dnw_child gap wide}
} {deep_nwell: gap = "wide" is not a decimal number}

# A child's n-well needs nwell.2a to the ring, 0.27 + 0.41 + gap.
test deep_nwell_well_child_under {a child holding n-well, gap just short of nwell.2a} {
    error_of {atilay::deep_nwell cell t_dnw_well clearance 0.27 gap 0.585 net NW2}
} {deep_nwell: gap = 0.585 puts the n-well ring 1.265 um from the child's n-well, under 1.27 (nwell.2a)}

test deep_nwell_well_child_at {a child holding n-well, gap at nwell.2a} {
    dict get [atilay::deep_nwell_params {cell t_dnw_well clearance 0.27 gap 0.59 net NW2}] gap
} 0.59

test deep_nwell_pocket_child {a child with a pocket of its own} {
    error_of {atilay::deep_nwell cell t_dnw_inner net NW2}
} {deep_nwell: cell t_dnw_inner holds a deep n-well of its own}

# ------------------------------------------------------------------------------
# Children, names and garbled lists
# ------------------------------------------------------------------------------

test deep_nwell_no_cell {no child cell named} {
    error_of {atilay::deep_nwell clearance 1.0}
} {deep_nwell: cell is not given}

test deep_nwell_unbuilt_cell {a child that was never built} {
    error_of {atilay::deep_nwell cell nokit_cell}
} {deep_nwell: cell nokit_cell has no saved layout at build/test/mag/nokit_cell.mag}

test deep_nwell_no_ports {a child whose labels are not ports} {
    set atilay::build_dir tests/cases/mag_noports
    set message [error_of {atilay::deep_nwell cell t_noports}]
    set atilay::build_dir build/test
    set message
} {deep_nwell: cell t_noports has no ports}

test deep_nwell_odd_list {a name without its value} {
    error_of {atilay::deep_nwell cell t_dnw_child gap}
} {deep_nwell: parameter list "cell t_dnw_child gap" has a name without a value}

test deep_nwell_not_list {a parameter list with an open brace} {
    error_of {atilay::deep_nwell_params "cell \{t_dnw_child"}
} {deep_nwell: parameter list is not a Tcl list}

test deep_nwell_unknown {a misspelt parameter} {
    error_of {atilay::deep_nwell cell t_dnw_child space 1.0}
} {deep_nwell: unknown parameter "space" (known: cell clearance gap inside outside width net body name)}

test deep_nwell_bad_net {a well net name that SPICE cannot take} {
    error_of {atilay::deep_nwell cell t_dnw_child net {N W}}
} {deep_nwell: net = "N W" is not a cell or net name}

test deep_nwell_bad_body {a body net name that SPICE cannot take} {
    error_of {atilay::deep_nwell cell t_dnw_child body 1B}
} {deep_nwell: body = "1B" is not a cell or net name}

test deep_nwell_net_is_body {the well and the body on one net} {
    error_of {atilay::deep_nwell cell t_dnw_child net B}
} {deep_nwell: net = B is the body net too}

test deep_nwell_net_of_child {a well net that names a port of the child} {
    error_of {atilay::deep_nwell cell t_dnw_child net D}
} {deep_nwell: net = D names a port of t_dnw_child already}

test deep_nwell_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::deep_nwell cell t_dnw_child gap 0.125 name t_dnw_rejected}
    expr {"t_dnw_rejected" in [cellname list allcells]}
} 0

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test deep_nwell_ports {the child's ports with its body once, then the well's net} {
    set ports {}
    foreach entry [atilay::cell_ports [atilay::deep_nwell cell t_dnw_child]] {
        lappend ports [lrange $entry 0 1]
    }
    set ports
} {{D metal2} {G metal1} {S metal2} {B metal1} {NW metal1}}

test deep_nwell_netlist {the pocket netlist holds the child and one instance of it} {
    set text [join [figures::read_lines build/test/netlist/t_dnw_child_dnw.spice] \n]
    list [regexp -all {\.subckt t_dnw_child D G S B\n} $text] \
        [regexp -all {\.subckt t_dnw_child_dnw D G S B NW\n} $text] \
        [regexp -all {\nX1 D G S B t_dnw_child\n} $text] \
        [regexp -all {\nX} $text]
} {1 1 1 3}

test deep_nwell_guarded {a guard ring on VSS around the pocket adds one port} {
    set ports {}
    foreach entry [atilay::cell_ports [atilay::ptap_ring cell t_dnw_child_dnw net VSS]] {
        lappend ports [lindex $entry 0]
    }
    set ports
} {D G S B NW VSS}

# Every spacing at its limit: inner ring 0.27 to 0.68 um from the child,
# n-well from 0.68 + 0.13 = 0.81 um, pocket edge at 0.81 + 1.03 = 1.84 um,
# n-well to 1.84 + 0.4 = 2.24 um. The 0.41 um n-tap is centred in the
# 1.43 um ring, 0.51 um in from each side, so it spans 1.32 to 1.73 um.
proc grown {box by} {
    lassign $box x1 y1 x2 y2
    lmap value [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]] {
        format %.3f $value
    }
}

test deep_nwell_pocket {the pocket and the outline against the spacings} {
    atilay::deep_nwell cell t_dnw_child clearance 0.27 gap 0.13 name t_dnw_tight
    set child [atilay::saved_bbox t_dnw_child]
    list [expr {[mag_rects t_dnw_tight dnwell] eq [list [grown $child 1.84]]}] \
        [expr {[bbox_of t_dnw_tight] eq [grown $child 2.24]}]
} {1 1}

test deep_nwell_well {the n-well ring from past the gap to past the pocket} {
    set child [atilay::saved_bbox t_dnw_child]
    expr {[mag_rects t_dnw_tight nwell] eq [ring_rects [grown $child 0.81] [grown $child 2.24]]}
} 1

test deep_nwell_taps {both taps against the spacings} {
    set child [atilay::saved_bbox t_dnw_child]
    list [expr {[extent [mag_rects t_dnw_tight nsubdiff]] eq [grown $child 1.73]}] \
        [expr {[extent [mag_rects t_dnw_tight psubdiff]] eq [grown $child 0.68]}]
} {1 1}

# ------------------------------------------------------------------------------
# Design rules across the parameter range
# ------------------------------------------------------------------------------

test deep_nwell_drc_control {Magic's full rules see an n-well short of the pocket's edge} {
    atilay::new_cell t_dnw_control
    atilay::rect dnwell 0 0 6 6
    atilay::rect nwell 0.5 0.5 5.5 1.5
    expr {[drc_errors t_dnw_control] > 0}
} 1

test deep_nwell_drc_sweep {no rule error with each spacing at its limit} {
    set dirty {}
    set cells {}
    foreach {w l nf} {
        0.42  0.15  1
        1.00  0.30  5
        3.30  0.50  7
    } {
        set device [atilay::rf_nfet w $w l $l nf $nf]
        lappend cells [atilay::deep_nwell cell $device clearance 0.27 gap 0.13]
    }
    lappend cells [atilay::deep_nwell cell t_dnw_child clearance 0.27 gap 0.13 \
                       width 1.07 name t_dnw_wide]
    lappend cells [atilay::deep_nwell cell t_dnw_child clearance 0.27 gap 0.13 \
                       inside 1.035 name t_dnw_odd]
    lappend cells [atilay::deep_nwell cell t_dnw_well clearance 0.27 gap 0.59 net NW2]
    lappend cells [atilay::ptap_ring cell [lindex $cells 0] clearance 0.27 net VSS]
    foreach cell $cells {
        set count [drc_errors $cell]
        if {$count != 0} {
            lappend dirty "$cell $count"
        }
    }
    set dirty
} {}

cleanupTests
