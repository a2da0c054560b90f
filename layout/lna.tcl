# ==============================================================================
# lna.tcl : the LNA core and its guard-ring top cell
# ==============================================================================

namespace eval atilay::lna_impl {
    variable gap        4.9
    variable rail       3.0
    variable clearance  1.0
    variable uses       {}
    variable ports      {}
    variable pins       {}
    variable cuts       {}
    variable counted    {}
    variable rows       {}
    variable squares {
        via1 {0.055 0.15 0.17}
        via2 {0.04  0.2  0.2}
        via3 {0.06  0.2  0.2}
    }
    variable order      {IN VBIAS OUT IREF VDDA VDDB VSS}
    variable nets {
        m1             {x IN VSS VSS VDDB}
        m2             {OUT vcas x VSS}
        rl             {VDDA OUT VSS}
        shift          {vcas VBIAS VSS}
        m2r            {VBIAS vcas xr VSS}
        m1r            {xr VBIAS VSS VSS}
        mirror_n       {IREF pm VSS VSS}
        mirror_p       {pm vcas VDDB VDDB}
        decouple_vcas  {vcas VSS}
        decouple_vbias {VBIAS VSS}
    }
}

# ------------------------------------------------------------------------------
# Sizes from the design point
# ------------------------------------------------------------------------------

# The LNA's cells at the sizes of analysis/design_point.json, each built by
# its procedure: a dict of part to the procedure's arguments. The replica
# has the ratio fewer fingers and buses the ratio narrower, so that its
# buses carry M1's and M2's current density.
proc atilay::lna_parts {path} {
    package require json
    set handle [open $path]
    set design [dict get [json::json2dict [read $handle]] design]
    close $handle

    set ratio [dict get $design ratio]
    set parts {}
    foreach key {m1 m2} {
        set fet [dict get $design $key]
        dict set parts $key [list rf_nfet w [dict get $fet w] l [dict get $fet l] \
            nf [dict get $fet fingers] bus [dict get $fet bus]]
        set bus [expr {round([dict get $fet bus] / $ratio / 0.005) * 0.005}]
        dict set parts ${key}r [list rf_nfet w [dict get $fet w] l [dict get $fet l] \
            nf [expr {[dict get $fet fingers] / $ratio}] bus [format %.3f $bus]]
    }
    foreach key {mirror_n mirror_p} {
        set mirror [dict get $design $key]
        dict set parts $key [list mirror device [dict get $mirror device] \
            w [dict get $mirror w] l [dict get $mirror l] ratio [dict get $mirror ratio] \
            units [dict get $mirror units] bus [dict get $mirror bus]]
    }
    foreach key {rl shift} {
        set r [dict get $design $key]
        dict set parts $key [list res_poly w [dict get $r w] l [dict get $r l] \
            segments [dict get $r series] strings [dict get $r parallel] bus [dict get $r bus]]
    }
    foreach key {decouple_vcas decouple_vbias} {
        set decap [dict get $design $key]
        dict set parts $key [list mim_decap rows [dict get $decap rows] \
            cols [dict get $decap cols] w [dict get $decap w] l [dict get $decap l]]
    }
    return $parts
}

# Builds every part, M1 inside its deep n-well pocket, and returns a dict
# of part to cell name. A mirror already built is not drawn again.
proc atilay::lna_build {parts} {
    set cells {}
    dict for {key call} $parts {
        set procname [lindex $call 0]
        set arguments [lrange $call 1 end]
        set name [dict get [atilay::${procname}_params $arguments] name]
        if {$name ni [cellname list allcells]} {
            set name [atilay::$procname {*}$arguments]
        }
        dict set cells $key $name
    }
    dict set cells m1 [atilay::deep_nwell cell [dict get $cells m1]]
    return $cells
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Places a cell with its origin at x y, turned by 0 or 180 degrees, and
# keeps its ports in core coordinates under the part's name.
proc atilay::lna_place {part cell x y {turn 0}} {
    variable lna_impl::uses
    variable lna_impl::ports
    set found [cell_ports $cell lna]
    load lna_core -silent
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    if {$turn == 180} {
        set use [getcell $cell 180 child 0 0]
    } else {
        set use [getcell $cell child 0 0]
    }
    identify $part
    select clear
    foreach entry $found {
        lassign $entry name layer x1 y1 x2 y2
        if {$turn == 180} {
            set rect [list [expr {$x - $x2}] [expr {$y - $y2}] [expr {$x - $x1}] [expr {$y - $y1}]]
        } else {
            set rect [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
        dict set ports $part $name [list $layer {*}[lmap v $rect {snap_near $v}]]
    }
    dict set uses $part [lmap v [cell_bbox $part] {snap_near $v}]
}

proc atilay::snap_near {um} {
    set grid [rule grid]
    return [expr {round($um / $grid) * $grid}]
}

# Bounding box of a placed part, and one of its port rects, in um.
proc atilay::lna_box {part} {
    return [dict get $lna_impl::uses $part]
}

proc atilay::lna_port {part name} {
    return [lrange [dict get $lna_impl::ports $part $name] 1 end]
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# A via tile with the metal above it grown by pad; the metal below is the
# part's own shape. Stacked vias sit side by side, never on each other.
proc atilay::lna_via {level x1 y1 x2 y2 {pad 0.05}} {
    set upper [lindex {metal2 metal3 metal4} [expr {$level - 1}]]
    rect $upper [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    lna_cut via$level $x1 $y1 $x2 $y2
}

# Cuts are painted after every metal, so that no later metal paints over a
# contact and takes it out.
proc atilay::lna_cut {layer x1 y1 x2 y2} {
    lappend lna_impl::cuts [list $layer $x1 $y1 $x2 $y2]
    lassign [dict get $lna_impl::squares $layer] border size space
    set count 1
    foreach length [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set fit [expr {int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9))}]
        set count [expr {$count * max(1, $fit - 1)}]
    }
    dict incr lna_impl::counted $layer $count
}

# Cuts painted since the last call, by layer, counted one short of what
# fits along each side, as Magic aligns them to its grid.
proc atilay::lna_counted {layer} {
    set count [expr {[dict exists $lna_impl::counted $layer] ? [dict get $lna_impl::counted $layer] : 0}]
    set lna_impl::counted {}
    return $count
}

# Report rows of the wiring's current paths, read by the current-density
# check: a conductor's width across its current, and a via array's cuts.
proc atilay::lna_conductor {name layer width port} {
    lappend lna_impl::rows {*}[conductor_row $name $layer $width $port 1]
}

proc atilay::lna_cuts_row {name layer count port} {
    lappend lna_impl::rows {*}[cuts_row $name $layer $count $port 1]
}

proc atilay::lna_cuts {} {
    foreach cut $lna_impl::cuts {
        rect {*}$cut
    }
    set lna_impl::cuts {}
}

# A name on an inner net, which is no port, so that an extraction of the
# layout alone names the net as the schematic does.
proc atilay::lna_name {name layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
}

proc atilay::lna_wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# The met1 gate bar at either end of an rf_nfet: the left one carries the G
# label, the right one stands bar_gap past the source bus. Returns the
# part of the bar 0.9 um either side of the label's height.
proc atilay::lna_gate_bar {part side} {
    lassign [lna_port $part G] gx1 gy1 gx2 gy2
    set width [expr {$gx2 - $gx1}]
    if {$side eq "left"} {
        set x1 $gx1
    } else {
        set x1 [expr {[lindex [lna_port $part S] 2] + [rule bar_gap]}]
    }
    set yc [expr {($gy1 + $gy2) / 2.0}]
    return [list $x1 [expr {$yc - 0.9}] [expr {$x1 + $width}] [expr {$yc + 0.9}]]
}

# via1 low on a gate bar and via2 high on it, with a met2 pad over both.
# Returns the met3 pad.
proc atilay::lna_bar_up {part side} {
    lassign [lna_gate_bar $part $side] x1 y1 x2 y2
    rect metal2 $x1 $y1 $x2 $y2
    lna_cut via1 [expr {$x1 + 0.12}] [expr {$y1 + 0.1}] [expr {$x2 - 0.12}] [expr {$y1 + 0.6}]
    lna_cut via2 [expr {$x1 + 0.11}] [expr {$y2 - 0.7}] [expr {$x2 - 0.11}] [expr {$y2 - 0.1}]
    set pad [list [expr {$x1 - 0.05}] [expr {$y2 - 0.8}] [expr {$x2 + 0.05}] $y2]
    rect metal3 {*}$pad
    return $pad
}

# via2 along a met2 bus from x1 to x2, inset from the bus's edges, with met3
# over it. Returns the met3.
proc atilay::lna_bus_via {part name x1 x2} {
    lassign [lna_port $part $name] bx1 by1 bx2 by2
    set x1 [expr {max($x1, $bx1 + 0.2)}]
    set x2 [expr {min($x2, $bx2 - 0.2)}]
    set y1 [expr {$by1 + 0.1}]
    set y2 [expr {$by2 - 0.1}]
    lna_cut via2 $x1 $y1 $x2 $y2
    set metal [list [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]]
    rect metal3 {*}$metal
    return $metal
}

# via1 along a met1 ring side or resistor bus from x1 to x2, then via2
# beside it further along, with met2 over both. Returns the met3 over the
# via2.
proc atilay::lna_m1_up {part name x1 x2} {
    lassign [lna_port $part $name] bx1 by1 bx2 by2
    set x1 [expr {max($x1, $bx1 + 0.2)}]
    set x2 [expr {min($x2, $bx2 - 0.2)}]
    set middle [snap_near [expr {($x1 + $x2) / 2.0}]]
    set inset [expr {min(0.3, ($by2 - $by1 - 0.26) / 2.0)}]
    rect metal2 $x1 $by1 $x2 $by2
    lna_cut via1 [expr {$x1 + 0.05}] [expr {$by1 + $inset}] [expr {$middle - 0.1}] [expr {$by2 - $inset}]
    set y1 [expr {$by1 + min(0.3, ($by2 - $by1 - 0.28) / 2.0)}]
    set y2 [expr {$by2 - min(0.3, ($by2 - $by1 - 0.28) / 2.0)}]
    lna_cut via2 [expr {$middle + 0.1}] $y1 [expr {$x2 - 0.05}] $y2
    set metal [list $middle [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]]
    rect metal3 {*}$metal
    return $metal
}

# Places a part with the lower left of its bounding box at x y.
proc atilay::lna_put {part cell x y {turn 0}} {
    lassign [saved_bbox $cell] x1 y1 x2 y2
    if {$turn == 180} {
        lna_place $part $cell [expr {$x + $x2}] [expr {$y + $y2}] 180
    } else {
        lna_place $part $cell [expr {$x - $x1}] [expr {$y - $y1}]
    }
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

# Signal runs left to right along the top: IN, M1 in its pocket, M2 over
# it, RL and OUT. The bias sits below, the decoupling to the right of it,
# VSS along the bottom and VDDA along the top.
proc atilay::lna_core {cells} {
    variable lna_impl::gap
    variable lna_impl::rail
    set lna_impl::uses {}
    set lna_impl::ports {}
    set lna_impl::pins {}
    set lna_impl::rows {}
    set lna_impl::counted {}
    new_cell lna_core

    # bias rows from the bottom rail up
    lna_put mirror_n [dict get $cells mirror_n] 7.0 [expr {$rail + 3.0}]
    set top [lindex [lna_box mirror_n] 3]
    lna_put mirror_p [dict get $cells mirror_p] 7.0 [expr {$top + $gap}]
    set top [lindex [lna_box mirror_p] 3]
    set row [expr {$top + 5.8}]
    # The VSS column runs down the middle of the 6.8 um gap after M1r, past
    # the VDDB sheet and the pm riser (4.0 um to 5.5 um along the nfet
    # mirror's output bus), so M1r ends at least 3.9 um right of the riser.
    lassign [lna_port mirror_n OUT] ox1 oy1 ox2 oy2
    lassign [saved_bbox [dict get $cells m1r]] bx1 by1 bx2 by2
    set x [expr {max(8.6, $ox1 + 5.55 + 3.9 - ($bx2 - $bx1))}]
    lna_put m1r [dict get $cells m1r] $x $row
    lna_put m2r [dict get $cells m2r] [expr {[lindex [lna_box m1r] 2] + 6.8}] $row
    lna_put shift [dict get $cells shift] [expr {[lindex [lna_box m2r] 2] + 9.7}] $row
    set top [expr {max([lindex [lna_box shift] 3], [lindex [lna_box m2r] 3])}]

    # signal column
    lna_put m1 [dict get $cells m1] 7.3 [expr {$top + 6.8}]
    lassign [lna_box m1] px1 py1 px2 py2
    lna_put m2 [dict get $cells m2] [expr {$px1 + 3.34}] [expr {$py2 + $gap}]
    lassign [lna_box m2] mx1 my1 mx2 my2
    lna_put rl [dict get $cells rl] [expr {$mx2 + 6.2}] [expr {$my2 + 3.2}] 180

    # decoupling right of the bias
    set right [lindex [lna_box mirror_p] 2]
    lna_put decouple_vcas [dict get $cells decouple_vcas] [expr {$right + 15.6}] [expr {$rail + 0.86}]
    lassign [lna_box decouple_vcas] cx1 cy1 cx2 cy2
    lna_put decouple_vbias [dict get $cells decouple_vbias] $cx1 [expr {$cy2 + 4.04}]

    load lna_core -silent
    set width [expr {max($cx2, [lindex [lna_box rl] 2]) + 3.0}]
    set height [expr {[lindex [lna_box rl] 3] + 3.0 + $rail}]
    lna_wiring $width $height
    dict set lna_impl::pins VSS [list metal3 0 0 $width $rail]

    foreach name $lna_impl::order {
        lassign [dict get $lna_impl::pins $name] layer x1 y1 x2 y2
        pin $name $layer $x1 $y1 $x2 $y2
    }
    save_cell lna_core
    write_netlist lna_core [list atilay::lna_netlist $cells]
    write_report lna_core $lna_impl::rows
    return lna_core
}

# The cells' own subcircuits, each once, and the core that holds them.
proc atilay::lna_netlist {cells} {
    set text ""
    set written {}
    dict for {part cell} $cells {
        if {$cell ni $written} {
            append text [{*}[netlist_command $cell lna]] \n
            lappend written $cell
        }
    }
    append text "* lna_core : the LNA's cells and their wiring\n"
    append text ".subckt lna_core $lna_impl::order\n"
    dict for {part nets} $lna_impl::nets {
        append text "X$part $nets [dict get $cells $part]\n"
    }
    append text ".ends lna_core\n"
    return $text
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

# The core inside the guard ring on VSS, with the ring's bottom side tied
# to the core's VSS rail and IN carried across the ring to the left edge.
proc atilay::lna {cells} {
    variable lna_impl::clearance
    lna_core $cells
    lassign [lrange [dict get $lna_impl::pins VSS] 1 end] vx1 vy1 vx2 vy2
    lassign [lrange [dict get $lna_impl::pins IN] 1 end] ix1 iy1 ix2 iy2
    set name [ptap_ring cell lna_core clearance $clearance net VSS name lna]

    load lna -silent
    set width [rule ring_width]
    set ry2 [expr {$vy1 - $clearance}]
    set ry1 [expr {$ry2 - $width}]
    for {set x [expr {$vx1 + 10.0}]} {$x + 20.0 < $vx2 - 10.0} {set x [expr {$x + 40.0}]} {
        rect metal2 $x $ry1 [expr {$x + 20.0}] $ry2
        lna_cut via1 [expr {$x + 0.05}] [expr {$ry1 + 0.075}] [expr {$x + 9.9}] [expr {$ry2 - 0.075}]
        lna_cut via2 [expr {$x + 10.1}] [expr {$ry1 + 0.065}] [expr {$x + 19.95}] [expr {$ry2 - 0.065}]
        rect metal3 [expr {$x + 10.0}] [expr {$ry1 - 0.05}] [expr {$x + 20.0}] [expr {$vy1 + 1.0}]
    }
    rect metal3 [expr {$ix1 - $clearance - $width}] $iy1 $ix2 $iy2
    lna_cuts
    save_cell lna
    return $name
}

# ------------------------------------------------------------------------------
# Core wiring
# ------------------------------------------------------------------------------

proc atilay::lna_wiring {width height} {
    variable lna_impl::rail

    # rails
    rect metal3 0 0 $width $rail
    set vdda [expr {$height - $rail}]
    rect metal3 0 $vdda $width $height

    # IN: M1's left gate bar out to the left edge on met3
    lassign [lna_bar_up m1 left] x1 y1 x2 y2
    rect metal3 0 $y1 $x2 $y2
    dict set lna_impl::pins IN [list metal3 0 $y1 1.0 $y2]

    # X: M1's drain bus to M2's source bus, one met3 sheet
    lassign [lna_port m1 D] dx1 dy1 dx2 dy2
    set left [expr {$dx1 + 2.0}]
    set right [expr {$dx2 - 2.0}]
    lna_counted via2
    lassign [lna_bus_via m1 D $left $right] sx1 sy1 sx2 sy2
    lna_cuts_row x_m1_via2 via2 [lna_counted via2] VDDA
    lassign [lna_bus_via m2 S $left $right] tx1 ty1 tx2 ty2
    lna_cuts_row x_m2_via2 via2 [lna_counted via2] VDDA
    rect metal3 $sx1 $sy1 $tx2 $ty2
    lna_name x metal3 $sx1 $sy2 $tx2 $ty1
    lna_conductor x_sheet met3 [expr {$tx2 - $sx1}] VDDA

    # OUT: M2's drain bus to RL's R1 and on to the right edge
    lassign [lna_port m2 D] dx1 dy1 dx2 dy2
    lassign [lna_bus_via m2 D [expr {$right + 2.0}] $dx2] ox1 oy1 ox2 oy2
    lna_cuts_row out_m2_via2 via2 [lna_counted via2] VDDA
    lassign [lna_port rl R1] rx1 ry1 rx2 ry2
    lassign [lna_m1_up rl R1 $rx1 $rx2] qx1 qy1 qx2 qy2
    lna_cuts_row out_rl_via via [lna_counted via1] VDDA
    rect metal3 $ox1 $oy1 $width $oy2
    rect metal3 $qx1 $oy1 $qx2 $qy2
    lna_conductor out_strip met3 [expr {$oy2 - $oy1}] VDDA
    lna_conductor out_riser met3 [expr {$qx2 - $qx1}] VDDA
    dict set lna_impl::pins OUT [list metal3 [expr {$width - 1.0}] $oy1 $width $oy2]

    # VDDA: RL's R0 up to the top rail
    lassign [lna_port rl R0] rx1 ry1 rx2 ry2
    lassign [lna_m1_up rl R0 $rx1 $rx2] qx1 qy1 qx2 qy2
    lna_cuts_row vdda_rl_via via [lna_counted via1] VDDA
    rect metal3 $qx1 $qy1 $qx2 $vdda
    lna_conductor vdda_riser met3 [expr {$qx2 - $qx1}] VDDA
    lna_conductor vdda_rail met3 $rail VDDA
    dict set lna_impl::pins VDDA [list metal3 [expr {$width - 1.0}] $vdda $width $height]

    # VSS: the rail, M1's source bus and pocket body, the replica's and the
    # nfet mirror's sources, down one met3 column between M1r and M2r
    set column [expr {([lindex [lna_box m1r] 2] + [lindex [lna_box m2r] 0]) / 2.0}]
    set cx1 [snap_near [expr {$column - 1.5}]]
    set cx2 [expr {$cx1 + 3.0}]
    lassign [lna_port m1 S] bx1 by1 bx2 by2
    lna_counted via1
    lassign [lna_bus_via m1 S [expr {$bx1 + 2.0}] [expr {$bx2 - 2.0}]] vx1 vy1 vx2 vy2
    lna_cuts_row vss_m1_via2 via2 [lna_counted via2] VSS
    lassign [lna_m1_up m1 B [expr {$bx1 + 2.0}] [expr {$bx2 - 2.0}]] wx1 wy1 wx2 wy2
    rect metal3 [expr {min(max($vx1, $wx1), $cx1)}] $wy1 [expr {max(min($vx2, $wx2), $cx2)}] $vy2
    rect metal3 $cx1 0 $cx2 $vy2
    lna_conductor vss_column met3 [expr {$cx2 - $cx1}] VSS
    lna_conductor vss_rail met3 $rail VSS
    lassign [lna_port m1r S] bx1 by1 bx2 by2
    lassign [lna_bus_via m1r S [expr {$bx2 - 12.0}] $bx2] vx1 vy1 vx2 vy2
    rect metal3 $vx1 $vy1 $cx2 $vy2
    lassign [lna_port mirror_n S] bx1 by1 bx2 by2
    lassign [lna_bus_via mirror_n S [expr {$cx1 - 4.0}] [expr {$cx2 + 4.0}]] vx1 vy1 vx2 vy2
    lassign [lna_m1_up mirror_n B [expr {$cx1 - 4.0}] [expr {$cx2 + 4.0}]] wx1 wy1 wx2 wy2
    rect metal3 [expr {min($vx1, $wx1)}] 0 [expr {max($vx2, $wx2)}] $vy2

    # IREF: the nfet mirror's input strap, left of its output bus, to the left edge
    lassign [lna_port mirror_n IN] ix1 iy1 ix2 iy2
    lassign [lna_port mirror_n OUT] ox1 oy1 ox2 oy2
    set x2 [expr {min($ix1 + 2.0, $ox1 - 0.6)}]
    lassign [lna_m1_up mirror_n IN $ix1 $x2] qx1 qy1 qx2 qy2
    rect metal3 0 $qy1 $qx2 $qy2
    dict set lna_impl::pins IREF [list metal3 0 $qy1 1.0 $qy2]

    # pm: the nfet mirror's output up to the pfet mirror's input strap
    lassign [lna_bus_via mirror_n OUT [expr {$ox1 + 4.0}] [expr {$ox1 + 5.5}]] nx1 ny1 nx2 ny2
    lassign [lna_port mirror_p IN] ix1 iy1 ix2 iy2
    lassign [lna_port mirror_p OUT] px1 py1 px2 py2
    lassign [lna_m1_up mirror_p IN $ix1 [expr {$px1 - 0.4}]] qx1 qy1 qx2 qy2
    rect metal3 $nx1 $ny1 $nx2 $qy2
    lna_name pm metal3 $nx1 $ny2 $nx2 [expr {$ny2 + 1.0}]
    rect metal3 $qx1 $qy1 $nx2 $qy2

    # VDDB: the pfet mirror's source and n-tap ring, the pocket's n-well ring
    # and the left edge, on met4 up the left side
    lassign [lna_port mirror_p S] bx1 by1 bx2 by2
    set x2 [expr {$nx1 - 2.0}]
    lna_counted via2
    lassign [lna_bus_via mirror_p S $bx1 $x2] vx1 vy1 vx2 vy2
    lna_cuts_row vddb_mirror_via2 via2 [lna_counted via2] VDDB
    lassign [lna_m1_up mirror_p B $bx1 $x2] wx1 wy1 wx2 wy2
    rect metal3 2.0 $wy1 $vx2 $vy2
    lna_counted via3
    lna_via 3 2.2 $wy1 3.8 $vy2
    lna_cuts_row vddb_via3 via3 [lna_counted via3] VDDB
    lna_conductor vddb_sheet met3 [expr {$vy2 - $wy1}] VDDB
    lassign [lna_port m1 NW] bx1 by1 bx2 by2
    lassign [lna_m1_up m1 NW $bx1 [expr {$bx1 + 8.0}]] qx1 qy1 qx2 qy2
    rect metal3 2.0 $qy1 $qx2 $qy2
    rect metal3 2.0 [expr {$qy1 - 0.6}] 4.0 $qy2
    rect metal4 2.0 $wy1 4.0 $qy2
    lna_conductor vddb_riser met4 2.0 VDDB
    lna_via 3 2.2 [expr {$qy1 - 0.5}] 3.8 [expr {$qy2 - 0.1}]
    dict set lna_impl::pins VDDB [list metal4 2.0 $wy1 4.0 [expr {$wy1 + 1.0}]]

    # xr: M1r's drain to M2r's source in met2 through the gap between them
    lassign [lna_port m1r D] ax1 ay1 ax2 ay2
    lassign [lna_port m2r S] bx1 by1 bx2 by2
    set jx1 [expr {[lindex [lna_box m1r] 2] + 0.8}]
    set jx2 [expr {$jx1 + 1.0}]
    rect metal2 [expr {$ax2 - 1.0}] [expr {$ay1 + 0.2}] $jx2 [expr {$ay2 - 0.2}]
    rect metal2 $jx1 [expr {$by1 + 0.1}] $jx2 [expr {$ay2 - 0.2}]
    lna_name xr metal2 $jx1 [expr {$by2 + 0.5}] $jx2 [expr {$by2 + 1.0}]
    rect metal2 $jx1 [expr {$by1 + 0.1}] [expr {$bx1 + 1.0}] [expr {$by2 - 0.1}]

    # vcas: M2's right gate bar, down the right of M2 to the pfet mirror's
    # output, with R_shift's R0, M2r's left gate bar and the VCAS decoupling
    lassign [lna_bar_up m2 right] gx1 gy1 gx2 gy2
    set vx1 [expr {[lindex [lna_box m2] 2] + 1.5}]
    set vx2 [expr {$vx1 + 1.0}]
    rect metal3 $gx1 $gy1 $vx2 $gy2
    lassign [lna_port mirror_p OUT] px1 py1 px2 py2
    lassign [lna_bus_via mirror_p OUT [expr {$vx1 - 6.0}] $vx2] ux1 uy1 ux2 uy2
    rect metal3 $vx1 $uy1 $vx2 $gy2
    lna_name vcas metal3 $vx1 [expr {$uy2 + 1.0}] $vx2 [expr {$uy2 + 2.0}]
    lassign [lna_port shift R0] rx1 ry1 rx2 ry2
    lassign [lna_m1_up shift R0 $rx1 $rx2] qx1 qy1 qx2 qy2
    rect metal3 $qx1 $qy1 $vx2 $qy2
    lassign [lna_bar_up m2r left] hx1 hy1 hx2 hy2
    rect metal3 $hx1 $hy1 $vx2 $hy2
    lassign [lna_port decouple_vcas TOP] tx1 ty1 tx2 ty2
    lna_via 3 [expr {$vx1 + 0.1}] [expr {$ty1 + 0.1}] [expr {$vx2 - 0.1}] [expr {$ty2 - 0.1}]
    rect metal4 $vx1 $ty1 [expr {$tx1 + 1.0}] $ty2

    # VSS for both decoupling plates
    lassign [lna_port decouple_vcas BOT] bx1 by1 bx2 by2
    rect metal3 $bx1 0 $bx2 $by2
    lassign [lna_port decouple_vbias BOT] bx1 by1 bx2 by2
    set sx2 [expr {$bx1 - 3.0}]
    rect metal3 [expr {$sx2 - 3.0}] 0 $sx2 $by2
    rect metal3 [expr {$sx2 - 3.0}] $by1 [expr {$bx1 + 1.0}] $by2

    # VBIAS: the VBIAS decoupling's plate across to M2r's drain, R_shift's
    # R1 and M1r's right gate bar on met4, and out to the right edge
    lassign [lna_port decouple_vbias TOP] tx1 ty1 tx2 ty2
    rect metal4 [expr {$tx1 - 1.0}] $ty1 $width $ty2
    dict set lna_impl::pins VBIAS [list metal4 [expr {$width - 1.0}] $ty1 $width $ty2]
    lassign [lna_port m2r D] dx1 dy1 dx2 dy2
    set bx2 [expr {$dx2 - 0.5}]
    set bx1 [expr {$bx2 - 1.5}]
    lassign [lna_bus_via m2r D $bx1 $bx2] ex1 ey1 ex2 ey2
    lna_via 3 [expr {$ex1 + 0.1}] [expr {$ey1 + 0.1}] [expr {$ex2 - 0.1}] [expr {$ey2 - 0.1}]
    rect metal4 $ex1 $ey1 $ex2 $ty2
    rect metal4 $ex1 [expr {$ty1}] [expr {$tx1 - 1.0}] $ty2
    lassign [lna_port shift R1] rx1 ry1 rx2 ry2
    lassign [lna_m1_up shift R1 $rx1 $rx2] qx1 qy1 qx2 qy2
    lna_via 3 [expr {$qx1 + 0.1}] [expr {$qy1 + 0.05}] [expr {$qx2 - 0.1}] [expr {$qy2 - 0.05}]
    rect metal4 $qx1 $qy1 [expr {$qx1 + 1.5}] $ty2
    lassign [lna_bar_up m1r right] hx1 hy1 hx2 hy2
    rect metal3 $hx1 $hy1 [expr {$hx2 + 1.0}] $hy2
    lna_via 3 [expr {$hx2 + 0.2}] [expr {$hy1 + 0.1}] [expr {$hx2 + 0.9}] [expr {$hy2 - 0.1}]
    rect metal4 [expr {$hx2 + 0.1}] $hy1 $ex2 $hy2
    rect metal4 [expr {$ex2 - 1.5}] $hy1 $ex2 $ey2
    lna_cuts
}
