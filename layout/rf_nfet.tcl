# ==============================================================================
# rf_nfet.tcl : multi-finger nfet_01v8 with gates strapped at both ends
# ==============================================================================

namespace eval atilay::rf_nfet_impl {
    variable defaults {
        w       2.0
        l       0.15
        nf      16
        name    ""
        strap   0.5
        bus     0.6
        ring    0.3
    }
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

proc atilay::rf_nfet_params {arglist} {
    set p [params rf_nfet $rf_nfet_impl::defaults $arglist]
    set p [normalise rf_nfet $p {w l strap bus ring} {nf}]
    dict with p {}

    check_finger_row rf_nfet $p
    check_count  rf_nfet nf $nf 1 [rule nf_max]
    if {$name eq ""} {
        dict set p name [rf_nfet_name $w $l $nf][extra_tag $p $rf_nfet_impl::defaults {strap bus ring}]
    }
    check_name rf_nfet name [dict get $p name]

    # every finger within the latch-up reach of the own ring
    set g [rf_nfet_geometry $p]
    check_latchup rf_nfet $p {w l nf strap bus ring} \
        [list [list 0.0 0.0 [dict get $g xd] $w]] [dict get $g ring_box] n
    return $p
}

proc atilay::rf_nfet_name {w l nf} {
    set tag "w[size_tag $w]_l[size_tag $l]"
    return "rf_nfet_${tag}_nf$nf"
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Every position the drawing and the gate resistance need, in um. Fingers
# run along y; diffusion spans x 0..xd and y 0..w.
proc atilay::rf_nfet_geometry {p} {
    dict with p {}
    set row [finger_row $w $l $nf]
    dict with row {}
    set licon [rule licon_size]
    set pitch_cut [expr {[rule mcon_size] + [rule mcon_space]}]

    # gate straps: stacked licon and mcon at the mcon pitch
    set strap_x1 $sd_out
    set strap_x2 [expr {$xd - $sd_out}]
    set shortfall [expr {$licon + 2 * [rule poly_licon_encl] - ($strap_x2 - $strap_x1)}]
    if {$shortfall > 0} {
        set strap_x1 [expr {$strap_x1 - [snap_up [expr {$shortfall / 2.0}]]}]
        set strap_x2 [expr {$xd - $strap_x1}]
    }
    set cut_from [expr {$strap_x1 + [rule poly_licon_encl]}]
    set cut_to [expr {$strap_x2 - [rule poly_licon_encl]}]
    set cuts [expr {int(floor(($cut_to - $cut_from + [rule mcon_space]) / $pitch_cut + 1e-9))}]
    set cut_row [expr {[rule poly_endcap] + [rule poly_licon_end]}]
    set poly_strap [expr {$cut_row + $licon + [rule poly_licon_end]}]
    set m1_strap [expr {$cut_row - [rule m1_mcon_encl]}]
    set bar_gap [expr {$half_m1 + [rule bar_gap]}]
    set bar_x1 [expr {[lindex $centres 0] - $bar_gap - $strap}]
    set bar_x2 [expr {[lindex $centres end] + $bar_gap + $strap}]
    set reach [expr {$m1_strap + $strap}]

    set box [list $bar_x1 [expr {-$reach - $bus}] $bar_x2 [expr {$w + $reach + $bus}]]
    set ring_box [list [expr {[lindex $box 0] - $ring}] [expr {[lindex $box 1] - $ring}] \
                       [expr {[lindex $box 2] + $ring}] [expr {[lindex $box 3] + $ring}]]

    return [dict merge $row [dict create \
        strap_x1 $strap_x1 strap_x2 $strap_x2 cut_from $cut_from cut_to $cut_to \
        cuts $cuts cut_row $cut_row poly_strap $poly_strap m1_strap $m1_strap \
        bar_x1 $bar_x1 bar_x2 $bar_x2 reach $reach box $box ring_box $ring_box]]
}

# ------------------------------------------------------------------------------
# Gate resistance
# ------------------------------------------------------------------------------

# Terms of the small-signal gate resistance, in Ohm. Each finger is fed at
# both ends, so its distributed poly counts R/12; each end path (endcap,
# licon, li, mcon, met1 strap) counts half, the two ends being in parallel.
# The met1 straps are fed from the labelled left bar only, so each strap
# counts a third of its resistance over the span of the fingers.
proc atilay::rf_nfet_rg {p} {
    set g [rf_nfet_geometry $p]
    dict with p {}
    set rsh_poly [rule rsh_poly]
    set cuts [dict get $g cuts]
    set span [expr {[dict get $g strap_x2] - [dict get $g strap_x1]}]
    set li_len [expr {[dict get $g cut_to] - [dict get $g cut_from] + 2 * [rule li_licon_end]}]

    set finger [expr {$rsh_poly * $w / (12.0 * $l * $nf)}]
    set endcap [expr {$rsh_poly * [rule poly_endcap] / $l / $nf}]
    set licon [expr {[rule r_licon_poly] / $cuts}]
    set li [expr {[rule rsh_li] * [rule licon_size] / 2.0 / $li_len}]
    set mcon [expr {[rule r_mcon] / $cuts}]
    set lead [expr {[dict get $g strap_x1] - [dict get $g bar_x1] - $strap}]
    set m1 [expr {[rule rsh_m1] * ($lead + $span / 3.0) / $strap}]
    set bar [expr {[rule rsh_m1] * ($w / 2.0 + [dict get $g reach] - $strap / 2.0) / $strap / 2.0}]

    set terms [dict create \
        finger  $finger \
        endcap  [expr {$endcap / 2.0}] \
        licon   [expr {$licon / 2.0}] \
        li      [expr {$li / 2.0}] \
        mcon    [expr {$mcon / 2.0}] \
        strap   [expr {$m1 / 2.0}] \
        bar     $bar]
    set total 0.0
    foreach value [dict values $terms] {
        set total [expr {$total + $value}]
    }

    # Magic's extraction ties each finger's gate to one node at its middle,
    # so the extracted network holds R/4 of each finger where the line
    # fed at both ends gives R/12.
    set lumped [expr {$total + 2.0 * $finger}]
    dict set terms total $total
    dict set terms lumped $lumped
    return $terms
}

# Drain and source diffusion of every finger as Magic extracts it: each
# column's area and whole perimeter, shared equally by the fingers beside it.
# Even columns are sources. Returns {ad as pd ps} per finger in um2 and um.
proc atilay::rf_nfet_diffusion {p} {
    dict with p {}
    set row [finger_row $w $l $nf]
    set sd_out [dict get $row sd_out]
    set sd_in [expr {[dict get $row pitch] - $l}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        set end [expr {$j == 0 || $j == $nf}]
        set width [expr {$end ? $sd_out : $sd_in}]
        set share [expr {$end ? 1.0 : 2.0}]
        lappend columns [list [expr {$width * $w / $share}] [expr {2.0 * ($width + $w) / $share}]]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lassign [lindex $columns $i] left_area left_perimeter
        lassign [lindex $columns [expr {$i + 1}]] right_area right_perimeter
        if {$i % 2 == 0} {
            lappend fingers [list $right_area $left_area $right_perimeter $left_perimeter]
        } else {
            lappend fingers [list $left_area $right_area $left_perimeter $right_perimeter]
        }
    }
    return $fingers
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc atilay::rf_nfet {args} {
    set p [rf_nfet_params $args]
    set g [rf_nfet_geometry $p]
    set rg [rf_nfet_rg $p]
    dict with p {}
    dict with g {}
    set licon [rule licon_size]
    set mcon [rule mcon_size]

    new_cell $name

    # diffusion and gate fingers
    rect ndiff 0 0 $xd $w
    foreach x $gates {
        rect poly $x [expr {-$poly_strap}] [expr {$x + $l}] [expr {$w + $poly_strap}]
    }

    # gate straps at both ends
    foreach sign {1 -1} {
        set base [expr {$sign > 0 ? $w : 0.0}]
        set edge [expr {$base + $sign * [rule poly_endcap]}]
        set far [expr {$base + $sign * $poly_strap}]
        rect poly $strap_x1 [expr {min($edge, $far)}] $strap_x2 [expr {max($edge, $far)}]
        set row [expr {$sign > 0 ? $base + $cut_row : $base - $cut_row - $licon}]
        contact_row pc x $cut_from $cut_to $row $licon [rule mcon_space]
        contact_row mcon x $cut_from $cut_to $row $mcon [rule mcon_space]
        rect locali [expr {$cut_from - [rule li_licon_end]}] $row \
            [expr {$cut_to + [rule li_licon_end]}] [expr {$row + $licon}]
        set near [expr {$base + $sign * $m1_strap}]
        set outer [expr {$base + $sign * $reach}]
        rect metal1 $bar_x1 [expr {min($near, $outer)}] $bar_x2 [expr {max($near, $outer)}]
    }
    rect metal1 $bar_x1 [expr {-$reach}] [expr {$bar_x1 + $strap}] [expr {$w + $reach}]
    rect metal1 [expr {$bar_x2 - $strap}] [expr {-$reach}] $bar_x2 [expr {$w + $reach}]

    # source and drain columns up to met2
    set sources {}
    set drains {}
    set j 0
    foreach xc $centres {
        sd_column $g $xc 1
        if {$j % 2 == 0} {
            rect metal2 [expr {$xc - $half_m1}] [expr {-$reach}] [expr {$xc + $half_m1}] $m1_col_hi
            lappend sources $xc
        } else {
            rect metal2 [expr {$xc - $half_m1}] $m1_col_lo [expr {$xc + $half_m1}] [expr {$w + $reach}]
            lappend drains $xc
        }
        incr j
    }

    # source bus below, drain bus above
    set s_x1 [expr {[lindex $sources 0] - $half_m1}]
    set s_x2 [expr {[lindex $sources end] + $half_m1}]
    set d_x1 [expr {[lindex $drains 0] - $half_m1}]
    set d_x2 [expr {[lindex $drains end] + $half_m1}]
    rect metal2 $s_x1 [expr {-$reach - $bus}] $s_x2 [expr {-$reach}]
    rect metal2 $d_x1 [expr {$w + $reach}] $d_x2 [expr {$w + $reach + $bus}]

    # own body ring
    tap_ring {*}$ring_box [rule ring_width]
    lassign $ring_box rx1 ry1 rx2 ry2
    set rw [rule ring_width]

    # ports
    pin D metal2 $d_x1 [expr {$w + $reach}] $d_x2 [expr {$w + $reach + $bus}]
    set mid [snap_up [expr {$w / 2.0 - 0.1}]]
    pin G metal1 $bar_x1 $mid [expr {$bar_x1 + $strap}] [expr {$mid + 0.2}]
    pin S metal2 $s_x1 [expr {-$reach - $bus}] $s_x2 [expr {-$reach}]
    pin B metal1 $rx1 [expr {$ry1 - $rw}] $rx2 $ry1

    save_cell $name
    rf_nfet_views $p $rg
    return $name
}

# ------------------------------------------------------------------------------
# Netlist and report
# ------------------------------------------------------------------------------

proc atilay::rf_nfet_netlist {p rg} {
    dict with p {}
    set total [format %.3f [dict get $rg total]]
    set text "* $name : nfet_01v8, $nf fingers of [fmt $w] um at [fmt $l] um\n"
    append text "* gate resistance rg_ohm = $total (atilay::rf_nfet, contacts at both ends)\n"
    append text ".subckt $name D G S B\n"
    set i 0
    foreach finger [rf_nfet_diffusion $p] {
        set diffusion [lmap key {ad as pd ps} value $finger {format %s=%.6g $key $value}]
        append text "XF[incr i] D G S B sky130_fd_pr__nfet_01v8 w=$w l=$l [join $diffusion]\n"
    }
    append text ".ends $name\n"
    return $text
}

proc atilay::rf_nfet_views {p rg} {
    dict with p {}
    set total [format %.3f [dict get $rg total]]
    write_netlist $name [list atilay::rf_nfet_netlist $p $rg]

    set figures [list cell $name w_um $w l_um $l nf $nf rg_ohm $total \
        rg_lumped_ohm [format %.3f [dict get $rg lumped]]]
    dict for {key value} $rg {
        if {$key ni {total lumped}} {
            lappend figures rg_${key}_ohm [format %.4f $value]
        }
    }
    lappend figures {*}[rf_nfet_conductors $p]
    write_report $name $figures
}

# Each bus is taken as fed from one end. A column carries the fingers on
# either side of it, so the largest share is 2/nf, or 1/nf at the ends.
proc atilay::rf_nfet_conductors {p} {
    set g [rf_nfet_geometry $p]
    dict with p {}
    set column [expr {2 * [dict get $g half_m1]}]
    set cuts [column_cuts $g]
    set rows {}
    foreach port {D S} kind {drain source} first {1 0} {
        set most 0
        for {set j $first} {$j <= $nf} {incr j 2} {
            set most [expr {max($most, ($j > 0) + ($j < $nf))}]
        }
        set part [share $most $nf]
        lappend rows {*}[conductor_row ${kind}_bus met2 $bus $port 1]
        lappend rows {*}[conductor_row ${kind}_column met2 $column $port $part]
        foreach layer {via mcon licon} {
            lappend rows {*}[cuts_row ${kind}_$layer $layer [dict get $cuts $layer] $port $part]
        }
    }
    return $rows
}
