# ==============================================================================
# mirror.tcl : unit-device nfet or pfet current mirror, ratio 1:N
# ==============================================================================

namespace eval atilay::mirror_impl {
    variable defaults {
        device  n
        w       2.0
        l       1.0
        ratio   4
        units   1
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

proc atilay::mirror_params {arglist} {
    set p [params mirror $mirror_impl::defaults $arglist]
    set p [normalise mirror $p {w l strap bus ring} {ratio units dummies}]
    dict with p {}

    if {$device ni {n p}} {
        error "mirror: device = \"$device\" is neither n nor p"
    }
    check_finger_row mirror $p $device
    check_count  mirror ratio $ratio 1 32
    check_count  mirror units $units 1 8
    check_count  mirror dummies $dummies 1 4
    set fingers [expr {2 * $units * (1 + $ratio) + 2 * $dummies}]
    if {$fingers > [rule nf_max]} {
        error "mirror: units = $units and ratio = $ratio give $fingers fingers, over [rule nf_max]"
    }
    if {$name eq ""} {
        dict set p name [mirror_name $device $w $l $ratio $units][extra_tag $p $mirror_impl::defaults {dummies strap bus ring}]
    }
    check_name mirror name [dict get $p name]

    # every finger within the latch-up reach of the own ring
    set g [mirror_geometry $p]
    check_latchup mirror $p {w l ratio units dummies strap bus ring} \
        [list [list 0.0 0.0 [dict get $g xd] $w]] [dict get $g ring_box] $device
    return $p
}

proc atilay::mirror_name {device w l ratio units} {
    set tag "w[size_tag $w]_l[size_tag $l]"
    set name "mirror_${device}_${tag}_r$ratio"
    if {$units > 1} {
        append name "_u$units"
    }
    return $name
}

# Input (A) and output (B) units along the row. The input units sit at even
# spacing, placed symmetrically about the row's centre, so that the two
# devices share a centroid wherever the counts allow it.
proc atilay::mirror_pattern {units ratio} {
    set total [expr {$units * (1 + $ratio)}]
    set centre [expr {($total - 1) / 2.0}]
    set pattern [lrepeat $total B]
    for {set k 0} {$k < $units} {incr k} {
        set place [expr {(2 * $k + 1) * $total / (2.0 * $units) - 0.5}]
        if {abs($place - round($place)) > 1e-9} {
            set place [expr {$place < $centre ? floor($place) : ceil($place)}]
        }
        lset pattern [expr {int(round($place))}] A
    }
    return $pattern
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Each unit is two fingers around its own drain, so neighbouring units share
# only sources. Columns run along x; diffusion spans x 0..xd and y 0..w.
# Column kinds: S (source), A (input drain), B (output drain).
proc atilay::mirror_geometry {p} {
    dict with p {}
    set pattern [mirror_pattern $units $ratio]
    set fingers [expr {2 * [llength $pattern] + 2 * $dummies}]
    set row [finger_row $w $l $fingers ${device}dc]
    dict with row {}
    set licon [rule licon_size]

    set kinds {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set k [expr {$j - $dummies}]
        if {$k <= 0 || $k >= 2 * [llength $pattern] || $k % 2 == 0} {
            lappend kinds S
        } else {
            lappend kinds [lindex $pattern [expr {($k - 1) / 2}]]
        }
    }

    # gate strap above the diffusion, over the active fingers only
    set first [lindex $gates $dummies]
    set last [expr {[lindex $gates end-$dummies] + $l}]
    set strap_x1 $first
    set strap_x2 $last
    set cut_from [expr {$strap_x1 + [rule poly_licon_encl]}]
    set cut_to [expr {$strap_x2 - [rule poly_licon_encl]}]
    set cut_row [expr {[rule poly_endcap] + [rule poly_licon_end]}]
    if {$device eq "p"} {
        set cut_row [expr {max($cut_row, [rule pc_to_pdiff])}]
    }
    set poly_strap [expr {$cut_row + $licon + [rule poly_licon_end]}]
    set m1_strap [expr {$cut_row - [rule m1_mcon_encl]}]
    set m1_x1 [expr {$cut_from - [rule m1_mcon_end]}]
    set m1_x2 [expr {$cut_to + [rule m1_mcon_end]}]
    set reach [expr {$m1_strap + $strap}]

    # dummy gate pads below the diffusion, tied to the sources in li
    set pad_grow [snap_up [expr {max(0.0, ($licon + 2 * [rule poly_licon_encl] - $l) / 2.0)}]]
    set pad_bottom [expr {$cut_row + $licon + [rule poly_licon_end]}]

    set box [list 0.0 [expr {-$reach - $bus}] $xd [expr {$w + $reach + $bus}]]
    set ring_box [list [expr {[lindex $box 0] - $ring}] [expr {[lindex $box 1] - $ring}] \
                       [expr {[lindex $box 2] + $ring}] [expr {[lindex $box 3] + $ring}]]

    # n-well of the pfet form, round the n-tap ring and the diffusion
    set well_box {}
    if {$device eq "p"} {
        set tap_out [expr {[rule ring_width] + [rule ntap_nwell_encl]}]
        set diff_out [rule pdiff_nwell_encl]
        set well_box [list \
            [expr {min([lindex $ring_box 0] - $tap_out, -$diff_out)}] \
            [expr {min([lindex $ring_box 1] - $tap_out, -$diff_out)}] \
            [expr {max([lindex $ring_box 2] + $tap_out, $xd + $diff_out)}] \
            [expr {max([lindex $ring_box 3] + $tap_out, $w + $diff_out)}]]
    }

    return [dict merge $row [dict create \
        pattern $pattern fingers $fingers kinds $kinds \
        strap_x1 $strap_x1 strap_x2 $strap_x2 cut_from $cut_from cut_to $cut_to \
        cut_row $cut_row poly_strap $poly_strap m1_strap $m1_strap \
        m1_x1 $m1_x1 m1_x2 $m1_x2 reach $reach \
        pad_grow $pad_grow pad_bottom $pad_bottom box $box ring_box $ring_box \
        well_box $well_box]]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc atilay::mirror {args} {
    set p [mirror_params $args]
    set g [mirror_geometry $p]
    dict with p {}
    dict with g {}
    set licon [rule licon_size]
    set mcon [rule mcon_size]
    set li_end [rule li_licon_end]

    new_cell $name

    # diffusion and fingers
    rect ${device}diff 0 0 $xd $w
    for {set f 0} {$f < $fingers} {incr f} {
        set x [lindex $gates $f]
        if {$f < $dummies || $f >= $fingers - $dummies} {
            rect poly $x [expr {-$pad_bottom}] [expr {$x + $l}] [expr {$w + [rule poly_endcap]}]
            set cut [snap_up [expr {$x + $l / 2.0 - $licon / 2.0}]]
            rect pc $cut [expr {-$cut_row - $licon}] [expr {$cut + $licon}] [expr {-$cut_row}]
        } else {
            rect poly $x [expr {-[rule poly_endcap]}] [expr {$x + $l}] [expr {$w + $poly_strap}]
        }
    }

    # The dummy pads at each end are joined below the diffusion, because
    # pads grown round short gates would otherwise break poly.2.
    foreach {from to} [list 0 [expr {$dummies - 1}] [expr {$fingers - $dummies}] [expr {$fingers - 1}]] {
        rect poly [expr {[lindex $gates $from] - $pad_grow}] [expr {-$pad_bottom}] \
            [expr {[lindex $gates $to] + $l + $pad_grow}] [expr {-[rule poly_endcap]}]
    }

    # gate strap
    rect poly $strap_x1 [expr {$w + [rule poly_endcap]}] $strap_x2 [expr {$w + $poly_strap}]
    set row [expr {$w + $cut_row}]
    contact_row pc x $cut_from $cut_to $row $licon [rule mcon_space]
    contact_row mcon x $cut_from $cut_to $row $mcon [rule mcon_space]
    rect locali [expr {$cut_from - $li_end}] $row [expr {$cut_to + $li_end}] [expr {$row + $licon}]
    rect metal1 $m1_x1 [expr {$w + $m1_strap}] $m1_x2 [expr {$w + $reach}]

    # source and drain columns
    set sources {}
    set outputs {}
    foreach xc $centres kind $kinds {
        switch $kind {
            S {
                sd_column $g $xc 1 [expr {-$cut_row - $licon}]
                rect metal2 [expr {$xc - $half_m1}] [expr {-$reach}] [expr {$xc + $half_m1}] $m1_col_hi
                lappend sources $xc
            }
            A {
                sd_column $g $xc 0 "" [expr {$w + $m1_strap}]
            }
            B {
                sd_column $g $xc 1
                rect metal2 [expr {$xc - $half_m1}] $m1_col_lo [expr {$xc + $half_m1}] [expr {$w + $reach}]
                lappend outputs $xc
            }
        }
    }

    # Neighbouring source columns, as at the dummies, leave a notch under
    # met2.3a where the source bus is wide: it is filled.
    if {$bus > [rule wide_metal] + 1e-9} {
        for {set j 1} {$j < [llength $kinds]} {incr j} {
            if {[lindex $kinds $j] eq "S" && [lindex $kinds [expr {$j - 1}]] eq "S"} {
                rect metal2 [expr {[lindex $centres [expr {$j - 1}]] + $half_m1}] [expr {-$reach}] \
                    [expr {[lindex $centres $j] - $half_m1}] $m1_col_hi
            }
        }
    }

    # dummy gates tied to the neighbouring sources in li
    set half_li [expr {$licon / 2.0}]
    for {set f 0} {$f < $fingers} {incr f} {
        if {$f >= $dummies && $f < $fingers - $dummies} {
            continue
        }
        set left [expr {[lindex $centres $f] - $half_li}]
        set right [expr {[lindex $centres [expr {$f + 1}]] + $half_li}]
        rect locali $left [expr {-$cut_row - $licon}] $right [expr {-$cut_row}]
    }

    # source bus below, output bus above
    set s_x1 [expr {[lindex $sources 0] - $half_m1}]
    set s_x2 [expr {[lindex $sources end] + $half_m1}]
    set o_x1 [expr {[lindex $outputs 0] - $half_m1}]
    set o_x2 [expr {[lindex $outputs end] + $half_m1}]
    rect metal2 $s_x1 [expr {-$reach - $bus}] $s_x2 [expr {-$reach}]
    rect metal2 $o_x1 [expr {$w + $reach}] $o_x2 [expr {$w + $reach + $bus}]

    # own body ring, in its own n-well for the pfet form
    if {$device eq "p"} {
        tap_ring {*}$ring_box [rule ring_width] nsubdiff nsubdiffcont
        rect nwell {*}$well_box
    } else {
        tap_ring {*}$ring_box [rule ring_width]
    }
    lassign $ring_box rx1 ry1 rx2 ry2
    set rw [rule ring_width]

    # ports
    pin IN metal1 $m1_x1 [expr {$w + $m1_strap}] $m1_x2 [expr {$w + $reach}]
    pin OUT metal2 $o_x1 [expr {$w + $reach}] $o_x2 [expr {$w + $reach + $bus}]
    pin S metal2 $s_x1 [expr {-$reach - $bus}] $s_x2 [expr {-$reach}]
    pin B metal1 $rx1 [expr {$ry1 - $rw}] $rx2 $ry1

    save_cell $name
    mirror_views $p $g
    return $name
}

# ------------------------------------------------------------------------------
# Netlist and report
# ------------------------------------------------------------------------------

# One kit device per finger, so that a mismatch run draws each finger apart.
proc atilay::mirror_netlist {p g} {
    dict with p {}
    set pattern [dict get $g pattern]
    set fingers [dict get $g fingers]
    set model sky130_fd_pr__${device}fet_01v8
    set text "* $name : ${device}fet_01v8 mirror 1:$ratio, units of 2 fingers of [fmt $w] um at [fmt $l] um\n"
    append text "* units along the row: [join $pattern {}]\n"
    append text ".subckt $name IN OUT S B\n"
    set index 0
    for {set f 0} {$f < $fingers} {incr f} {
        incr index
        if {$f < $dummies || $f >= $fingers - $dummies} {
            append text "XD$index S S S B $model w=$w l=$l\n"
            continue
        }
        set drain [expr {[lindex $pattern [expr {($f - $dummies) / 2}]] eq "A" ? "IN" : "OUT"}]
        append text "XF$index $drain IN S B $model w=$w l=$l\n"
    }
    append text ".ends $name\n"
    return $text
}

proc atilay::mirror_views {p g} {
    dict with p {}
    write_netlist $name [list atilay::mirror_netlist $p $g]

    set pattern [dict get $g pattern]
    set fingers [dict get $g fingers]
    set figures [list cell $name w_um $w l_um $l ratio $ratio units $units \
        dummies $dummies fingers $fingers pattern [join $pattern {}]]
    lappend figures {*}[mirror_conductors $p $g]
    write_report $name $figures
}

# Every finger of a mirror carries the same current, so a column's share of
# its port is the count of active fingers beside it over the port's active
# fingers. IN enters on the met1 gate strap and reaches the input drains down
# their met1 columns; OUT and S run on met2. Each bus and the strap are taken
# as fed from one end.
proc atilay::mirror_conductors {p g} {
    dict with p {}
    set kinds [dict get $g kinds]
    set fingers [dict get $g fingers]
    set column [expr {2 * [dict get $g half_m1]}]
    set cuts [column_cuts $g]

    # largest share of each port in one column
    set active {}
    for {set f 0} {$f < $fingers} {incr f} {
        lappend active [expr {$f >= $dummies && $f < $fingers - $dummies}]
    }
    set totals [dict create A [expr {2 * $units}] B [expr {2 * $units * $ratio}] \
        S [expr {2 * $units * (1 + $ratio)}]]
    set most [dict create A 0 B 0 S 0]
    set j 0
    foreach kind $kinds {
        set beside [expr {($j > 0 ? [lindex $active [expr {$j - 1}]] : 0) + ($j < $fingers ? [lindex $active $j] : 0)}]
        dict set most $kind [expr {max([dict get $most $kind], $beside)}]
        incr j
    }
    foreach kind {A B S} {
        set part($kind) [share [dict get $most $kind] [dict get $totals $kind]]
    }

    set rows {}
    lappend rows {*}[conductor_row in_strap met1 $strap IN 1]
    lappend rows {*}[conductor_row in_column met1 $column IN $part(A)]
    foreach layer {mcon licon} {
        lappend rows {*}[cuts_row in_$layer $layer [dict get $cuts $layer] IN $part(A)]
    }
    foreach port {OUT S} kind {B S} label {out source} {
        lappend rows {*}[conductor_row ${label}_bus met2 $bus $port 1]
        lappend rows {*}[conductor_row ${label}_column met2 $column $port $part($kind)]
        foreach layer {via mcon licon} {
            lappend rows {*}[cuts_row ${label}_$layer $layer [dict get $cuts $layer] $port $part($kind)]
        }
    }
    return $rows
}
