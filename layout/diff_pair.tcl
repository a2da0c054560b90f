# ==============================================================================
# diff_pair.tcl : common-centroid nfet_01v8 differential pair
# ==============================================================================

namespace eval atilay::diff_pair_impl {
    variable defaults {
        w       2.0
        l       0.5
        units   4
        rows    2
        dummies 1
        name    ""
        strap   0.5
        bus     0.6
        ring    0.3
    }
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

proc atilay::diff_pair_params {arglist} {
    set p [params diff_pair $diff_pair_impl::defaults $arglist]
    set p [normalise diff_pair $p {w l strap bus ring} {units rows dummies}]
    dict with p {}

    check_finger_row diff_pair $p
    check_number diff_pair bus $bus stub_bus_min 20.0
    check_count  diff_pair units $units 1 64
    check_count  diff_pair rows $rows 2 16
    check_count  diff_pair dummies $dummies 1 4

    set size "diff_pair: units = $units and rows = $rows cannot be common-centroid"
    if {$rows % 2 != 0} {
        error "$size: rows must be even, so that every row has a cross-coupled partner"
    }
    if {$units % $rows != 0} {
        error "$size: units must be a multiple of rows"
    }
    set per_row [expr {$units / $rows}]
    if {$per_row % 2 != 0} {
        error "$size: $per_row units per row per device is odd, and ABBA needs an even count"
    }

    if {$name eq ""} {
        dict set p name [diff_pair_name $w $l $units $rows][extra_tag $p $diff_pair_impl::defaults {dummies strap bus ring}]
    }
    check_name diff_pair name [dict get $p name]

    # every row within the latch-up reach of the own ring
    set g [diff_pair_geometry $p]
    set diffs {}
    foreach frame [dict get $g frames] {
        lassign [diff_pair_span $frame 0.0 $w] y1 y2
        lappend diffs [list 0.0 $y1 [dict get $g xd] $y2]
    }
    check_latchup diff_pair $p {w l units rows dummies strap bus ring} \
        $diffs [dict get $g ring_box] n
    return $p
}

# Rows other than two are named, so that no two sizes share a name.
proc atilay::diff_pair_name {w l units rows} {
    set tag "w[size_tag $w]_l[size_tag $l]"
    set name "diff_pair_${tag}_u$units"
    if {$rows != 2} {
        append name "_r$rows"
    }
    return $name
}

# Units of device 1 (A) and device 2 (B), a list per row from the bottom.
# Every row repeats ABBA and the next row swaps A and B.
proc atilay::diff_pair_pattern {units rows} {
    set per_row [expr {$units / $rows}]
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        set quad [expr {$r % 2 == 0 ? {A B B A} : {B A A B}}]
        set row {}
        for {set k 0} {$k < $per_row / 2} {incr k} {
            lappend row {*}$quad
        }
        lappend pattern $row
    }
    return $pattern
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# One row in its own frame (diffusion at x 0..xd, y 0..w) with its bus
# tracks, the place of every row and the met3 trunks. Odd rows are drawn
# upside down, so that rows face in pairs across their gate buses and the
# cell maps onto itself under a half turn with device 1 and 2 exchanged.
proc atilay::diff_pair_geometry {p} {
    dict with p {}
    set pattern [diff_pair_pattern $units $rows]
    set row_units [llength [lindex $pattern 0]]
    set row_fingers [expr {2 * $row_units + 2 * $dummies}]
    set row [finger_row $w $l $row_fingers]
    dict with row {}
    set licon [rule licon_size]
    set gap [rule [expr {$bus > [rule wide_metal] ? "m2_wide_space" : "m2_space"}]]

    # column kinds: S (source), A and B (drains of device 1 and 2)
    set kinds {}
    foreach units_along $pattern {
        set row_kinds {}
        for {set j 0} {$j <= $row_fingers} {incr j} {
            set k [expr {$j - $dummies}]
            if {$k <= 0 || $k >= 2 * $row_units || $k % 2 == 0} {
                lappend row_kinds S
            } else {
                lappend row_kinds [lindex $units_along [expr {($k - 1) / 2}]]
            }
        }
        lappend kinds $row_kinds
    }

    # gate straps and pads on the gate side, one per unit
    set cut_row [expr {[rule poly_endcap] + [rule poly_licon_end]}]
    set poly_strap [expr {$cut_row + $licon + [rule poly_licon_end]}]
    set m1_strap [expr {$cut_row - [rule m1_mcon_encl]}]
    set reach [expr {$m1_strap + $strap}]

    # dummy gate pads on the other side, tied to the sources in li
    set pad_grow [snap_up [expr {max(0.0, ($licon + 2 * [rule poly_licon_encl] - $l) / 2.0)}]]
    set pad_bottom [expr {$cut_row + $licon + [rule poly_licon_end]}]

    # met2 tracks: two gate buses past the straps, source and drain buses
    # past the dummy pads, each list from the diffusion outwards. Buses over
    # 3 um keep met2.3b's wide spacing, between rows too.
    set gate_tracks {}
    for {set k 0} {$k < 2} {incr k} {
        set y1 [expr {$w + $reach + $k * ($bus + $gap)}]
        lappend gate_tracks [list $y1 [expr {$y1 + $bus}]]
    }
    set low_tracks {}
    for {set k 0} {$k < 3} {incr k} {
        set y2 [expr {-$pad_bottom - $k * ($bus + $gap)}]
        lappend low_tracks [list [expr {$y2 - $bus}] $y2]
    }
    set gate_top [lindex $gate_tracks end 1]
    set low_bottom [lindex $low_tracks end 0]

    # rows in pairs, the odd row turned over
    set pair_pitch [expr {2 * ($gate_top - $low_bottom + $gap)}]
    set frames {}
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {($r / 2) * $pair_pitch}]
        if {$r % 2} {
            set y0 [expr {$y0 + 2 * $gate_top + $gap - $w}]
        }
        lappend frames [list $y0 [expr {$r % 2}] $w]
    }
    set array_lo $low_bottom
    set array_hi [expr {[lindex $frames end 0] + $w - $low_bottom}]

    # met3 trunks: G1 and D1 left of the rows, D2 and G2 right of them as
    # their image, S down the middle over the centre source column. The
    # via2 sits inside a trunk far enough for via2.4a along the bus and
    # met3.4 across it. A trunk is at least as wide as a bus and an even
    # number of grid steps, so that the S trunk centres on the grid. A trunk
    # over 3 um keeps met3.3d from the next, and the first side trunk keeps
    # that spacing from the S trunk too, which a wide bus over a short row
    # would otherwise reach.
    set via2_tile [expr {[rule via2_size] + 2 * [rule m2_via2_encl]}]
    set via2_m2 [expr {[rule m2_via2_end] - [rule m2_via2_encl]}]
    set via2_m3 [expr {[rule m3_via2_encl] - [rule m2_via2_encl]}]
    set via2_inset [expr {max($via2_m2, $via2_m3)}]
    set trunk_width [expr {2 * [snap_up [expr {max($bus, $via2_tile + 2 * $via2_inset, [rule m3_width]) / 2.0}]]}]
    set trunk_space [rule [expr {$trunk_width > [rule wide_metal] ? "m3_wide_space" : "m3_space"}]]
    set trunk_pitch [expr {$trunk_width + $trunk_space}]
    set half_trunk [expr {$trunk_width / 2.0}]
    set first [expr {max($xd + [rule m3_space], $xd / 2.0 + $half_trunk + $trunk_space)}]
    set trunks {}
    foreach net {D2 G2} slot {0 1} {
        set x1 [expr {$first + $slot * $trunk_pitch}]
        dict set trunks $net [list $x1 [expr {$x1 + $trunk_width}]]
    }
    foreach net {D1 G1} image {D2 G2} {
        lassign [dict get $trunks $image] x1 x2
        dict set trunks $net [list [expr {$xd - $x2}] [expr {$xd - $x1}]]
    }
    dict set trunks S [list [expr {$xd / 2.0 - $half_trunk}] [expr {$xd / 2.0 + $half_trunk}]]
    set bus_x1 [lindex [dict get $trunks G1] 0]
    set bus_x2 [lindex [dict get $trunks G2] 1]
    set trunk_lo [expr {$array_lo - $via2_m3}]
    set trunk_hi [expr {$array_hi + $via2_m3}]

    set box [list $bus_x1 $trunk_lo $bus_x2 $trunk_hi]
    set ring_box [list [expr {[lindex $box 0] - $ring}] [expr {[lindex $box 1] - $ring}] \
                       [expr {[lindex $box 2] + $ring}] [expr {[lindex $box 3] + $ring}]]

    return [dict merge $row [dict create \
        pattern $pattern row_units $row_units row_fingers $row_fingers \
        fingers [expr {$rows * $row_fingers}] kinds $kinds \
        cut_row $cut_row poly_strap $poly_strap m1_strap $m1_strap reach $reach \
        pad_grow $pad_grow pad_bottom $pad_bottom \
        gate_tracks $gate_tracks low_tracks $low_tracks gate_top $gate_top low_bottom $low_bottom \
        frames $frames via2_inset $via2_inset trunks $trunks trunk_lo $trunk_lo trunk_hi $trunk_hi \
        bus_x1 $bus_x1 bus_x2 $bus_x2 box $box ring_box $ring_box]]
}

# Nets of a row's buses, gate tracks and source and drain tracks, each from
# the diffusion outwards. A row that starts with device 2 exchanges the
# nets, so that both devices see the same wiring over the rows.
proc atilay::diff_pair_buses {units_along} {
    if {[lindex $units_along 0] eq "A"} {
        return {{G1 G2} {S D1 D2}}
    }
    return {{G2 G1} {S D2 D1}}
}

# A y span of a row's own frame {y0 flip w} in cell coordinates, low first.
proc atilay::diff_pair_span {frame y1 y2} {
    lassign $frame y0 flip w
    if {$flip} {
        return [list [expr {$y0 + $w - $y2}] [expr {$y0 + $w - $y1}]]
    }
    return [list [expr {$y0 + $y1}] [expr {$y0 + $y2}]]
}

proc atilay::diff_pair_rect {frame layer x1 y1 x2 y2} {
    lassign [diff_pair_span $frame $y1 $y2] ya yb
    rect $layer $x1 $ya $x2 $yb
}

# The finger row's y positions moved up by dy, for sd_column. A column is
# symmetric about the middle of the diffusion, so a turned row needs no more.
proc atilay::diff_pair_shift {row dy} {
    foreach key {span_lo span_hi m1_col_lo m1_col_hi via_lo via_hi} {
        dict set row $key [expr {[dict get $row $key] + $dy}]
    }
    return $row
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc atilay::diff_pair {args} {
    set p [diff_pair_params $args]
    set g [diff_pair_geometry $p]
    dict with p {}
    dict with g {}
    set licon [rule licon_size]
    set mcon [rule mcon_size]
    set li_end [rule li_licon_end]
    set endcap [rule poly_endcap]
    set half_li [expr {$licon / 2.0}]
    set via1_inset [expr {[rule m1_via_end] - [rule m1_via_encl]}]
    set drain_net {A D1 B D2 S S}

    new_cell $name

    foreach frame $frames units_along $pattern row_kinds $kinds {
        lassign [diff_pair_buses $units_along] gate_nets low_nets
        set track_of {}
        foreach net $gate_nets track $gate_tracks {
            dict set track_of $net $track
        }
        foreach net $low_nets track $low_tracks {
            dict set track_of $net $track
        }

        # diffusion and fingers
        diff_pair_rect $frame ndiff 0 0 $xd $w
        for {set f 0} {$f < $row_fingers} {incr f} {
            set x [lindex $gates $f]
            if {$f < $dummies || $f >= $row_fingers - $dummies} {
                diff_pair_rect $frame poly $x [expr {-$pad_bottom}] [expr {$x + $l}] [expr {$w + $endcap}]
                set cut [snap_up [expr {$x + $l / 2.0 - $licon / 2.0}]]
                diff_pair_rect $frame pc $cut [expr {-$cut_row - $licon}] [expr {$cut + $licon}] [expr {-$cut_row}]
            } else {
                diff_pair_rect $frame poly $x [expr {-$endcap}] [expr {$x + $l}] [expr {$w + $poly_strap}]
            }
        }

        # The dummy pads at each end are joined past the diffusion, because
        # pads grown round short gates would otherwise break poly.2.
        foreach {from to} [list 0 [expr {$dummies - 1}] [expr {$row_fingers - $dummies}] [expr {$row_fingers - 1}]] {
            diff_pair_rect $frame poly [expr {[lindex $gates $from] - $pad_grow}] [expr {-$pad_bottom}] \
                [expr {[lindex $gates $to] + $l + $pad_grow}] [expr {-$endcap}]
        }

        # gate strap, pad and stub of each unit
        set cut_at [lindex [diff_pair_span $frame [expr {$w + $cut_row}] [expr {$w + $cut_row + $licon}]] 0]
        for {set u 0} {$u < $row_units} {incr u} {
            set f [expr {$dummies + 2 * $u}]
            set strap_x1 [lindex $gates $f]
            set strap_x2 [expr {[lindex $gates [expr {$f + 1}]] + $l}]
            set cut_from [expr {$strap_x1 + [rule poly_licon_encl]}]
            set cut_to [expr {$strap_x2 - [rule poly_licon_encl]}]
            diff_pair_rect $frame poly $strap_x1 [expr {$w + $endcap}] $strap_x2 [expr {$w + $poly_strap}]
            contact_row pc x $cut_from $cut_to $cut_at $licon [rule mcon_space]
            contact_row mcon x $cut_from $cut_to $cut_at $mcon [rule mcon_space]
            rect locali [expr {$cut_from - $li_end}] $cut_at [expr {$cut_to + $li_end}] [expr {$cut_at + $licon}]
            diff_pair_rect $frame metal1 [expr {$cut_from - [rule m1_mcon_end]}] [expr {$w + $m1_strap}] \
                [expr {$cut_to + [rule m1_mcon_end]}] [expr {$w + $reach}]

            set xc [lindex $centres [expr {$f + 1}]]
            set net [expr {[lindex $units_along $u] eq "A" ? "G1" : "G2"}]
            lassign [dict get $track_of $net] t1 t2
            diff_pair_rect $frame metal1 [expr {$xc - $half_m1}] [expr {$w + $m1_strap}] [expr {$xc + $half_m1}] $gate_top
            diff_pair_rect $frame via1 [expr {$xc - $half_m1}] [expr {$t1 + $via1_inset}] \
                [expr {$xc + $half_m1}] [expr {$t2 - $via1_inset}]
        }

        # source and drain columns out to their buses
        set shifted [diff_pair_shift $g [lindex $frame 0]]
        foreach xc $centres kind $row_kinds {
            sd_column $shifted $xc 0
            if {$kind eq "S"} {
                diff_pair_rect $frame locali [expr {$xc - $half_li}] [expr {-$cut_row - $licon}] \
                    [expr {$xc + $half_li}] [snap_up [expr {$w / 2.0}]]
            }
            diff_pair_rect $frame metal1 [expr {$xc - $half_m1}] $low_bottom [expr {$xc + $half_m1}] $m1_col_lo
            lassign [dict get $track_of [dict get $drain_net $kind]] t1 t2
            diff_pair_rect $frame via1 [expr {$xc - $half_m1}] [expr {$t1 + $via1_inset}] \
                [expr {$xc + $half_m1}] [expr {$t2 - $via1_inset}]
        }

        # dummy gates tied to the neighbouring sources in li
        for {set f 0} {$f < $row_fingers} {incr f} {
            if {$f >= $dummies && $f < $row_fingers - $dummies} {
                continue
            }
            set left [expr {[lindex $centres $f] - $half_li}]
            set right [expr {[lindex $centres [expr {$f + 1}]] + $half_li}]
            diff_pair_rect $frame locali $left [expr {-$cut_row - $licon}] $right [expr {-$cut_row}]
        }

        # buses, each joined to its own trunk
        dict for {net track} $track_of {
            lassign $track t1 t2
            diff_pair_rect $frame metal2 $bus_x1 $t1 $bus_x2 $t2
            lassign [dict get $trunks $net] x1 x2
            diff_pair_rect $frame via2 [expr {$x1 + $via2_inset}] $t1 [expr {$x2 - $via2_inset}] $t2
        }
    }

    # trunks
    dict for {net span} $trunks {
        lassign $span x1 x2
        rect metal3 $x1 $trunk_lo $x2 $trunk_hi
    }

    # own body ring
    tap_ring {*}$ring_box [rule ring_width]
    lassign $ring_box rx1 ry1 rx2 ry2
    set rw [rule ring_width]

    # ports
    foreach net {D1 D2 G1 G2 S} {
        lassign [dict get $trunks $net] x1 x2
        pin $net metal3 $x1 $trunk_lo $x2 $trunk_hi
    }
    pin B metal1 $rx1 [expr {$ry1 - $rw}] $rx2 $ry1

    save_cell $name
    diff_pair_views $p $g
    return $name
}

# ------------------------------------------------------------------------------
# Netlist and report
# ------------------------------------------------------------------------------

# One kit device per finger, so that a mismatch run draws each finger apart.
proc atilay::diff_pair_netlist {p g} {
    dict with p {}
    set pattern [dict get $g pattern]
    set row_fingers [dict get $g row_fingers]
    set rows_text [lmap units_along $pattern {join $units_along {}}]
    set text "* $name : nfet_01v8 common-centroid pair, $units units of 2 fingers of [fmt $w] um at [fmt $l] um each side\n"
    append text "* rows: [join $rows_text { }]\n"
    append text ".subckt $name D1 D2 G1 G2 S B\n"
    set index 0
    foreach units_along $pattern {
        for {set f 0} {$f < $row_fingers} {incr f} {
            incr index
            if {$f < $dummies || $f >= $row_fingers - $dummies} {
                append text "XD$index S S S B sky130_fd_pr__nfet_01v8 w=$w l=$l\n"
                continue
            }
            set side [expr {[lindex $units_along [expr {($f - $dummies) / 2}]] eq "A" ? 1 : 2}]
            append text "XF$index D$side G$side S B sky130_fd_pr__nfet_01v8 w=$w l=$l\n"
        }
    }
    append text ".ends $name\n"
    return $text
}

proc atilay::diff_pair_views {p g} {
    dict with p {}
    write_netlist $name [list atilay::diff_pair_netlist $p $g]

    set pattern [dict get $g pattern]
    set rows_text [lmap units_along $pattern {join $units_along {}}]
    write_report $name [list cell $name w_um $w l_um $l units $units rows $rows \
        dummies $dummies fingers [dict get $g fingers] pattern [join $rows_text /]]
}
