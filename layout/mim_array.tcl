# ==============================================================================
# mim_array.tcl : cap_mim_m3_1 unit array with binary groups
# ==============================================================================

namespace eval atilay::mim_array_impl {
    variable defaults {
        n       2
        w       4.0
        l       4.0
        name    ""
    }
    variable sizes        {2 4 8}
    variable strap        1.0
    variable trunk_width  0.5
    variable trunk_space  0.3
    variable model        sky130_fd_pr__cap_mim_m3_1
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

proc atilay::mim_array_params {arglist} {
    set p [params mim_array $mim_array_impl::defaults $arglist]
    set p [normalise mim_array $p {w l} {n}]
    dict with p {}

    set sizes $mim_array_impl::sizes
    check_count mim_array n $n [lindex $sizes 0] [lindex $sizes end]
    if {$n ni $sizes} {
        error "mim_array: n = $n is not one of $sizes"
    }
    foreach key {w l} {
        set value [dict get $p $key]
        check_number mim_array $key $value capm_width capm_max
        check_grid   mim_array $key $value
    }
    if {$name eq ""} {
        dict set p name [mim_array_name $w $l $n]
    }
    check_name mim_array name [dict get $p name]
    return $p
}

# Two decimals of each side, or three where the grid needs them.
proc atilay::mim_array_name {w l n} {
    set sides {}
    foreach value [list $w $l] {
        set text [format %.3f $value]
        if {[string index $text end] eq "0"} {
            set text [string range $text 0 end-1]
        }
        lappend sides [string map {. p} $text]
    }
    return "mim_array_w[lindex $sides 0]_l[lindex $sides 1]_n$n"
}

# ------------------------------------------------------------------------------
# Groups and placement
# ------------------------------------------------------------------------------

# Unit counts of the bottom-plate groups C0, C1, C2, ... for an n x n array.
proc atilay::mim_array_groups {n} {
    set counts {1 1}
    while {[set sum [tcl::mathop::+ {*}$counts]] < $n * $n} {
        lappend counts $sum
    }
    return $counts
}

# Group of every active unit, as rows from the top, each row left to right.
# Units pair up through the array centre. The pair nearest the centre holds
# C0 and C1, and each further pair, taken outwards, goes to the group whose
# count lags its share of the pairs handed out most.
proc atilay::mim_array_pattern {n} {
    set centre [expr {($n - 1) / 2.0}]
    set pairs {}
    for {set row 0} {$row < $n} {incr row} {
        for {set col 0} {$col < $n} {incr col} {
            set dx [expr {$col - $centre}]
            set dy [expr {$centre - $row}]
            if {$dy < 0} {
                continue
            }
            set radius [expr {$dx * $dx + $dy * $dy}]
            set angle [expr {atan2($dy, $dx)}]
            lappend pairs [list $radius $angle $row $col]
        }
    }
    set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]

    set pattern [lrepeat $n [lrepeat $n ""]]
    set last [expr {$n - 1}]
    lassign [lindex $pairs 0] -> -> row col
    lset pattern $row $col 0
    lset pattern [expr {$last - $row}] [expr {$last - $col}] 1

    # pair counts of C2 upwards
    set shares [lmap count [lrange [mim_array_groups $n] 2 end] {expr {$count / 2}}]
    set total [tcl::mathop::+ {*}$shares]
    set given [lrepeat [llength $shares] 0]
    set handed 0
    foreach pair [lrange $pairs 1 end] {
        incr handed
        set best -1
        set lag 0
        foreach share $shares count $given index [lsearch -all $shares *] {
            if {$count >= $share} {
                continue
            }
            set behind [expr {$handed * $share - $count * $total}]
            if {$best < 0 || $behind >= $lag} {
                set best $index
                set lag $behind
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lassign $pair -> -> row col
        set group [expr {$best + 2}]
        lset pattern $row $col $group
        lset pattern [expr {$last - $row}] [expr {$last - $col}] $group
    }
    return $pattern
}

# ------------------------------------------------------------------------------
# Value
# ------------------------------------------------------------------------------

# Unit capacitance at tt in fF, by the kit's cap_mim_m3_1 subcircuit.
proc atilay::mim_array_unit_ff {w l} {
    set shrink [expr {[rule mim_m3_dw] + [rule mim_tol_m3]}]
    set wc [expr {$w + $shrink}]
    set lc [expr {$l + $shrink}]
    set farad [expr {[rule mim_camimc] * $wc * $lc + [rule mim_cpmimc] * 2 * ($wc + $lc)}]
    return [expr {$farad * 1e15}]
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Unit (i, j) has its capm at (x_i, y_j) to (x_i + w, y_j + l); columns and
# rows 0 and n + 1 are the dummies. Each met3 plate reaches ext below its
# capm for the via2 of an active unit or the via3 of a dummy. The tracks of
# a row lie under its own plates, one per group, from y_j upwards.
proc atilay::mim_array_geometry {p} {
    dict with p {}
    set groups [llength [mim_array_groups $n]]
    set encl [rule m3_capm_encl]
    set via1 [rule via1_tile]
    set via1_end [expr {[rule m1_via_end] - [rule m1_via_encl]}]

    set via2_lo [expr {-[rule capm_via2_space] - [rule via2_tile]}]
    set via3_lo [expr {-[rule capm_via3_space] - [rule via3_tile]}]
    set ext [snap_up [expr {max(-$via2_lo + [rule m3_via2_tile_encl], -$via3_lo + [rule m3_via3_end])}]]
    set m4_lo [expr {$via3_lo - [rule m4_via3_encl]}]
    set stub_lo [expr {$via2_lo - [rule m2_via2_tile_end]}]

    # pitch, with rows far enough apart for the stubs when l is short
    set track_pitch [expr {$via1 + [rule m1_space]}]
    set stub_top [expr {($groups - 1) * $track_pitch + $via1 + $via1_end}]
    set gap_x [expr {[rule capm_m3_space] + $encl}]
    set gap_y [expr {max([rule capm_m3_space] + $ext, $stub_top + [rule m2_space] - $stub_lo - $l)}]
    set pitch_x [expr {$w + $gap_x}]
    set pitch_y [expr {$l + $gap_y}]
    set xs {}
    set ys {}
    for {set i 0} {$i <= $n + 1} {incr i} {
        lappend xs [expr {$i * $pitch_x}]
        lappend ys [expr {$i * $pitch_y}]
    }

    # offsets of vias and straps inside a unit
    set strap $mim_array_impl::strap
    set via2_x [snap_up [expr {($w - [rule via2_tile]) / 2.0}]]
    set via3_x [snap_up [expr {($w - [rule via3_tile]) / 2.0}]]
    set strap_x [snap_up [expr {($w - $strap) / 2.0}]]
    set strap_y [snap_up [expr {($l - $strap) / 2.0}]]

    # The TOP bus runs above the top active row, clear of its plates by the
    # met4 spacing, so that those units see only a strap over their plate
    # edge like every row below.
    set bus_y2 [expr {$gap_y + $m4_lo - [rule m4_wide_space]}]
    set bus_y1 [expr {$encl + [rule m4_space]}]

    # group trunks left of the dummy column, C0 nearest
    set trunks {}
    set right [expr {-$encl - $mim_array_impl::trunk_space}]
    for {set g 0} {$g < $groups} {incr g} {
        lappend trunks [list [expr {$right - $mim_array_impl::trunk_width}] $right]
        set right [expr {$right - $mim_array_impl::trunk_width - $mim_array_impl::trunk_space}]
    }

    return [dict create groups $groups ext $ext m4_lo $m4_lo stub_lo $stub_lo \
        via2_lo $via2_lo via3_lo $via3_lo track_pitch $track_pitch via1_end $via1_end \
        pitch_x $pitch_x pitch_y $pitch_y gap_x $gap_x gap_y $gap_y xs $xs ys $ys \
        strap $strap via2_x $via2_x via3_x $via3_x strap_x $strap_x strap_y $strap_y \
        bus_y1 $bus_y1 bus_y2 $bus_y2 trunks $trunks pattern [mim_array_pattern $n]]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Plate, capm, contact and met4 of one unit at (x, y).
proc atilay::mim_array_unit {x y w l g} {
    dict with g {}
    set encl [rule m3_capm_encl]
    set cc [rule capm_mimcc_encl]
    rect metal3 [expr {$x - $encl}] [expr {$y - $ext}] [expr {$x + $w + $encl}] [expr {$y + $l + $encl}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + $cc}] [expr {$y + $cc}] [expr {$x + $w - $cc}] [expr {$y + $l - $cc}]
    rect metal4 $x [expr {$y + $m4_lo}] [expr {$x + $w}] [expr {$y + $l}]
}

proc atilay::mim_array {args} {
    set p [mim_array_params $args]
    set g [mim_array_geometry $p]
    dict with p {}
    dict with g {}
    set via1 [rule via1_tile]
    set via2 [rule via2_tile]
    set via3 [rule via3_tile]
    set last [expr {$n + 1}]
    set half [expr {$n / 2}]
    set right_edge [expr {[lindex $xs $n] + $w + [rule m3_capm_encl]}]

    new_cell $name

    # units
    for {set j 0} {$j <= $last} {incr j} {
        for {set i 0} {$i <= $last} {incr i} {
            mim_array_unit [lindex $xs $i] [lindex $ys $j] $w $l $g
        }
    }

    # dummies, each plate tied up to its own met4
    for {set j 0} {$j <= $last} {incr j} {
        for {set i 0} {$i <= $last} {incr i} {
            if {$i > 0 && $i < $last && $j > 0 && $j < $last} {
                continue
            }
            set x [expr {[lindex $xs $i] + $via3_x}]
            set y [expr {[lindex $ys $j] + $via3_lo}]
            rect via3 $x $y [expr {$x + $via3}] [expr {$y + $via3}]
        }
    }

    # dummy ring on met4, open at the top centre for TOP
    for {set i 0} {$i <= $n} {incr i} {
        set x1 [expr {[lindex $xs $i] + $w}]
        set x2 [lindex $xs [expr {$i + 1}]]
        foreach j [list 0 $last] {
            if {$j == $last && $i == $half} {
                continue
            }
            set y [expr {[lindex $ys $j] + $strap_y}]
            rect metal4 $x1 $y $x2 [expr {$y + $strap}]
        }
    }
    for {set j 0} {$j <= $n} {incr j} {
        set y1 [expr {[lindex $ys $j] + $l}]
        set y2 [expr {[lindex $ys [expr {$j + 1}]] + $m4_lo}]
        foreach i [list 0 $last] {
            set x [expr {[lindex $xs $i] + $strap_x}]
            rect metal4 $x $y1 [expr {$x + $strap}] $y2
        }
    }

    # TOP columns joined by a bus above the top active row
    set bus_lo [expr {[lindex $ys $n] + $l + $bus_y1}]
    set bus_hi [expr {[lindex $ys $n] + $l + $bus_y2}]
    for {set i 1} {$i <= $n} {incr i} {
        set x [expr {[lindex $xs $i] + $strap_x}]
        for {set j 1} {$j <= $n} {incr j} {
            set y2 [expr {$j < $n ? [lindex $ys [expr {$j + 1}]] + $m4_lo : $bus_lo}]
            rect metal4 $x [expr {[lindex $ys $j] + $l}] [expr {$x + $strap}] $y2
        }
    }
    rect metal4 [lindex $xs 1] $bus_lo [expr {[lindex $xs $n] + $w}] $bus_hi
    set top_x1 [expr {[lindex $xs $half] + $w + [rule m4_wide_space]}]
    set top_x2 [expr {[lindex $xs [expr {$half + 1}]] - [rule m4_wide_space]}]
    set top_y2 [expr {[lindex $ys $last] + $l + [rule m3_capm_encl]}]
    rect metal4 $top_x1 $bus_lo $top_x2 $top_y2

    # bottom-plate tracks of every group under each active row
    for {set j 1} {$j <= $n} {incr j} {
        for {set k 0} {$k < $groups} {incr k} {
            set y [expr {[lindex $ys $j] + $k * $track_pitch}]
            rect metal1 [lindex $trunks $k 0] $y $right_edge [expr {$y + $via1}]
        }
    }

    # via2 and met2 stub of each active unit down onto its group's track
    set inset [expr {($via2 - $via1) / 2.0}]
    for {set r 0} {$r < $n} {incr r} {
        set y [lindex $ys [expr {$n - $r}]]
        for {set c 0} {$c < $n} {incr c} {
            set k [lindex $pattern $r $c]
            set x [expr {[lindex $xs [expr {$c + 1}]] + $via2_x}]
            set track [expr {$y + $k * $track_pitch}]
            rect via2 $x [expr {$y + $via2_lo}] [expr {$x + $via2}] [expr {$y + $via2_lo + $via2}]
            rect metal2 $x [expr {$y + $stub_lo}] [expr {$x + $via2}] [expr {$track + $via1 + $via1_end}]
            rect via1 [expr {$x + $inset}] $track [expr {$x + $inset + $via1}] [expr {$track + $via1}]
        }
    }

    # group trunks at the left side
    set inset [snap_up [expr {($mim_array_impl::trunk_width - $via1) / 2.0}]]
    set trunk_rects {}
    for {set k 0} {$k < $groups} {incr k} {
        lassign [lindex $trunks $k] x1 x2
        set y1 [expr {[lindex $ys 1] + $k * $track_pitch}]
        set y2 [expr {[lindex $ys $n] + $k * $track_pitch + $via1}]
        rect metal2 $x1 $y1 $x2 $y2
        lappend trunk_rects [list $x1 $y1 $x2 $y2]
        for {set j 1} {$j <= $n} {incr j} {
            set y [expr {[lindex $ys $j] + $k * $track_pitch}]
            rect via1 [expr {$x1 + $inset}] $y [expr {$x1 + $inset + $via1}] [expr {$y + $via1}]
        }
    }

    # ports
    pin TOP metal4 $top_x1 $bus_hi $top_x2 $top_y2
    for {set k 0} {$k < $groups} {incr k} {
        pin C$k metal2 {*}[lindex $trunk_rects $k]
    }
    set y [expr {[lindex $ys 0] + $strap_y}]
    pin DUM metal4 [expr {[lindex $xs $half] + $w}] $y [lindex $xs [expr {$half + 1}]] [expr {$y + $strap}]

    save_cell $name
    mim_array_views $p $g
    return $name
}

# ------------------------------------------------------------------------------
# Netlist and report
# ------------------------------------------------------------------------------

# One kit device per unit, top plate first, active units row by row from
# the top, then the dummies.
proc atilay::mim_array_netlist {p g} {
    dict with p {}
    set pattern [dict get $g pattern]
    set counts [mim_array_groups $n]
    set model $mim_array_impl::model
    set unit [format %.3f [mim_array_unit_ff $w $l]]
    set groups {}
    for {set k 0} {$k < [llength $counts]} {incr k} {
        lappend groups C$k
    }

    set text "* $name : $model array, $n x $n units of [fmt $w] x [fmt $l] um in a ring of dummies\n"
    append text "* unit capacitance $unit fF at tt (camimc, cpmimc, m3_dw and tol_m3 of the kit)\n"
    append text "* group units [join $counts { }]\n"
    append text "* placement, top row first\n"
    foreach row $pattern {
        append text "*   [join $row {}]\n"
    }
    append text ".subckt $name TOP [join $groups { }] DUM\n"
    set index 0
    foreach row $pattern {
        foreach k $row {
            append text "XC[incr index] TOP C$k $model w=$w l=$l\n"
        }
    }
    set dummies [expr {4 * $n + 4}]
    for {set d 1} {$d <= $dummies} {incr d} {
        append text "XD$d DUM DUM $model w=$w l=$l\n"
    }
    append text ".ends $name\n"
    return $text
}

proc atilay::mim_array_views {p g} {
    dict with p {}
    write_netlist $name [list atilay::mim_array_netlist $p $g]

    set pattern [dict get $g pattern]
    set counts [mim_array_groups $n]
    set unit [format %.3f [mim_array_unit_ff $w $l]]
    write_report $name [list cell $name n $n w_um $w l_um $l unit_ff $unit \
        group_units [join $counts { }] \
        placement [join [lmap row $pattern {join $row {}}] { }]]
}
