# ==============================================================================
# mim_decap.tcl : cap_mim_m3_1 decoupling array on two nets
# ==============================================================================

namespace eval atilay::mim_decap_impl {
    variable defaults {
        rows    1
        cols    1
        w       20.0
        l       20.0
        name    ""
    }
    variable count_max   16
    variable port_width  1.0
    variable model       sky130_fd_pr__cap_mim_m3_1
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

proc atilay::mim_decap_params {arglist} {
    set p [params mim_decap $mim_decap_impl::defaults $arglist]
    set p [normalise mim_decap $p {w l} {rows cols}]
    dict with p {}

    foreach key {rows cols} {
        check_count mim_decap $key [dict get $p $key] 1 $mim_decap_impl::count_max
    }
    foreach key {w l} {
        set value [dict get $p $key]
        check_number mim_decap $key $value capm_width capm_max
        check_grid   mim_decap $key $value
    }
    if {$name eq ""} {
        dict set p name "mim_decap_w[size_tag $w]_l[size_tag $l]_r${rows}_c$cols"
    }
    check_name mim_decap name [dict get $p name]
    return $p
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Unit (i, j) has its capm at (i pitch_x, j pitch_y). The units share one
# met3 plate and one met4 plate, so the capms can sit at their own spacing
# (capm.2a) with the met3 between them part of the plate that surrounds
# them. The met3 plate reaches below the array for BOT and the met4 plate
# above it for TOP.
proc atilay::mim_decap {args} {
    set p [mim_decap_params $args]
    dict with p {}
    set encl [rule m3_capm_encl]
    set cc [rule capm_mimcc_encl]
    set port $mim_decap_impl::port_width
    set pitch_x [expr {$w + [rule capm_space]}]
    set pitch_y [expr {$l + [rule capm_space]}]
    set right [expr {($cols - 1) * $pitch_x + $w}]
    set top [expr {($rows - 1) * $pitch_y + $l}]

    new_cell $name

    # units
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
            rect mimcc [expr {$x + $cc}] [expr {$y + $cc}] [expr {$x + $w - $cc}] [expr {$y + $l - $cc}]
        }
    }

    # plates
    set bot_y1 [expr {-$encl - $port}]
    set top_y2 [expr {$top + $encl + $port}]
    rect metal3 -$encl $bot_y1 [expr {$right + $encl}] [expr {$top + $encl}]
    rect metal4 0 0 $right $top_y2

    # ports
    pin TOP metal4 0 [expr {$top + $encl}] $right $top_y2
    pin BOT metal3 -$encl $bot_y1 [expr {$right + $encl}] -$encl

    set bbox [cell_bbox]
    save_cell $name
    mim_decap_views $p $bbox
    return $name
}

# ------------------------------------------------------------------------------
# Netlist and report
# ------------------------------------------------------------------------------

# One kit device per unit, top plate first, as Magic extracts them.
proc atilay::mim_decap_netlist {p} {
    dict with p {}
    set model $mim_decap_impl::model
    set unit [format %.3f [mim_array_unit_ff $w $l]]

    set text "* $name : $model decoupling array, $rows x $cols units of [fmt $w] x [fmt $l] um\n"
    append text "* unit capacitance $unit fF at tt (camimc, cpmimc, m3_dw and tol_m3 of the kit)\n"
    append text ".subckt $name TOP BOT\n"
    for {set k 1} {$k <= $rows * $cols} {incr k} {
        append text "XC$k TOP BOT $model w=$w l=$l\n"
    }
    append text ".ends $name\n"
    return $text
}

proc atilay::mim_decap_views {p bbox} {
    dict with p {}
    write_netlist $name [list atilay::mim_decap_netlist $p]

    lassign $bbox x1 y1 x2 y2
    set units [expr {$rows * $cols}]
    set unit [mim_array_unit_ff $w $l]
    write_report $name [list cell $name rows $rows cols $cols w_um $w l_um $l units $units \
        unit_ff [format %.3f $unit] \
        c_pf [format %.4f [expr {$units * $unit / 1000.0}]] \
        area_um2 [format %.2f [expr {($x2 - $x1) * ($y2 - $y1)}]]]
}
