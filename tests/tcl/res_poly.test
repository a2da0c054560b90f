# ==============================================================================
# res_poly.test : parameter checks, drawing and value of res_poly
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

proc port_layers {cell} {
    set ports {}
    foreach entry [atilay::cell_ports $cell] {
        lappend ports [lrange $entry 0 1]
    }
    return $ports
}

proc netlist_text {cell} {
    join [figures::read_lines build/test/netlist/$cell.spice] \n
}

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test res_poly_bus_under {a bus just under the drawn 2 um} {
    error_of {atilay::res_poly bus 1.995}
} {res_poly: bus = 1.995 is under 2.0}

test res_poly_bus_over {a bus just over the wide-metal width} {
    error_of {atilay::res_poly bus 3.005}
} {res_poly: bus = 3.005 is over 3.0 (met1.3b, met2.3b, met3.3d: width over which the wide spacing holds)}

test res_poly_bus_off_grid {a bus off the grid} {
    error_of {atilay::res_poly bus 2.0025}
} {res_poly: bus = 2.0025 is off the 0.005 um grid}

test res_poly_bus_garbled {a bus that is not a number} {
    error_of {atilay::res_poly bus wide}
} {res_poly: bus = "wide" is not a decimal number}

test res_poly_bus_at_limits {buses at both limits draw, and a wide one is named} {
    list [dict get [atilay::res_poly_params {bus 2.0}] name] \
        [dict get [atilay::res_poly_params {bus 3.0 strings 4 l 6.46}] name]
} {res_poly_w1p41_l6p36_s1_p1 res_poly_w1p41_l6p46_s1_p4_bus3p00}

test res_poly_w_between {a width between two kit widths} {
    error_of {atilay::res_poly w 1.415}
} {res_poly: w = 1.415 is not a kit width (allowed: 0.35 0.69 1.41 2.85 5.73)}

test res_poly_w_under {a width just under the narrowest kit width} {
    error_of {atilay::res_poly w 0.345}
} {res_poly: w = 0.345 is not a kit width (allowed: 0.35 0.69 1.41 2.85 5.73)}

test res_poly_w_over {a width just over the widest kit width} {
    error_of {atilay::res_poly w 5.735}
} {res_poly: w = 5.735 is not a kit width (allowed: 0.35 0.69 1.41 2.85 5.73)}

test res_poly_w_off_grid {a width off the grid} {
    error_of {atilay::res_poly w 1.412}
} {res_poly: w = 1.412 is not a kit width (allowed: 0.35 0.69 1.41 2.85 5.73)}

test res_poly_w_kit {every kit width is taken, however written} {
    set taken {}
    foreach w {0.35 0.690 1.41 2.85 5.73} {
        lappend taken [dict get [atilay::res_poly_params [list w $w]] w]
    }
    set taken
} {0.35 0.69 1.41 2.85 5.73}

test res_poly_w_text {a width that is not a number} {
    error_of {atilay::res_poly w wide}
} {res_poly: w = "wide" is not a decimal number}

test res_poly_l_under {l just under the drawn body's P+ poly.1a} {
    error_of {atilay::res_poly l 0.505}
} {res_poly: l = 0.505 is under 0.51 (P+ poly.1a on the drawn body, 0.35 + 0.16)}

test res_poly_l_at {l at its minimum} {
    dict get [atilay::res_poly_params {l 0.51}] l
} 0.51

test res_poly_l_over {l just over the builder's length} {
    error_of {atilay::res_poly l 500.005}
} {res_poly: l = 500.005 is over 500.0 (res_high_po l kept by the builder)}

test res_poly_l_off_grid {l off the manufacturing grid} {
    error_of {atilay::res_poly l 6.362}
} {res_poly: l = 6.362 is off the 0.005 um grid}

test res_poly_l_text {l that is not a number} {
    error_of {atilay::res_poly l long}
} {res_poly: l = "long" is not a decimal number}

test res_poly_segments_zero {no segment} {
    error_of {atilay::res_poly segments 0}
} {res_poly: segments = 0 is under 1}

test res_poly_segments_over {one segment past the builder's count} {
    error_of {atilay::res_poly segments 65}
} {res_poly: segments = 65 is over 64}

test res_poly_segments_fraction {a fractional segment count} {
    error_of {atilay::res_poly segments 1.5}
} {res_poly: segments = "1.5" is not a whole number}

test res_poly_strings_zero {no string} {
    error_of {atilay::res_poly strings 0}
} {res_poly: strings = 0 is under 1}

test res_poly_strings_over {one string past the builder's count} {
    error_of {atilay::res_poly strings 17}
} {res_poly: strings = 17 is over 16}

test res_poly_strings_text {a string count that is not a number} {
    error_of {atilay::res_poly strings four}
} {res_poly: strings = "four" is not a whole number}

# ------------------------------------------------------------------------------
# Garbled parameter lists
# ------------------------------------------------------------------------------

test res_poly_odd_list {a name without its value} {
    error_of {atilay::res_poly w 1.41 l}
} {res_poly: parameter list "w 1.41 l" has a name without a value}

test res_poly_unknown {a misspelt parameter} {
    error_of {atilay::res_poly width 1.41}
} {res_poly: unknown parameter "width" (known: w l segments strings bus name)}

test res_poly_not_list {a parameter list with an open brace} {
    error_of {atilay::res_poly_params "w \{1.41"}
} {res_poly: parameter list is not a Tcl list}

test res_poly_bad_name {a cell name that Magic and SPICE cannot share} {
    error_of {atilay::res_poly name {res poly}}
} {res_poly: name = "res poly" is not a cell or net name}

test res_poly_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::res_poly l 0.505 name rejected_res}
    expr {"rejected_res" in [cellname list allcells]}
} 0

test res_poly_default_name {the name follows the size} {
    dict get [atilay::res_poly_params {w 1.41 l 6.36 strings 4}] name
} res_poly_w1p41_l6p36_s1_p4

test res_poly_name_third_decimal {a length on the grid keeps its third decimal} {
    dict get [atilay::res_poly_params {w 5.73 l 6.365 segments 2}] name
} res_poly_w5p73_l6p365_s2_p1

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test res_poly_ports_odd {an odd series count ends on a met1 bus at the top} {
    atilay::res_poly w 0.35 l 0.51 segments 3 strings 2 name t_res_odd
    port_layers t_res_odd
} {{R0 metal1} {R1 metal1} {B metal1}}

test res_poly_ports_even {an even series count ends on a met2 band} {
    atilay::res_poly w 0.69 l 1.0 segments 2 strings 3 name t_res_even
    port_layers t_res_even
} {{R0 metal1} {R1 metal2} {B metal1}}

test res_poly_devices {one kit device per segment and the two dummies} {
    set text [netlist_text t_res_odd]
    list [regexp -all {\nXR\d+ \S+ \S+ B sky130_fd_pr__res_high_po_0p35 l=0.51} $text] \
        [regexp -all {\nXR\d+ B B B } $text] \
        [regexp -all {\nXR\d+ R0 } $text] [regexp -all {\nXR\d+ \S+ R1 } $text]
} {8 2 2 2}

test res_poly_series {a string runs R0 to R1 through its own nodes} {
    set text [netlist_text t_res_odd]
    regexp -all {\nXR1 R0 n1 B [^\n]*\nXR2 n1 n2 B [^\n]*\nXR3 n2 R1 B } $text
} 1

test res_poly_report {the value stands in the report and the netlist header} {
    set value [figures::value build/test/report/t_res_even.rpt r_ohm]
    regexp {value r_ohm = ([0-9.]+)} [netlist_text t_res_even] -> header
    list [expr {$value > 0}] [expr {$header == $value}]
} {1 1}

# w 0.69: two mcon across and six along each head, and under the met2 band
# two via1 across and six along each R1 lead. Magic's output of the band
# must hold the three leads' vias.
test res_poly_rows {current rows of three strings of two segments} {
    set rows {}
    foreach line [figures::read_lines build/test/report/t_res_even.rpt] {
        if {[regexp {^(conductor|cuts)_} $line]} {
            lappend rows $line
        }
    }
    set g [atilay::res_poly_geometry [atilay::res_poly_params {w 0.69 l 1.0 segments 2 strings 3}]]
    set band [cif_cuts t_res_even VIA1 {*}[dict get $g r1_bus]]
    list $band [join $rows \n]
} {36 {conductor_r0_bus = met1 2.000 R0 1
conductor_r0_lead = met1 0.690 R0 1/3
cuts_r0_head = mcon 12 R0 1/3
conductor_jumper = met1 2.190 R0 1/3
conductor_r1_bus = met2 2.000 R1 1
conductor_r1_lead = met1 0.690 R1 1/3
cuts_r1_head = mcon 12 R1 1/3
cuts_r1_via = via 12 R1 1/3}}

# ------------------------------------------------------------------------------
# Value against a hand calculation
# ------------------------------------------------------------------------------

# The LNA load, 4 strings of one 1.41 um segment at l 6.36 um, at tt and 27 C.
# Kit model: weff = 1.41 - 0.001 = 1.409 um; head 345.8312 / (1.409 + 0.1558)
# = 221.007 Ohm; body 325 * (6.36 + 0.247) / 1.409 * (1 - 3 * 5.14e-4
# + 9 * 1.22e-6) = 1521.638 Ohm. Cuts per head: 4 columns by 6 rows of mcon
# = 24, each stacked on xpc, so xpc and mcon add 9.3 / 24 Ohm each per head.
# Leads: the cut rows span 1.97 um, so 2.16 - 0.985 + 0.28 = 1.455 um of
# 1.41 um met1 at 0.125 Ohm/sq at each end. Buses: taps at 0.845 and 2.535 um
# either side of the centre, 1.41 um wide; per side, 0.14 um of the 2 um bus
# at half the current, the first tap over the full 4.47 um (head, lead and
# bus) from a half to a quarter, 0.28 um of bus at a quarter, the second tap
# from a quarter to nothing.
test res_poly_value_hand {value of the LNA load from the kit's numbers} {
    set head [expr {345.8312 / (1.409 + 0.1558)}]
    set body [expr {325.0 * 6.607 / 1.409 * (1 - 3 * 5.14e-4 + 9 * 1.22e-6)}]
    set cuts [expr {2 * 2 * 9.3 / 24}]
    set lead [expr {0.125 * 1.455 / 1.41}]
    set side [expr {0.125 * (0.14 * 0.25 / 2.0 + 1.41 * (0.25 + 0.125 + 0.0625) / 3 / 4.47
                             + 0.28 * 0.0625 / 2.0 + 1.41 * 0.0625 / 3 / 4.47)}]
    set hand [expr {($head + $body + $cuts + 2 * $lead) / 4 + 2 * 2 * $side}]
    set computed [dict get [atilay::res_poly_value [atilay::res_poly_params {w 1.41 l 6.36 strings 4}]] total]
    list [format %.2f $hand] [expr {abs($computed - $hand) / $hand < 1e-6}]
} {436.15 1}

test res_poly_value_parallel {four strings in parallel read a quarter of one, wiring aside} {
    set one [atilay::res_poly_value [atilay::res_poly_params {w 2.85 l 3.0 segments 3}]]
    set four [atilay::res_poly_value [atilay::res_poly_params {w 2.85 l 3.0 segments 3 strings 4}]]
    set apart {}
    foreach values [list $one $four] {
        lappend apart [expr {[dict get $values total] - [dict get $values r0_bus] - [dict get $values r1_bus]}]
    }
    format %.6f [expr {[lindex $apart 1] / [lindex $apart 0]}]
} 0.250000

# ------------------------------------------------------------------------------
# Design rules at the limits of the parameters
# ------------------------------------------------------------------------------

proc drc_errors {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    return [drc list count total]
}

test res_poly_drc_control {Magic's full rules see a resistor too short} {
    atilay::new_cell t_res_control
    atilay::rect xhrpoly 0 0 1.41 0.3
    atilay::rect xpc 0 -2.16 1.41 0
    atilay::rect xpc 0 0.3 1.41 2.46
    expr {[drc_errors t_res_control] > 0}
} 1

test res_poly_drc_sweep {no rule error at the limits of the parameters} {
    set dirty {}
    foreach {w l segments strings} {
        0.35  0.51   1   1
        0.69  0.51   2   1
        1.41  0.51   3   2
        2.85  0.51   4   3
        5.73  0.51   1   2
        5.73  2.00   2   2
        0.35  0.51  64   1
        0.35  0.51   1  16
        0.69  1.00   2  16
    } {
        set cell [atilay::res_poly w $w l $l segments $segments strings $strings]
        set count [drc_errors $cell]
        if {$count != 0} {
            lappend dirty "$cell $count"
        }
    }
    foreach {w l segments strings} {
        1.41  6.46   1   4
        0.69  0.51   2   3
    } {
        set cell [atilay::res_poly w $w l $l segments $segments strings $strings bus 3.0]
        set count [drc_errors $cell]
        if {$count != 0} {
            lappend dirty "$cell $count"
        }
    }
    set dirty
} {}

cleanupTests
