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
    error_of {atilay::mirror ratio 33}
} {mirror: ratio = 33 is over 32}

test mirror_ratio_largest {the largest ratio, as the pfet mirror of the bias has it} {
    set p [atilay::mirror_params {device p w 24.0 l 2.0 ratio 32}]
    set g [atilay::mirror_geometry $p]
    list [dict get $p name] [dict get $g fingers] [string first A [join [dict get $g pattern] {}]]
} {mirror_p_w24p00_l2p00_r32 68 16}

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
# Out-of-rule parameters of the pfet form
# ------------------------------------------------------------------------------

test mirror_device_other {a device that is neither n nor p} {
    error_of {atilay::mirror device q}
} {mirror: device = "q" is neither n nor p}

test mirror_device_model {a model name in place of the device letter} {
    error_of {atilay::mirror device pfet}
} {mirror: device = "pfet" is neither n nor p}

foreach {case arguments message} {
    w_under       {w 0.415}
        {w = 0.415 is under 0.42 (pfet_01v8 finger width, smallest binned)}
    w_over        {w 100.005}
        {w = 100.005 is over 100.0 (pfet_01v8 finger width, largest binned)}
    w_off_grid    {w 2.002}
        {w = 2.002 is off the 0.005 um grid}
    l_under       {l 0.145}
        {l = 0.145 is under 0.15 (poly.1a)}
    l_over        {l 100.005}
        {l = 100.005 is over 100.0 (pfet_01v8 length, largest binned)}
    l_off_grid    {l 1.002}
        {l = 1.002 is off the 0.005 um grid}
    ratio_zero    {ratio 0}
        {ratio = 0 is under 1}
    ratio_over    {ratio 33}
        {ratio = 33 is over 32}
    units_zero    {units 0}
        {units = 0 is under 1}
    units_over    {units 9}
        {units = 9 is over 8}
    dummies_zero  {dummies 0}
        {dummies = 0 is under 1}
    dummies_over  {dummies 5}
        {dummies = 5 is over 4}
    fingers_over  {units 8 ratio 15}
        {units = 8 and ratio = 15 give 258 fingers, over 256}
    strap_under   {strap 0.255}
        {strap = 0.255 is under 0.26 (met1 gate strap one via1 tile wide, kept by the builder)}
    bus_under     {bus 0.255}
        {bus = 0.255 is under 0.26 (met2 bus one via1 tile wide, kept by the builder)}
    ring_under    {ring 0.265}
        {ring = 0.265 is under 0.27 (diff/tap.3)}
    ring_over     {ring 20.005}
        {ring = 20.005 is over 20.0}
    name_bad      {name {mirror p}}
        {name = "mirror p" is not a cell or net name}
} {
    test mirror_p_$case "pfet form: $case" {
        error_of [list atilay::mirror device p {*}$arguments]
    } "mirror: $message"
}

# ------------------------------------------------------------------------------
# Garbled parameter lists
# ------------------------------------------------------------------------------

test mirror_odd_list {a name without its value} {
    error_of {atilay::mirror ratio 4 l}
} {mirror: parameter list "ratio 4 l" has a name without a value}

test mirror_unknown {a misspelt parameter} {
    error_of {atilay::mirror gain 4}
} {mirror: unknown parameter "gain" (known: device w l ratio units dummies name strap bus ring)}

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

# In the 1:4 row the input column carries both input fingers, each output
# column two of the eight output fingers, and each inner source column two of
# the ten active fingers. w 2.0 gives 5 via1, 5 mcon and 6 licon a column.
test mirror_rows {current rows of the 1:4 mirror} {
    atilay::mirror ratio 4 name t_mirror_rows
    set rows {}
    foreach line [figures::read_lines build/test/report/t_mirror_rows.rpt] {
        if {[regexp {^(conductor|cuts)_} $line]} {
            lappend rows $line
        }
    }
    join $rows \n
} {conductor_in_strap = met1 0.500 IN 1
conductor_in_column = met1 0.260 IN 1
cuts_in_mcon = mcon 5 IN 1
cuts_in_licon = licon 6 IN 1
conductor_out_bus = met2 0.600 OUT 1
conductor_out_column = met2 0.260 OUT 1/4
cuts_out_via = via 5 OUT 1/4
cuts_out_mcon = mcon 5 OUT 1/4
cuts_out_licon = licon 6 OUT 1/4
conductor_source_bus = met2 0.600 S 1
conductor_source_column = met2 0.260 S 1/5
cuts_source_via = via 5 S 1/5
cuts_source_mcon = mcon 5 S 1/5
cuts_source_licon = licon 6 S 1/5}

# ------------------------------------------------------------------------------
# pfet form
# ------------------------------------------------------------------------------

test mirror_p_name {the pfet form is named apart from the nfet form} {
    list [dict get [atilay::mirror_params {device p ratio 8}] name] \
        [dict get [atilay::mirror_params {ratio 8}] name] \
        [dict get [atilay::mirror_params {device p ratio 2 units 3}] name]
} {mirror_p_w2p00_l1p00_r8 mirror_n_w2p00_l1p00_r8 mirror_p_w2p00_l1p00_r2_u3}

test mirror_p_ports {pfet ports in the order of the nfet form, each on metal} {
    atilay::mirror device p w 0.42 l 0.15 ratio 1 name t_mirror_p_min
    set ports {}
    foreach entry [atilay::cell_ports t_mirror_p_min] {
        lappend ports [lrange $entry 0 1]
    }
    set ports
} {{IN metal1} {OUT metal2} {S metal2} {B metal1}}

test mirror_p_netlist {every pfet finger written once, its body on B} {
    atilay::mirror device p ratio 3 units 2 dummies 2 name t_mirror_p_netlist
    set text [join [figures::read_lines build/test/netlist/t_mirror_p_netlist.spice] \n]
    list [regexp -all {\nXF\d+ IN IN S B sky130_fd_pr__pfet_01v8 w=2.0 l=1.0} $text] \
        [regexp -all {\nXF\d+ OUT IN S B sky130_fd_pr__pfet_01v8 w=2.0 l=1.0} $text] \
        [regexp -all {\nXD\d+ S S S B sky130_fd_pr__pfet_01v8 w=2.0 l=1.0} $text] \
        [regexp -all {\nX} $text] [regexp -all {nfet} $text] \
        [regexp {\n\.subckt t_mirror_p_netlist IN OUT S B\n} $text] \
        [figures::value build/test/report/t_mirror_p_netlist.rpt fingers]
} {4 12 4 20 0 1 20.0}

# The strap's poly contacts stand 0.235 um off the p-diffusion (licon.9 +
# psdm.5a) against 0.21 um in the nfet form, so the met1 strap ends 0.705 um
# past the diffusion and the met2 buses 1.305 um. The ring lies 0.3 um
# further out, 0.41 um wide, inside 0.18 um of n-well (diff/tap.10). The
# 1:1 row is 7.97 um long.
test mirror_p_well_box {n-well of the 1:1 pfet mirror from the rules} {
    set geometry [atilay::mirror_geometry [atilay::mirror_params {device p ratio 1}]]
    list [format %.3f [dict get $geometry cut_row]] \
        [lmap value [dict get $geometry well_box] {format %.3f $value}]
} {0.235 {-0.890 -2.195 8.860 4.195}}

test mirror_n_no_well {the nfet form draws no n-well} {
    atilay::mirror ratio 1 name t_mirror_n_well
    list [dict get [atilay::mirror_geometry [atilay::mirror_params {ratio 1}]] well_box] \
        [mag_rects t_mirror_n_well nwell] [mag_rects t_mirror_n_well nsubdiff] \
        [expr {[llength [mag_rects t_mirror_n_well psubdiff]] > 0}]
} {{} {} {} 1}

# Area of a list of rectangles that do not overlap, as Magic saves them.
proc rect_area {rects} {
    set area 0.0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $area
}

proc inside_by {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer ox1 oy1 ox2 oy2
    return [expr {min($x1 - $ox1, $y1 - $oy1, $ox2 - $x2, $oy2 - $y2)}]
}

test mirror_p_ring {a closed n-tap ring round the diffusion, the well round both} {
    set cell [atilay::mirror device p ratio 4 units 2 name t_mirror_p_ring]
    set geometry [atilay::mirror_geometry [atilay::mirror_params {device p ratio 4 units 2}]]
    lassign [dict get $geometry ring_box] x1 y1 x2 y2
    set width [atilay::rule ring_width]
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    set tap [concat [mag_rects $cell nsubdiff] [mag_rects $cell nsubdiffcont]]
    set diffusion [extent [concat [mag_rects $cell pdiff] [mag_rects $cell pdiffc] [mag_rects $cell pmos]]]
    set well [mag_rects $cell nwell]

    # the tap tiles exactly the band between the ring box and its outer edge
    set intruding 0
    foreach rect $tap {
        lassign $rect rx1 ry1 rx2 ry2
        if {$rx1 < $x2 - 1e-6 && $rx2 > $x1 + 1e-6 && $ry1 < $y2 - 1e-6 && $ry2 > $y1 + 1e-6} {
            incr intruding
        }
    }
    set band [expr {($x2 - $x1 + 2 * $width) * ($y2 - $y1 + 2 * $width) - ($x2 - $x1) * ($y2 - $y1)}]

    list [expr {[extent $tap] eq [lmap value $outer {format %.3f $value}]}] $intruding \
        [expr {abs([rect_area $tap] - $band) < 1e-6}] \
        [llength $well] \
        [expr {[inside_by $diffusion [lindex $well 0]] >= [atilay::rule pdiff_nwell_encl] - 1e-9}] \
        [expr {[inside_by [extent $tap] [lindex $well 0]] >= [atilay::rule ntap_nwell_encl] - 1e-9}] \
        [expr {[inside_by $diffusion [dict get $geometry ring_box]] >= [atilay::rule diff_tap_space] - 1e-9}] \
        [llength [mag_rects $cell psubdiff]] [llength [mag_rects $cell ndiff]]
} {1 0 1 1 1 1 1 0 0}

test mirror_p_ring_label {the n-tap ring carries the body port B} {
    set geometry [atilay::mirror_geometry [atilay::mirror_params {device p ratio 4 units 2}]]
    lassign [dict get $geometry ring_box] x1 y1 x2 y2
    set width [atilay::rule ring_width]
    set bottom [list $x1 [expr {$y1 - $width}] $x2 $y1]
    set label [lindex [atilay::cell_ports t_mirror_p_ring] end]
    list [lindex $label 0] [lindex $label 1] \
        [expr {[lmap value [lrange $label 2 end] {format %.3f $value}] eq [lmap value $bottom {format %.3f $value}]}]
} {B metal1 1}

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

test mirror_p_drc {no rule error in the pfet form, smallest and built sizes} {
    set dirty {}
    foreach {w l ratio units dummies} {
        0.42  0.15  1   1  1
        0.42  0.15  3   2  2
        2.00  1.00  8   1  1
    } {
        set cell [atilay::mirror device p w $w l $l ratio $ratio units $units dummies $dummies]
        set count [drc_errors $cell]
        if {$count != 0} {
            lappend dirty "$cell $count"
        }
    }
    set dirty
} {}

cleanupTests
