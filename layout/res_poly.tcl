# ==============================================================================
# res_poly.tcl : res_high_po serpentine of straight unit segments
# ==============================================================================

namespace eval atilay::res_poly_impl {
    variable defaults {
        w           1.41
        l           6.36
        segments    1
        strings     1
        bus         2.0
        name        ""
    }
    variable widths {0.35 0.69 1.41 2.85 5.73}
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

proc atilay::res_poly_params {arglist} {
    set p [params res_poly $res_poly_impl::defaults $arglist]
    set p [normalise res_poly $p {w l bus} {segments strings}]
    dict with p {}

    set kit ""
    foreach width $res_poly_impl::widths {
        if {abs($w - $width) < 1e-6} {
            set kit $width
        }
    }
    if {$kit eq ""} {
        error "res_poly: w = $w is not a kit width (allowed: $res_poly_impl::widths)"
    }
    dict set p w $kit
    check_number res_poly l $l res_l_min res_l_max
    check_grid   res_poly l $l
    check_count  res_poly segments $segments 1 [rule res_segments_max]
    check_count  res_poly strings $strings 1 [rule res_strings_max]

    # met1 end buses from the drawn 2 um up to the wide-metal width
    check_number res_poly bus $bus 2.0 wide_metal
    check_grid   res_poly bus $bus
    if {$name eq ""} {
        dict set p name [res_poly_name $kit $l $segments $strings][extra_tag $p \
            $res_poly_impl::defaults {bus}]
    }
    check_name res_poly name [dict get $p name]
    return $p
}

# Two decimals of l, or three where the grid needs them.
proc atilay::res_poly_name {w l segments strings} {
    set length [format %.3f $l]
    if {[string index $length end] eq "0"} {
        set length [string range $length 0 end-1]
    }
    set tag [string map {. p} "w[format %.2f $w]_l$length"]
    return "res_poly_${tag}_s${segments}_p$strings"
}

# Kit subcircuit of a width, under the name that Magic extracts.
proc atilay::res_poly_model {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Segments run along y, side by side along x; the first and the last are the
# dummies. The body spans y 0 to body, the heads lie below and above it.
proc atilay::res_poly_geometry {p} {
    dict with p {}
    set head [rule res_head]
    set body [expr {$l - [rule res_l_delta]}]
    set gap [expr {max([rule res_space], [rule m1_wide_space])}]
    set pitch [expr {$w + $gap}]
    set count [expr {$segments * $strings + 2}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$i * $pitch}]
    }

    # cuts of one head
    set mcon [rule mcon_size]
    set step [expr {$mcon + [rule mcon_space]}]
    set cols [expr {int(floor(($w - 2 * [rule m1_mcon_end] + [rule mcon_space]) / $step + 1e-9))}]
    set rows [expr {int(floor(($head - [rule m1_mcon_encl] + [rule mcon_space]) / $step + 1e-9))}]
    set cut_len [expr {$rows * $step - [rule mcon_space]}]

    # string k holds segments k*S+1 .. k*S+S and enters at the bottom
    set starts {}
    set ends {}
    for {set k 0} {$k < $strings} {incr k} {
        lappend starts [expr {$k * $segments + 1}]
        lappend ends [expr {$k * $segments + $segments}]
    }
    set bottom [expr {-$head}]
    set top [expr {$body + $head}]
    set r0_x1 [lindex $xs [lindex $starts 0]]
    set r0_x2 [expr {[lindex $xs [lindex $starts end]] + $w}]
    set r1_x1 [lindex $xs [lindex $ends 0]]
    set r1_x2 [expr {[lindex $xs [lindex $ends end]] + $w}]

    # An odd count ends at the top, on a met1 bus above. An even count ends
    # at the bottom, where a met2 band under the head row takes R1 through
    # via1 on its own leads and the R0 leads pass beneath it to the bus.
    if {$segments % 2} {
        set r1_side top
        set r1_bus [list $r1_x1 [expr {$top + $gap}] $r1_x2 [expr {$top + $gap + $bus}]]
        set r1_layer metal1
        set r0_top [expr {$bottom - $gap}]
    } else {
        set r1_side bottom
        set r1_bus [list $r1_x1 [expr {$bottom - $gap - $bus}] $r1_x2 [expr {$bottom - $gap}]]
        set r1_layer metal2
        set r0_top [expr {$bottom - 2 * $gap - $bus}]
    }
    set r0_bus [list $r0_x1 [expr {$r0_top - $bus}] $r0_x2 $r0_top]

    # ring clear of the resistor (poly.9) and of the buses
    set clear [rule res_diff_space]
    set m1_clear [rule m1_wide_space]
    set y1 [expr {min($bottom - $clear, [lindex $r0_bus 1] - $m1_clear)}]
    set y2 [expr {$top + $clear}]
    if {$r1_side eq "top"} {
        set y2 [expr {max($y2, [lindex $r1_bus 3] + $m1_clear)}]
    }
    set ring_box [list [expr {-$clear}] $y1 [expr {[lindex $xs end] + $w + $clear}] $y2]

    return [dict create head $head body $body gap $gap pitch $pitch bus $bus \
        count $count xs $xs cols $cols rows $rows cut_len $cut_len \
        starts $starts ends $ends bottom $bottom top $top \
        r0_bus $r0_bus r1_bus $r1_bus r1_side $r1_side r1_layer $r1_layer \
        ring_box $ring_box]
}

# ------------------------------------------------------------------------------
# Value
# ------------------------------------------------------------------------------

# Terms of the value at tt and 27 C, in Ohm. Head and body follow the kit's
# model, the rest Magic's extraction. Magic reads each mcon over xpc as one
# stacked cut and gives both of its steps, xpc to li and li to met1, the mcon
# value; the 152 Ohm of xpc applies only to bare xpc, off the current path.
proc atilay::res_poly_value {p} {
    set g [res_poly_geometry $p]
    dict with p {}
    dict with g {}
    set rsh [rule rsh_m1]

    # kit model per segment
    set weff [expr {$w + [rule res_dw] - [rule res_dw_narrow] * max([rule res_w_narrow] - $w, 0.0)}]
    set r_head [expr {[rule res_rhead_ps] / ($weff + [rule res_head_dw])}]
    set dt [expr {[rule res_temp] - [rule res_tnom]}]
    set tc [expr {1.0 + [rule res_tc1] * $dt + [rule res_tc2] * $dt * $dt}]
    set r_body [expr {[rule res_rsh_high_po] * ($l + [rule res_dl]) / $weff * $tc}]

    # cuts per head
    set cuts [expr {$cols * $rows}]
    set r_xpc [expr {[rule r_mcon] / $cuts}]
    set r_mcon [expr {[rule r_mcon] / $cuts}]
    set segment [expr {$r_head + $r_body + 2 * ($r_xpc + $r_mcon)}]

    # met1 from the cut centre of one head to the next, or to a bus
    set jumper [expr {$rsh * $pitch / ($head + [rule m1_mcon_encl])}]
    set lead [expr {$head - $cut_len / 2.0 + $gap}]
    set r0_lead [expr {$rsh * ($lead + ($r1_side eq "top" ? 0.0 : $gap + $bus)) / $w}]
    set r1_lead [expr {$rsh * ($lead + ($r1_side eq "top" ? 0.0 : $bus / 2.0)) / $w}]
    set r_via 0.0
    if {$r1_side eq "bottom"} {
        set vias [res_poly_vias $w $bus]
        set r_via [expr {[rule r_via] / $vias}]
    }

    # buses, fed at their centres, each lead carrying 1/strings of the current
    set r0_taps {}
    foreach i $starts {
        lappend r0_taps [expr {[lindex $xs $i] + $w / 2.0}]
    }
    set r1_taps {}
    foreach i $ends {
        lappend r1_taps [expr {[lindex $xs $i] + $w / 2.0}]
    }
    set full [expr {$head + [rule m1_mcon_encl] + $gap + $bus + ($r1_side eq "top" ? 0.0 : $gap + $bus)}]
    set r0_bus_ohm [res_poly_bus $r0_taps $w $rsh $full $bus]
    if {$r1_side eq "top"} {
        set full [expr {$head + [rule m1_mcon_encl] + $gap + $bus}]
        set r1_bus_ohm [res_poly_bus $r1_taps $w $rsh $full $bus]
    } else {
        set r1_bus_ohm [res_poly_bus $r1_taps $w [rule rsh_m2] $bus $bus]
    }

    set string_ohm [expr {$segments * $segment + ($segments - 1) * $jumper + $r0_lead + $r1_lead + $r_via}]
    set total [expr {$string_ohm / $strings + $r0_bus_ohm + $r1_bus_ohm}]
    return [dict create total $total segment $segment head $r_head body $r_body \
        xpc $r_xpc mcon $r_mcon cuts $cuts jumper $jumper r0_lead $r0_lead r1_lead $r1_lead \
        via $r_via r0_bus $r0_bus_ohm r1_bus $r1_bus_ohm]
}

# Resistance of a bus fed at its centre, each tap taking an equal share of
# the current spread evenly over its own width w. Within a tap the bus
# conducts together with its lead and head metal (height full), elsewhere
# alone (height bus). Each piece counts the integral of the current squared.
proc atilay::res_poly_bus {taps w sheet full bus} {
    set count [llength $taps]
    set centre [expr {([lindex $taps 0] + [lindex $taps end]) / 2.0}]
    set half [expr {$w / 2.0}]
    set total 0.0
    foreach side {-1 1} {
        set spans {}
        set points {0.0}
        foreach x $taps {
            set u [expr {$side * ($x - $centre)}]
            lappend spans [list [expr {$u - $half}] [expr {$u + $half}]]
            foreach edge [lindex $spans end] {
                if {$edge > 0.0} {
                    lappend points $edge
                }
            }
        }
        set points [lsort -real -unique $points]
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            set mid [expr {($from + $to) / 2.0}]
            set height $bus
            set current_from 0.0
            set current_to 0.0
            foreach span $spans {
                lassign $span lo hi
                if {$mid > $lo && $mid < $hi} {
                    set height $full
                }
                foreach u [list $from $to] name {current_from current_to} {
                    set beyond [expr {min(max(($hi - $u) / $w, 0.0), 1.0)}]
                    set $name [expr {[set $name] + $beyond / $count}]
                }
            }
            set squares [expr {$current_from * $current_from + $current_from * $current_to \
                + $current_to * $current_to}]
            set total [expr {$total + $sheet * ($to - $from) / $height * $squares / 3.0}]
        }
    }
    return $total
}

# via1 cuts on one lead, as Magic's contact array counts them
proc atilay::res_poly_vias {w bus} {
    set inset [expr {[rule m1_via_end] - [rule m1_via_encl]}]
    set size [rule via_size]
    set space [rule via_space]
    set border [rule m1_via_encl]
    set across [expr {int(floor(($w - 2 * $inset - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    set along [expr {int(floor(($bus - 2 * $inset - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    return [expr {$across * $along}]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# One segment at x: body, and two heads under stacked mcon and met1. The cut
# rows start at the body edge, because with bare xpc between cuts and body
# Magic's extraction adds li from the body edge to the middle of the head.
proc atilay::res_poly_segment {x w g} {
    dict with g {}
    set mcon [rule mcon_size]
    set space [rule mcon_space]
    set over [rule m1_mcon_encl]
    set x2 [expr {$x + $w}]
    set from [expr {$x + [rule m1_mcon_end]}]
    set to [expr {$x2 - [rule m1_mcon_end]}]

    rect xhrpoly $x 0 $x2 $body
    rect xpc $x $bottom $x2 0
    rect xpc $x $body $x2 $top
    for {set r 0} {$r < $rows} {incr r} {
        set offset [expr {$r * ($mcon + $space)}]
        contact_row mcon x $from $to [expr {-$mcon - $offset}] $mcon $space
        contact_row mcon x $from $to [expr {$body + $offset}] $mcon $space
    }
    rect metal1 $x $bottom $x2 $over
    rect metal1 $x [expr {$body - $over}] $x2 $top
}

proc atilay::res_poly {args} {
    set p [res_poly_params $args]
    set g [res_poly_geometry $p]
    set r [res_poly_value $p]
    dict with p {}
    dict with g {}
    set over [rule m1_mcon_encl]

    new_cell $name

    foreach x $xs {
        res_poly_segment $x $w $g
    }

    # jumpers, top first, then bottom, alternating along each string
    foreach first $starts {
        for {set j 0} {$j < $segments - 1} {incr j} {
            set x [lindex $xs [expr {$first + $j}]]
            if {$j % 2 == 0} {
                rect metal1 $x [expr {$body - $over}] [expr {$x + $pitch + $w}] $top
            } else {
                rect metal1 $x $bottom [expr {$x + $pitch + $w}] $over
            }
        }
    }

    # R0 leads down to the bus
    lassign $r0_bus -> r0_y1 -> r0_y2
    rect metal1 {*}$r0_bus
    foreach i $starts {
        set x [lindex $xs $i]
        rect metal1 $x $r0_y2 [expr {$x + $w}] $bottom
    }

    # R1 leads up to a met1 bus, or down to a met2 band through via1
    lassign $r1_bus -> r1_y1 -> r1_y2
    if {$r1_side eq "top"} {
        rect metal1 {*}$r1_bus
        foreach i $ends {
            set x [lindex $xs $i]
            rect metal1 $x $top [expr {$x + $w}] $r1_y1
        }
    } else {
        set inset [expr {[rule m1_via_end] - [rule m1_via_encl]}]
        foreach i $ends {
            set x [lindex $xs $i]
            rect metal1 $x $r1_y1 [expr {$x + $w}] $bottom
            rect via1 [expr {$x + $inset}] [expr {$r1_y1 + $inset}] \
                [expr {$x + $w - $inset}] [expr {$r1_y2 - $inset}]
        }
        rect metal2 {*}$r1_bus
    }

    # dummies tied to the ring at both heads
    lassign $ring_box rx1 ry1 rx2 ry2
    set last [expr {[lindex $xs end] + $w}]
    foreach {lo hi} [list $bottom $over [expr {$body - $over}] $top] {
        rect metal1 $rx1 $lo 0.0 $hi
        rect metal1 $last $lo $rx2 $hi
    }

    # own body ring
    set rw [rule ring_width]
    tap_ring {*}$ring_box $rw

    # ports
    pin R0 metal1 {*}$r0_bus
    pin R1 $r1_layer {*}$r1_bus
    pin B metal1 $rx1 [expr {$ry1 - $rw}] $rx2 $ry1

    save_cell $name
    res_poly_views $p $g $r
    return $name
}

# ------------------------------------------------------------------------------
# Netlist and report
# ------------------------------------------------------------------------------

proc atilay::res_poly_netlist {p g r} {
    dict with p {}
    set model [res_poly_model $w]
    set total [format %.3f [dict get $r total]]
    set text "* $name : res_high_po, $strings x $segments segments of [fmt $w] um, l [fmt $l] um\n"
    append text "* value r_ohm = $total at tt and 27 C (atilay::res_poly, kit model and extraction terms)\n"
    dict for {key value} $r {
        if {$key ni {total cuts}} {
            append text "*   r_${key}_ohm = [format %.4f $value]\n"
        }
    }
    append text ".subckt $name R0 R1 B\n"
    set index 0
    foreach first [dict get $g starts] {
        set from R0
        for {set j 0} {$j < $segments} {incr j} {
            set to [expr {$j == $segments - 1 ? "R1" : "n[expr {$first + $j}]"}]
            append text "XR[incr index] $from $to B $model l=$l\n"
            set from $to
        }
    }
    append text "XR[incr index] B B B $model l=$l\n"
    append text "XR[incr index] B B B $model l=$l\n"
    append text ".ends $name\n"
    return $text
}

proc atilay::res_poly_views {p g r} {
    dict with p {}
    set total [format %.3f [dict get $r total]]
    write_netlist $name [list atilay::res_poly_netlist $p $g $r]

    set figures [list cell $name w_um $w l_um $l segments $segments strings $strings \
        r_ohm $total head_cuts [dict get $r cuts]]
    dict for {key value} $r {
        if {$key ni {total cuts}} {
            lappend figures r_${key}_ohm [format %.4f $value]
        }
    }
    lappend figures {*}[res_poly_conductors $p $g]
    write_report $name $figures
}

# Each string carries 1/strings of the current through its leads, heads and
# jumpers. The buses are taken as fed from one end, so each carries the
# whole current across its height. The xpc under the mcon of a head is
# Magic's licon slot array, which has no kit figure and is not listed.
proc atilay::res_poly_conductors {p g} {
    dict with p {}
    set bus [dict get $g bus]
    set part [share 1 $strings]
    set cuts [expr {[dict get $g cols] * [dict get $g rows]}]
    set r1_layer [dict get {metal1 met1 metal2 met2} [dict get $g r1_layer]]

    set rows {}
    lappend rows {*}[conductor_row r0_bus met1 $bus R0 1]
    lappend rows {*}[conductor_row r0_lead met1 $w R0 $part]
    lappend rows {*}[cuts_row r0_head mcon $cuts R0 $part]
    if {$segments > 1} {
        set jumper [expr {[dict get $g head] + [rule m1_mcon_encl]}]
        lappend rows {*}[conductor_row jumper met1 $jumper R0 $part]
    }
    lappend rows {*}[conductor_row r1_bus $r1_layer $bus R1 1]
    lappend rows {*}[conductor_row r1_lead met1 $w R1 $part]
    lappend rows {*}[cuts_row r1_head mcon $cuts R1 $part]
    if {[dict get $g r1_side] eq "bottom"} {
        lappend rows {*}[cuts_row r1_via via [res_poly_vias $w $bus] R1 $part]
    }
    return $rows
}
