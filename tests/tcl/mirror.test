# ==============================================================================
# mirror.test : parameter checks, unit order and drawing of mirror
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test mirror_w_under {finger width just under the binned minimum} {
    error_of {atilay::mirror w 0.415}
} {mirror: w = 0.415 is under 0.42 (nfet_01v8 finger width, smallest binned)}

test mirror_l_under {length just under poly.1a} {
    error_of {atilay::mirror l 0.145}
} {mirror: l = 0.145 is under 0.15 (poly.1a)}

test mirror_l_off_grid {length off the manufacturing grid} {
    error_of {atilay::mirror l 1.002}
} {mirror: l = 1.002 is off the 0.005 um grid}

test mirror_ratio_zero {a ratio of nothing} {
    error_of {atilay::mirror ratio 0}
} {mirror: ratio = 0 is under 1}

test mirror_ratio_over {one past the largest ratio} {
    error_of {atilay::mirror ratio 17}
} {mirror: ratio = 17 is over 16}

test mirror_ratio_fraction {a fractional ratio} {
    error_of {atilay::mirror ratio 4.5}
} {mirror: ratio = "4.5" is not a whole number}

test mirror_units_zero {no input unit} {
    error_of {atilay::mirror units 0}
} {mirror: units = 0 is under 1}

test mirror_units_over {one past the largest input count} {
    error_of {atilay::mirror units 9}
} {mirror: units = 9 is over 8}

test mirror_dummies_zero {a row without dummies} {
    error_of {atilay::mirror dummies 0}
} {mirror: dummies = 0 is under 1}

test mirror_fingers_over {units and ratio just past the builder's finger count} {
    error_of {atilay::mirror units 8 ratio 15}
} {mirror: units = 8 and ratio = 15 give 258 fingers, over 256}

test mirror_fingers_under {the longest row that the other limits allow} {
    set p [atilay::mirror_params {units 8 ratio 14 dummies 4}]
    dict get [atilay::mirror_geometry $p] fingers
} 248

test mirror_dummies_over {one past the largest dummy count} {
    error_of {atilay::mirror dummies 5}
} {mirror: dummies = 5 is over 4}

test mirror_bus_under {bus too narrow for its vias} {
    error_of {atilay::mirror bus 0.255}
} {mirror: bus = 0.255 is under 0.26 (met2 bus one via1 tile wide, kept by the builder)}

# ------------------------------------------------------------------------------
# Garbled parameter lists
# ------------------------------------------------------------------------------

test mirror_odd_list {a name without its value} {
    error_of {atilay::mirror ratio 4 l}
} {mirror: parameter list "ratio 4 l" has a name without a value}

test mirror_unknown {a misspelt parameter} {
    error_of {atilay::mirror gain 4}
} {mirror: unknown parameter "gain" (known: w l ratio units dummies name strap bus ring)}

test mirror_bad_name {a cell name that Magic and SPICE cannot share} {
    error_of {atilay::mirror name {mirror 1}}
} {mirror: name = "mirror 1" is not a cell or net name}

test mirror_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::mirror ratio 0 name rejected_mirror}
    expr {"rejected_mirror" in [cellname list allcells]}
} 0

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

proc centroid {pattern kind} {
    set sum 0.0
    set count 0
    foreach unit $pattern place [lsearch -all $pattern *] {
        if {$unit eq $kind} {
            set sum [expr {$sum + $place}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

test mirror_pattern_sizes {one input unit sits in the middle of the outputs} {
    list [join [atilay::mirror_pattern 1 1] {}] [join [atilay::mirror_pattern 1 4] {}] \
        [join [atilay::mirror_pattern 1 8] {}]
} {BA BBABB BBBBABBBB}

test mirror_pattern_counts {every unit placed once, in the ratio asked} {
    set wrong {}
    foreach units {1 2 3 4 5 8} {
        foreach ratio {1 2 3 4 7 8 16} {
            set pattern [atilay::mirror_pattern $units $ratio]
            set inputs [llength [lsearch -all $pattern A]]
            set outputs [llength [lsearch -all $pattern B]]
            if {$inputs != $units || $outputs != $units * $ratio} {
                lappend wrong "$units:$ratio"
            }
        }
    }
    set wrong
} {}

test mirror_pattern_centroid {an even input count shares the centroid of the outputs} {
    set off {}
    foreach ratio {1 2 3 4 8} {
        foreach units {2 4} {
            set pattern [atilay::mirror_pattern $units $ratio]
            if {abs([centroid $pattern A] - [centroid $pattern B]) > 1e-9} {
                lappend off "$units:$ratio [join $pattern {}]"
            }
        }
    }
    list [join [atilay::mirror_pattern 2 1] {}] $off
} {ABBA {}}

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test mirror_ports {ports in order, each on metal} {
    atilay::mirror w 0.42 l 0.15 ratio 1 name t_mirror_min
    set ports {}
    foreach entry [atilay::cell_ports t_mirror_min] {
        lappend ports [lrange $entry 0 1]
    }
    set ports
} {{IN metal1} {OUT metal2} {S metal2} {B metal1}}

# Two fingers per unit, one kit device per finger, dummies shorted to S.
test mirror_netlist {every finger written once with its own terminals} {
    atilay::mirror ratio 3 units 2 dummies 2 name t_mirror_netlist
    set text [join [figures::read_lines build/test/netlist/t_mirror_netlist.spice] \n]
    list [regexp -all {\nXF\d+ IN IN S B sky130_fd_pr__nfet_01v8 w=2.0 l=1.0} $text] \
        [regexp -all {\nXF\d+ OUT IN S B sky130_fd_pr__nfet_01v8 w=2.0 l=1.0} $text] \
        [regexp -all {\nXD\d+ S S S B sky130_fd_pr__nfet_01v8 w=2.0 l=1.0} $text] \
        [figures::value build/test/report/t_mirror_netlist.rpt fingers]
} {4 12 4 20.0}

# The row of the 1:4 mirror: dummy, then five units of two fingers, then
# dummy, so twelve gates with 0.28 um between them (licon.11 on both sides
# of a licon) and 0.285 um of diffusion outside the end gates (licon.11,
# licon and licon.5c): 2 x 0.285 + 12 x 1.0 + 11 x 0.28 = 15.65 um.
test mirror_row_length {diffusion length of the 1:4 mirror from its geometry} {
    set geometry [atilay::mirror_geometry [atilay::mirror_params {ratio 4}]]
    list [format %.3f [dict get $geometry xd]] [join [dict get $geometry kinds] {}]
} {15.650 SSBSBSASBSBSS}

# ------------------------------------------------------------------------------
# Design rules across the parameter range
# ------------------------------------------------------------------------------

test mirror_drc_sweep {no rule error at the corners of the parameter range} {
    set dirty {}
    foreach {w l ratio units dummies} {
        0.42  0.15  1   1  1
        0.42  0.15  3   2  1
        0.60  0.18  2   1  2
        1.00  0.50  4   2  1
        2.00  1.00  8   1  1
        3.30  2.00  1   3  4
        7.00  0.15  16  1  1
    } {
        set cell [atilay::mirror w $w l $l ratio $ratio units $units dummies $dummies]
        set count [drc_errors $cell]
        if {$count != 0} {
            lappend dirty "$cell $count"
        }
    }
    set dirty
} {}

cleanupTests
