# ==============================================================================
# diff_pair.test : parameter checks, unit order and drawing of diff_pair
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test pair_w_under {finger width just under the binned minimum} {
    error_of {atilay::diff_pair w 0.415}
} {diff_pair: w = 0.415 is under 0.42 (nfet_01v8 finger width, smallest binned)}

test pair_w_over {finger width just over the binned maximum} {
    error_of {atilay::diff_pair w 100.005}
} {diff_pair: w = 100.005 is over 100.0 (nfet_01v8 finger width, largest binned)}

test pair_w_off_grid {width off the manufacturing grid} {
    error_of {atilay::diff_pair w 2.002}
} {diff_pair: w = 2.002 is off the 0.005 um grid}

test pair_l_under {length just under poly.1a} {
    error_of {atilay::diff_pair l 0.145}
} {diff_pair: l = 0.145 is under 0.15 (poly.1a)}

test pair_l_off_grid {length off the manufacturing grid} {
    error_of {atilay::diff_pair l 0.502}
} {diff_pair: l = 0.502 is off the 0.005 um grid}

test pair_units_zero {no unit at all} {
    error_of {atilay::diff_pair units 0}
} {diff_pair: units = 0 is under 1}

test pair_units_over {one past the largest unit count} {
    error_of {atilay::diff_pair units 65}
} {diff_pair: units = 65 is over 64}

test pair_units_fraction {a fractional unit count} {
    error_of {atilay::diff_pair units 4.5}
} {diff_pair: units = "4.5" is not a whole number}

test pair_rows_zero {no row} {
    error_of {atilay::diff_pair rows 0}
} {diff_pair: rows = 0 is under 2}

test pair_rows_one {a single row has no cross-coupled partner} {
    error_of {atilay::diff_pair rows 1}
} {diff_pair: rows = 1 is under 2}

test pair_rows_over {one past the largest row count} {
    error_of {atilay::diff_pair units 34 rows 17}
} {diff_pair: rows = 17 is over 16}

test pair_dummies_zero {a row without dummies} {
    error_of {atilay::diff_pair dummies 0}
} {diff_pair: dummies = 0 is under 1}

test pair_dummies_over {one past the largest dummy count} {
    error_of {atilay::diff_pair dummies 5}
} {diff_pair: dummies = 5 is over 4}

test pair_strap_under {gate pad too short for its mcon} {
    error_of {atilay::diff_pair strap 0.255}
} {diff_pair: strap = 0.255 is under 0.26 (met1 gate strap one via1 tile wide, kept by the builder)}

test pair_strap_over {gate strap just over the wide-metal width} {
    error_of {atilay::diff_pair strap 3.005}
} {diff_pair: strap = 3.005 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)}

test pair_bus_under_row {bus under the finger row's own limit} {
    error_of {atilay::diff_pair bus 0.255}
} {diff_pair: bus = 0.255 is under 0.26 (met2 bus one via1 tile wide, kept by the builder)}

test pair_bus_under_stub {bus too narrow for a via1 inside it} {
    error_of {atilay::diff_pair bus 0.315}
} {diff_pair: bus = 0.315 is under 0.32 (via.1a + 2 x via.5a, a via1 inside a met2 bus)}

test pair_ring_under {ring spacing just under diff/tap.3} {
    error_of {atilay::diff_pair ring 0.265}
} {diff_pair: ring = 0.265 is under 0.27 (diff/tap.3)}

test pair_bad_name {a cell name that Magic and SPICE cannot share} {
    error_of {atilay::diff_pair name {pair 1}}
} {diff_pair: name = "pair 1" is not a cell or net name}

# ------------------------------------------------------------------------------
# Sizes that cannot be common-centroid
# ------------------------------------------------------------------------------

test pair_odd_per_row {three units per row per device} {
    error_of {atilay::diff_pair units 6 rows 2}
} {diff_pair: units = 6 and rows = 2 cannot be common-centroid: 3 units per row per device is odd, and ABBA needs an even count}

test pair_one_per_row {one unit per row per device} {
    error_of {atilay::diff_pair units 2 rows 2}
} {diff_pair: units = 2 and rows = 2 cannot be common-centroid: 1 units per row per device is odd, and ABBA needs an even count}

test pair_not_multiple {units that do not divide into the rows} {
    error_of {atilay::diff_pair units 6 rows 4}
} {diff_pair: units = 6 and rows = 4 cannot be common-centroid: units must be a multiple of rows}

test pair_odd_rows {three rows, though each holds an even count} {
    error_of {atilay::diff_pair units 12 rows 3}
} {diff_pair: units = 12 and rows = 3 cannot be common-centroid: rows must be even, so that every row has a cross-coupled partner}

# ------------------------------------------------------------------------------
# Garbled parameter lists
# ------------------------------------------------------------------------------

test pair_odd_list {a name without its value} {
    error_of {atilay::diff_pair units 8 rows}
} {diff_pair: parameter list "units 8 rows" has a name without a value}

test pair_unknown {a misspelt parameter} {
    error_of {atilay::diff_pair unit 8}
} {diff_pair: unknown parameter "unit" (known: w l units rows dummies name strap bus ring)}

test pair_not_list {a parameter list that Tcl cannot split} {
    error_of {atilay::diff_pair_params "units \{8"}
} {diff_pair: parameter list is not a Tcl list}

test pair_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::diff_pair units 6 name rejected_pair}
    expr {"rejected_pair" in [cellname list allcells]}
} 0

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

# Centroid of one device's units, x along the row and y across the rows.
proc pair_centroid {pattern kind} {
    set x 0.0
    set y 0.0
    set count 0
    foreach units_along $pattern row [lsearch -all $pattern *] {
        foreach unit $units_along place [lsearch -all $units_along *] {
            if {$unit eq $kind} {
                set x [expr {$x + $place}]
                set y [expr {$y + $row}]
                incr count
            }
        }
    }
    return [list [expr {$x / $count}] [expr {$y / $count}] $count]
}

test pair_pattern_rows {rows of the three built sizes} {
    lmap size {{4 2} {8 2} {16 4}} {
        lmap units_along [atilay::diff_pair_pattern {*}$size] {join $units_along {}}
    }
} {{ABBA BAAB} {ABBAABBA BAABBAAB} {ABBAABBA BAABBAAB ABBAABBA BAABBAAB}}

test pair_pattern_centroid {both devices share one centroid in x and y} {
    lmap size {{4 2} {8 2} {16 4}} {
        set pattern [atilay::diff_pair_pattern {*}$size]
        expr {[pair_centroid $pattern A] eq [pair_centroid $pattern B]}
    }
} {1 1 1}

test pair_pattern_counts {each device holds its units once} {
    lmap size {{4 2} {8 2} {16 4} {64 16}} {
        lindex [pair_centroid [atilay::diff_pair_pattern {*}$size] A] 2
    }
} {4 8 16 64}

# The drawn gates: every finger's middle in um, from the geometry.
test pair_gate_centroid {drawn fingers of both devices share one centroid} {
    set off {}
    foreach size {{4 2} {8 2} {16 4}} {
        lassign $size units rows
        set geometry [atilay::diff_pair_geometry [atilay::diff_pair_params [list units $units rows $rows]]]
        set sum [dict create A {0 0 0} B {0 0 0}]
        foreach frame [dict get $geometry frames] units_along [dict get $geometry pattern] {
            set y [expr {[lindex $frame 0] + 1.0}]
            for {set u 0} {$u < [llength $units_along]} {incr u} {
                set kind [lindex $units_along $u]
                foreach f [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
                    lassign [dict get $sum $kind] sx sy n
                    set x [expr {[lindex [dict get $geometry gates] $f] + 0.25}]
                    dict set sum $kind [list [expr {$sx + $x}] [expr {$sy + $y}] [incr n]]
                }
            }
        }
        lassign [dict get $sum A] ax ay an
        lassign [dict get $sum B] bx by bn
        if {$an != $bn || abs($ax - $bx) > 1e-6 || abs($ay - $by) > 1e-6} {
            lappend off $size
        }
    }
    set off
} {}

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test pair_ports {ports in order, each on metal} {
    atilay::diff_pair w 0.42 l 0.15 name t_pair_min
    lmap entry [atilay::cell_ports t_pair_min] {lrange $entry 0 1}
} {{D1 metal3} {D2 metal3} {G1 metal3} {G2 metal3} {S metal3} {B metal1}}

test pair_default_name {default name from size and unit count} {
    atilay::diff_pair_name 2.0 0.5 16 4
} diff_pair_w2p00_l0p50_u16_r4

test diff_pair_name_two_rows {two rows go unnamed} {
    atilay::diff_pair_name 2.0 0.5 8 2
} diff_pair_w2p00_l0p50_u8

# Two fingers per unit, one kit device per finger, dummies shorted to S.
test pair_netlist {every finger written once with its own terminals} {
    atilay::diff_pair units 8 rows 2 dummies 2 name t_pair_netlist
    set lines [figures::read_lines build/test/netlist/t_pair_netlist.spice]
    set text [join $lines \n]
    list [lindex $lines 1] [lindex $lines 2] \
        [regexp -all {\nXF\d+ D1 G1 S B sky130_fd_pr__nfet_01v8 w=2.0 l=0.5} $text] \
        [regexp -all {\nXF\d+ D2 G2 S B sky130_fd_pr__nfet_01v8 w=2.0 l=0.5} $text] \
        [regexp -all {\nXD\d+ S S S B sky130_fd_pr__nfet_01v8 w=2.0 l=0.5} $text] \
        [regexp -all {\nX} $text]
} {{* rows: ABBAABBA BAABBAAB} {.subckt t_pair_netlist D1 D2 G1 G2 S B} 16 16 8 40}

test pair_report {report of the largest built size} {
    atilay::diff_pair units 16 rows 4 name t_pair_report
    set path build/test/report/t_pair_report.rpt
    list [figures::value $path units] [figures::value $path rows] [figures::value $path fingers] \
        [lsearch -inline [figures::read_lines $path] pattern*]
} {16.0 4.0 72.0 {pattern = ABBAABBA/BAABBAAB/ABBAABBA/BAABBAAB}}

# The trunks of device 2 are the image of those of device 1 about the
# middle of the rows, and S runs down that middle.
test pair_trunks {trunks placed in mirror image} {
    set geometry [atilay::diff_pair_geometry [atilay::diff_pair_params {units 8}]]
    set xd [dict get $geometry xd]
    set trunks [dict get $geometry trunks]
    set off {}
    foreach {one two} {D1 D2 G1 G2 S S} {
        lassign [dict get $trunks $one] a1 a2
        lassign [dict get $trunks $two] b1 b2
        if {abs($a1 + $b2 - $xd) > 1e-9 || abs($a2 + $b1 - $xd) > 1e-9} {
            lappend off $one
        }
    }
    set off
} {}

# ------------------------------------------------------------------------------
# Design rules across the parameter range
# ------------------------------------------------------------------------------

test pair_drc_built {no rule error in the default pair} {
    drc_errors [atilay::diff_pair]
} 0

test pair_drc_sweep {no rule error at the corners of the parameter range} {
    set dirty {}
    foreach {w l units rows dummies strap bus ring} {
        0.42  0.15  4   2  1  0.26  0.32  0.27
        0.60  0.18  8   4  2  0.5   0.6   0.3
        3.30  1.00  8   2  4  1.0   1.0   1.0
    } {
        set cell [atilay::diff_pair w $w l $l units $units rows $rows dummies $dummies \
            strap $strap bus $bus ring $ring name t_pair_sweep_$units$rows$dummies]
        set count [drc_errors $cell]
        if {$count != 0} {
            lappend dirty "$cell $count"
        }
    }
    set dirty
} {}

cleanupTests
