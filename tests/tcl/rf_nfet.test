# ==============================================================================
# rf_nfet.test : parameter checks, drawing and gate resistance of rf_nfet
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test rf_nfet_w_under {finger width just under the binned minimum} {
    error_of {atilay::rf_nfet w 0.41}
} {rf_nfet: w = 0.41 is under 0.42 (nfet_01v8 finger width, smallest binned)}

test rf_nfet_w_at {finger width at the binned minimum} {
    dict get [atilay::rf_nfet_params {w 0.42}] w
} 0.42

test rf_nfet_w_over {finger width just over the binned maximum} {
    error_of {atilay::rf_nfet w 100.005}
} {rf_nfet: w = 100.005 is over 100.0 (nfet_01v8 finger width, largest binned)}

test rf_nfet_l_under {length just under poly.1a} {
    error_of {atilay::rf_nfet l 0.14}
} {rf_nfet: l = 0.14 is under 0.15 (poly.1a)}

test rf_nfet_nf_zero {no fingers} {
    error_of {atilay::rf_nfet nf 0}
} {rf_nfet: nf = 0 is under 1}

test rf_nfet_nf_over {one finger past the builder's count} {
    error_of {atilay::rf_nfet nf 257}
} {rf_nfet: nf = 257 is over 256}

test rf_nfet_nf_fraction {a fractional finger count} {
    error_of {atilay::rf_nfet nf 2.5}
} {rf_nfet: nf = "2.5" is not a whole number}

test rf_nfet_w_off_grid {finger width off the manufacturing grid} {
    error_of {atilay::rf_nfet w 2.003}
} {rf_nfet: w = 2.003 is off the 0.005 um grid}

test rf_nfet_l_off_grid {length off the manufacturing grid} {
    error_of {atilay::rf_nfet l 0.152}
} {rf_nfet: l = 0.152 is off the 0.005 um grid}

test rf_nfet_strap_under {gate strap too narrow for its vias} {
    error_of {atilay::rf_nfet strap 0.255}
} {rf_nfet: strap = 0.255 is under 0.26 (met1 gate strap one via1 tile wide, kept by the builder)}

test rf_nfet_bus_under {drain and source buses too narrow for their vias} {
    error_of {atilay::rf_nfet bus 0.255}
} {rf_nfet: bus = 0.255 is under 0.26 (met2 bus one via1 tile wide, kept by the builder)}

# The ring's gap and ptap_ring's clearance are the one diffusion-to-tap space.
test rf_nfet_ring_under {own ring just under diff/tap.3} {
    list [error_of {atilay::rf_nfet ring 0.265}] [error_of {atilay::ptap_ring cell t_rf_any clearance 0.265}]
} {{rf_nfet: ring = 0.265 is under 0.27 (diff/tap.3)} {ptap_ring: clearance = 0.265 is under 0.27 (diff/tap.3)}}

test rf_nfet_w_text {finger width that is not a number} {
    error_of {atilay::rf_nfet w wide}
} {rf_nfet: w = "wide" is not a decimal number}

# ------------------------------------------------------------------------------
# Garbled parameter lists
# ------------------------------------------------------------------------------

test rf_nfet_odd_list {a name without its value} {
    error_of {atilay::rf_nfet w 2.0 l}
} {rf_nfet: parameter list "w 2.0 l" has a name without a value}

test rf_nfet_unknown {a misspelt parameter} {
    error_of {atilay::rf_nfet width 2.0}
} {rf_nfet: unknown parameter "width" (known: w l nf name strap bus ring)}

test rf_nfet_not_list {a parameter list with an open brace} {
    error_of {atilay::rf_nfet_params "w \{2.0"}
} {rf_nfet: parameter list is not a Tcl list}

test rf_nfet_bad_name {a cell name that Magic and SPICE cannot share} {
    error_of {atilay::rf_nfet name 2bad}
} {rf_nfet: name = "2bad" is not a cell or net name}

test rf_nfet_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::rf_nfet w 0.41 name rejected_cell}
    expr {"rejected_cell" in [cellname list allcells]}
} 0

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test rf_nfet_smallest {one finger at the smallest size draws and writes its views} {
    set name [atilay::rf_nfet w 0.42 l 0.15 nf 1 name t_rf_min]
    set netlist [join [figures::read_lines build/test/netlist/t_rf_min.spice] \n]
    list $name [regexp -all {\nXF\d+ D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} $netlist] \
        [llength [atilay::cell_ports t_rf_min]] \
        [expr {[figures::value build/test/report/t_rf_min.rpt rg_ohm] > 0}]
} {t_rf_min 1 4 1}

test rf_nfet_ports {ports in order, each on metal} {
    set ports {}
    foreach entry [atilay::cell_ports t_rf_min] {
        lappend ports [lrange $entry 0 1]
    }
    set ports
} {{D metal2} {G metal1} {S metal2} {B metal1}}

test rf_nfet_fingers {every finger written to the netlist} {
    atilay::rf_nfet w 1.0 l 0.3 nf 5 name t_rf_five
    regexp -all {\nXF\d+ } [join [figures::read_lines build/test/netlist/t_rf_five.spice] \n]
} 5

# ------------------------------------------------------------------------------
# Gate resistance against a hand calculation
# ------------------------------------------------------------------------------

# The input device, 16 fingers of 2 um at 0.15 um. Worked from its
# geometry: diffusion 7.17 um long, gate straps 6.6 um with 6.5 um for
# cuts, so floor((6.5 + 0.19) / 0.36) = 18 stacked licon and mcon cuts per
# strap; li strap 6.66 um; met1 lead 0.47 um from the bar, straps 0.5 um;
# bar path 1 + 0.68 - 0.25 um from the label to each strap.
test rf_nfet_rg_hand {gate resistance of the input device from its geometry} {
    set finger [expr {48.2 * 2.0 / (12 * 0.15 * 16)}]
    set endcap [expr {48.2 * 0.13 / 0.15 / 16 / 2}]
    set licon  [expr {152.0 / 18 / 2}]
    set li     [expr {12.8 * 0.085 / 6.66 / 2}]
    set mcon   [expr {9.3 / 18 / 2}]
    set strap  [expr {0.125 * (0.47 + 6.6 / 3) / 0.5 / 2}]
    set bar    [expr {0.125 * (1.0 + 0.68 - 0.25) / 0.5 / 2}]
    set hand [expr {$finger + $endcap + $licon + $li + $mcon + $strap + $bar}]
    set computed [dict get [atilay::rf_nfet_rg [atilay::rf_nfet_params {w 2.0 l 0.15 nf 16}]] total]
    list [format %.3f $hand] [expr {abs($computed - $hand) / $hand < 1e-3}]
} {9.727 1}

test rf_nfet_rg_halved {halving the fingers doubles the finger and contact terms} {
    set full [atilay::rf_nfet_rg [atilay::rf_nfet_params {nf 16}]]
    set half [atilay::rf_nfet_rg [atilay::rf_nfet_params {nf 8}]]
    format %.3f [expr {[dict get $half finger] / [dict get $full finger]}]
} 2.000

# ------------------------------------------------------------------------------
# Current rows
# ------------------------------------------------------------------------------

# Three fingers: the middle columns carry two of them and the end ones one.
test rf_nfet_rows_drawn {current rows hold the drawn buses, columns and cuts} {
    set cell [atilay::rf_nfet w 2.0 l 0.15 nf 3 bus 0.8 name t_rf_rows]
    set report build/test/report/$cell.rpt
    set g [atilay::rf_nfet_geometry [atilay::rf_nfet_params {w 2.0 l 0.15 nf 3 bus 0.8}]]
    set half [dict get $g half_m1]
    set reach [dict get $g reach]

    # bus heights from the ports, column widths from the saved met2
    foreach entry [atilay::cell_ports $cell] {
        lassign $entry port layer x1 y1 x2 y2
        set height($port) [format %.3f [expr {$y2 - $y1}]]
    }
    set widths {}
    foreach rect [mag_rects $cell metal2] {
        lassign $rect x1 y1 x2 y2
        if {$y1 >= -$reach - 1e-6 && $y2 <= 2.0 + $reach + 1e-6} {
            lappend widths [format %.3f [expr {$x2 - $x1}]]
        }
    }
    set widths [lsort -unique $widths]

    # cuts of each column as Magic writes them
    foreach layer {VIA1 MCON CONT} {
        set seen($layer) {}
        foreach xc [dict get $g centres] {
            lappend seen($layer) [cif_cuts $cell $layer [expr {$xc - $half}] 0 [expr {$xc + $half}] 2.0]
        }
        set seen($layer) [lsort -unique $seen($layer)]
    }

    set mismatches {}
    foreach port {D S} kind {drain source} {
        foreach {key drawn} [list \
            conductor_${kind}_bus    "met2 $height($port) $port 1" \
            conductor_${kind}_column "met2 $widths $port 2/3" \
            cuts_${kind}_via         "via $seen(VIA1) $port 2/3" \
            cuts_${kind}_mcon        "mcon $seen(MCON) $port 2/3" \
            cuts_${kind}_licon       "licon $seen(CONT) $port 2/3"] {
            set reported [figures::text $report $key]
            if {$reported ne $drawn} {
                lappend mismatches "$key: $reported, drawn $drawn"
            }
        }
    }
    list $height(S) $widths $seen(VIA1) $seen(MCON) $seen(CONT) $mismatches
} {0.800 0.260 5 5 6 {}}

test rf_nfet_rows_shares {largest column share of each port over one to four fingers} {
    set shares {}
    foreach nf {1 2 3 4} {
        set rows [atilay::rf_nfet_conductors [atilay::rf_nfet_params [list nf $nf]]]
        lappend shares [lindex [dict get $rows conductor_drain_column] end] \
            [lindex [dict get $rows conductor_source_column] end]
    }
    set shares
} {1 1 1 1/2 2/3 2/3 1/2 1/2}

# ------------------------------------------------------------------------------
# Design rules across the parameter range
# ------------------------------------------------------------------------------

test rf_nfet_drc_control {Magic's full rules see a met1 spacing cut} {
    atilay::new_cell t_drc_control
    atilay::rect metal1 0 0 1 1
    atilay::rect metal1 1.1 0 2 1
    expr {[drc_errors t_drc_control] > 0}
} 1

test rf_nfet_drc_sweep {no rule error at the corners of the parameter range} {
    set dirty {}
    foreach {w l nf} {
        0.42  0.15  1
        0.42  0.15  2
        0.50  0.15  3
        0.60  0.18  1
        1.00  0.30  5
        3.30  0.50  7
        7.00  0.15  4
        2.00  1.00  2
        0.42  2.00  1
    } {
        set device [atilay::rf_nfet w $w l $l nf $nf]
        set ring [atilay::ptap_ring cell $device clearance 0.27]
        foreach cell [list $device $ring] {
            set count [drc_errors $cell]
            if {$count != 0} {
                lappend dirty "$cell $count"
            }
        }
    }
    set dirty
} {}

cleanupTests
