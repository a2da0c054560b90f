# ==============================================================================
# draw.tcl : Magic paint, label and file helpers for atilay
# ==============================================================================

namespace eval atilay {
    variable build_dir build
    variable port_index 0
    variable netlists {}
}

# ------------------------------------------------------------------------------
# Coordinates
# ------------------------------------------------------------------------------

# Magic's internal unit on sky130A is the manufacturing grid once the
# magicrc has scaled it. Every coordinate goes through here, so that none
# lands off grid.
proc atilay::iu {um} {
    set grid [rule grid]
    set steps [expr {$um / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "atilay: coordinate $um um is off the $grid um grid"
    }
    return $whole
}

proc atilay::snap_up {um} {
    set grid [rule grid]
    return [expr {ceil($um / $grid - 1e-6) * $grid}]
}

proc atilay::fmt {um} {
    return [format %.3f $um]
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc atilay::rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# Squares of a contact layer along a line, centred in the span [from, to].
# Returns the count and the extent {count lo hi} along the line.
proc atilay::contact_row {layer dir from to across_lo size space} {
    set count [expr {int(floor(($to - $from + $space) / ($size + $space) + 1e-9))}]
    if {$count < 1} {
        return [list 0 $from $from]
    }
    set used [expr {$count * $size + ($count - 1) * $space}]
    set start [snap_up [expr {$from + ($to - $from - $used) / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set lo [expr {$start + $i * ($size + $space)}]
        if {$dir eq "x"} {
            rect $layer $lo $across_lo [expr {$lo + $size}] [expr {$across_lo + $size}]
        } else {
            rect $layer $across_lo $lo [expr {$across_lo + $size}] [expr {$lo + $size}]
        }
    }
    return [list $count $start [expr {$start + $used}]]
}

# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------

# Positions of a row of gate fingers on one diffusion (x 0..xd, y 0..w) and
# of the source and drain columns between them, in um. The contact is the
# diffusion contact layer of the columns (ndc or pdc).
proc atilay::finger_row {w l fingers {contact ndc}} {
    set licon [rule licon_size]
    set to_gate [rule licon_to_gate]
    set half_m1 [expr {([rule via_size] + 2 * [rule m1_via_encl]) / 2.0}]
    set pitch_cut [expr {[rule mcon_size] + [rule mcon_space]}]

    # along x
    set sd_in [expr {2 * $to_gate + $licon}]
    set sd_out [snap_up [expr {max([rule diff_past_gate], $to_gate + $licon + [rule diff_licon_end])}]]
    set pitch [expr {$l + $sd_in}]
    set xd [expr {2 * $sd_out + $fingers * $l + ($fingers - 1) * $sd_in}]
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$sd_out + $i * $pitch}]
    }
    set centres [list [expr {$sd_out - $to_gate - $licon / 2.0}]]
    for {set j 1} {$j < $fingers} {incr j} {
        lappend centres [expr {$sd_out + $j * $pitch - $sd_in / 2.0}]
    }
    lappend centres [expr {$xd - [lindex $centres 0]}]

    # along y, in the columns
    set span_lo [rule diff_licon_encl]
    set span_hi [expr {$w - [rule diff_licon_encl]}]
    set mcon_cuts [expr {int(floor(($span_hi - $span_lo + [rule mcon_space]) / $pitch_cut + 1e-9))}]
    set m1_half [expr {max(($mcon_cuts * $pitch_cut - [rule mcon_space]) / 2.0 + [rule m1_mcon_end],
                           $half_m1 + [rule m1_via_end] - [rule m1_via_encl] + [rule via1_tile_end])}]
    set m1_col_lo [snap_up [expr {$w / 2.0 - $m1_half}]]
    set m1_col_hi [expr {$w - $m1_col_lo}]

    # The mcon row snaps as contact_row places it, which may leave it a
    # grid step off the middle: the column follows it (m1.5).
    if {$mcon_cuts > 0} {
        set used [expr {$mcon_cuts * $pitch_cut - [rule mcon_space]}]
        set first [snap_up [expr {$span_lo + ($span_hi - $span_lo - $used) / 2.0}]]
        set m1_col_lo [expr {min($m1_col_lo, $first - [rule m1_mcon_end])}]
        set m1_col_hi [expr {max($m1_col_hi, $first + $used + [rule m1_mcon_end])}]
    }

    return [dict create diff_contact $contact \
        sd_out $sd_out pitch $pitch xd $xd gates $gates centres $centres half_m1 $half_m1 \
        span_lo $span_lo span_hi $span_hi mcon_cuts $mcon_cuts \
        m1_col_lo $m1_col_lo m1_col_hi $m1_col_hi \
        via_lo [expr {$m1_col_lo + [rule m1_via_end] - [rule m1_via_encl]}] \
        via_hi [expr {$m1_col_hi - [rule m1_via_end] + [rule m1_via_encl]}]]
}

# One source or drain column of a finger row, centred at xc: licon, li,
# mcon and met1, with via1 where it goes on to met2. The li may reach down
# to li_lo and the met1 up to m1_hi where the caller joins them to more.
proc atilay::sd_column {row xc via {li_lo ""} {m1_hi ""}} {
    dict with row {}
    set licon [rule licon_size]
    set x1 [expr {$xc - $licon / 2.0}]
    lassign [contact_row $diff_contact y $span_lo $span_hi $x1 $licon [rule licon_space]] -> first last
    if {$li_lo eq ""} {
        set li_lo [expr {$first - [rule li_licon_end]}]
    }
    if {$m1_hi eq ""} {
        set m1_hi $m1_col_hi
    }
    rect locali $x1 $li_lo [expr {$x1 + $licon}] [expr {$last + [rule li_licon_end]}]
    contact_row mcon y $span_lo $span_hi $x1 [rule mcon_size] [rule mcon_space]
    rect metal1 [expr {$xc - $half_m1}] $m1_col_lo [expr {$xc + $half_m1}] $m1_hi
    if {$via} {
        rect via1 [expr {$xc - $half_m1}] $via_lo [expr {$xc + $half_m1}] $via_hi
    }
}

# Cuts of one source or drain column: licon and mcon as contact_row places
# them, via1 as Magic's output fills the column's via1 paint with squares.
proc atilay::column_cuts {row} {
    dict with row {}
    set span [expr {$span_hi - $span_lo}]
    set licon [expr {int(floor(($span + [rule licon_space]) / ([rule licon_size] + [rule licon_space]) + 1e-9))}]
    set via [expr {[via1_squares [expr {2 * $half_m1}]] * [via1_squares [expr {$via_hi - $via_lo}]]}]
    return [dict create licon $licon mcon $mcon_cuts via $via]
}

# via1 squares along one side of via1 paint of the given length
proc atilay::via1_squares {length} {
    set size [rule via_size]
    set space [rule via_space]
    set border [rule m1_via_encl]
    return [expr {max(0, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9)))}]
}

proc atilay::pin {name layer x1 y1 x2 y2} {
    variable port_index
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    port make [incr port_index]
}

proc atilay::new_cell {name} {
    variable port_index
    set port_index 0
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
    }
    load $name -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# Bounding box in um of a cell use, or of the top cell.
proc atilay::cell_bbox {{use ""}} {
    if {$use eq ""} {
        select top cell
    } else {
        select cell $use
    }
    set bbox {}
    foreach value [box values] {
        lappend bbox [expr {$value * [rule grid]}]
    }
    select clear
    return $bbox
}

# ------------------------------------------------------------------------------
# Child cells
# ------------------------------------------------------------------------------

# Loads a built cell as the root: the one in memory, else its saved layout
# under build_dir. Magic would make an empty cell of a missing one.
proc atilay::load_built {cell procname} {
    variable build_dir
    if {$cell in [cellname list allcells]} {
        load $cell -silent
        return
    }
    set path [file join $build_dir mag $cell.mag]
    if {![file readable $path]} {
        error "$procname: cell $cell has no saved layout at $path"
    }
    load [file rootname $path] -silent
}

# Ports of a built cell in port order, each {name layer x1 y1 x2 y2} in um.
proc atilay::cell_ports {cell {procname atilay}} {
    load_built $cell $procname
    set grid [rule grid]
    box values 0 0 0 0
    set ports {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        set layer [goto $name]
        set rect [lmap value [box values] {expr {$value * $grid}}]
        lappend ports [list $name $layer {*}$rect]
    }
    box values 0 0 0 0
    if {![llength $ports]} {
        error "$procname: cell $cell has no ports"
    }
    return $ports
}

# Paint layers of a built cell and of every cell that it uses. Selecting
# the expanded cell gathers the paint of the whole hierarchy.
proc atilay::cell_layers {cell procname} {
    load_built $cell $procname
    select top cell
    expand
    set bbox [box values]
    select clear
    box values {*}$bbox
    select area
    set layers [lindex [what -list] 0]
    select clear
    box values 0 0 0 0
    return $layers
}

# Bounding box in um of a built cell, loaded from build_dir when it is not
# in memory yet.
proc atilay::saved_bbox {cell} {
    load_built $cell atilay
    return [cell_bbox]
}

# Labels the child's ports again in the top cell, except those named in
# skip, which the caller labels on its own shapes. Returns the names.
proc atilay::child_pins {ports skip} {
    set names {}
    foreach entry $ports {
        lassign $entry text layer x1 y1 x2 y2
        if {$text in $skip} {
            continue
        }
        rect $layer $x1 $y1 $x2 $y2
        pin $text $layer $x1 $y1 $x2 $y2
        lappend names $text
    }
    return $names
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Each built cell keeps the command that returns its netlist text, so that
# a wrapper takes its child's subcircuit from the child's own procedure.
proc atilay::write_netlist {name command} {
    variable netlists
    dict set netlists $name $command
    write_text [out_path netlist $name .spice] [{*}$command]
}

proc atilay::netlist_command {cell procname} {
    variable netlists
    if {![dict exists $netlists $cell]} {
        error "$procname: cell $cell has no netlist procedure, as it was not built in this session"
    }
    return [dict get $netlists $cell]
}

# The child's netlist followed by a subcircuit holding one instance of it.
proc atilay::wrapper_netlist {procname cell name ports names about} {
    set text [{*}[netlist_command $cell $procname]]
    set child_ports {}
    foreach entry $ports {
        lappend child_ports [lindex $entry 0]
    }
    append text "\n* $name : $about\n"
    append text ".subckt $name $names\n"
    append text "X1 $child_ports $cell\n"
    append text ".ends $name\n"
    return $text
}

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

proc atilay::out_path {kind name suffix} {
    variable build_dir
    set dir [file join $build_dir $kind]
    file mkdir $dir
    return [file join $dir $name$suffix]
}

proc atilay::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc atilay::save_cell {name} {
    variable build_dir
    set dir [file join $build_dir mag]
    file mkdir $dir [file join $build_dir gds]
    cellname filepath $name $dir
    save
}

proc atilay::write_gds {name} {
    variable build_dir
    load $name -silent
    gds write [out_path gds $name .gds]
}

# Report lines are "key = value" so that benches and tests read them alike.
proc atilay::write_report {name figures} {
    set text ""
    foreach {key value} $figures {
        append text "$key = $value\n"
    }
    write_text [out_path report $name .rpt] $text
}

# ------------------------------------------------------------------------------
# Current rows
# ------------------------------------------------------------------------------

# Rows of the conductors that carry a port's DC current, read by
# analysis/current_density.py. Layers take the names of the kit's tech LEF
# (met1, met2, mcon, via for via1, li1, licon). The share is the largest
# fraction of the port's current that the conductor carries at any point.
proc atilay::conductor_row {name layer width port share} {
    return [list conductor_$name "$layer [fmt $width] $port $share"]
}

proc atilay::cuts_row {name layer count port share} {
    return [list cuts_$name "$layer $count $port $share"]
}

# part / whole as a reduced fraction, or 1
proc atilay::share {part whole} {
    set a $part
    set b $whole
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    set part [expr {$part / $a}]
    set whole [expr {$whole / $a}]
    if {$whole == 1} {
        return $part
    }
    return $part/$whole
}

# ------------------------------------------------------------------------------
# Tap ring
# ------------------------------------------------------------------------------

# A closed tap ring of the given width whose inner edge is the box
# (x1 y1 x2 y2), contacted to li and covered in met1. Top and bottom rows
# run the full length; the side columns stop clear of the corner contacts.
# A narrow ring has one row of contacts, centred across it. A ring wider
# than one row pitch (tap_row_pitch) carries rows across its whole width,
# at most that pitch apart, so that no part of the tap or of the well
# round it lies far from a contact (nwell.4 and the latch-up reach).
proc atilay::tap_ring {x1 y1 x2 y2 width {tap psubdiff} {cut psubdiffcont}} {
    set licon [rule licon_size]
    set mcon [rule mcon_size]
    set xo1 [expr {$x1 - $width}]
    set yo1 [expr {$y1 - $width}]
    set xo2 [expr {$x2 + $width}]
    set yo2 [expr {$y2 + $width}]
    set sides [list \
        [list $xo1 $yo1 $xo2 $y1] [list $xo1 $y2 $xo2 $yo2] \
        [list $xo1 $y1 $x1 $y2] [list $x2 $y1 $xo2 $y2]]

    foreach side $sides {
        rect $tap {*}$side
    }

    # contact rows, each at its inset from the ring's outer edge
    set insets [tap_row_insets $width]
    set inner [expr {$width - [lindex $insets end]}]
    foreach inset $insets {
        foreach row_at [list [expr {$yo1 + $inset}] [expr {$yo2 - $inset - $licon}]] {
            contact_row $cut x [expr {$xo1 + [lindex $insets 0]}] [expr {$xo2 - [lindex $insets 0]}] \
                $row_at $licon [rule licon_space]
            contact_row mcon x [expr {$xo1 + [lindex $insets 0]}] [expr {$xo2 - [lindex $insets 0]}] \
                $row_at $mcon [rule mcon_space]
        }
    }
    set clear_licon [expr {[rule licon_space] - ($inner - $licon)}]
    set clear_mcon [expr {[rule mcon_space] - ($inner - $licon)}]
    foreach inset $insets {
        foreach col_at [list [expr {$xo1 + $inset}] [expr {$xo2 - $inset - $licon}]] {
            contact_row $cut y [expr {$y1 + $clear_licon}] [expr {$y2 - $clear_licon}] \
                $col_at $licon [rule licon_space]
            contact_row mcon y [expr {$y1 + $clear_mcon}] [expr {$y2 - $clear_mcon}] \
                $col_at $mcon [rule mcon_space]
        }
    }

    foreach side $sides {
        rect locali {*}$side
        rect metal1 {*}$side
    }
    return [list $xo1 $yo1 $xo2 $yo2]
}

# Insets of a ring's contact rows from its outer edge, outermost first. One
# row is centred; wider rings take rows from licon.7 inside each edge, evenly
# spread at most tap_row_pitch apart, each snapped to the grid.
proc atilay::tap_row_insets {width} {
    set licon [rule licon_size]
    set centred [snap_up [expr {($width - $licon) / 2.0}]]
    set first [rule tap_licon_end]
    set last [expr {$width - [rule tap_licon_end] - $licon}]
    set band [expr {$last - $first}]
    if {$band < [rule tap_row_pitch] - 1e-9} {
        return [list $centred]
    }
    set gaps [expr {int(ceil($band / [rule tap_row_pitch] - 1e-9))}]
    set insets {}
    for {set k 0} {$k <= $gaps} {incr k} {
        lappend insets [snap_up [expr {$first + $k * $band / $gaps}]]
    }
    return $insets
}

# A closed n-tap ring inside a closed n-well ring. The box is the inner
# edge of the well; the tap starts inset from it and the well reaches
# outset past the tap. Returns the outer edges of the tap and of the well.
proc atilay::ntap_ring {x1 y1 x2 y2 width inset outset} {
    set tap [tap_ring [expr {$x1 - $inset}] [expr {$y1 - $inset}] \
                      [expr {$x2 + $inset}] [expr {$y2 + $inset}] \
                      $width nsubdiff nsubdiffcont]
    lassign $tap tx1 ty1 tx2 ty2
    set wx1 [expr {$tx1 - $outset}]
    set wy1 [expr {$ty1 - $outset}]
    set wx2 [expr {$tx2 + $outset}]
    set wy2 [expr {$ty2 + $outset}]
    rect nwell $wx1 $wy1 $wx2 $y1
    rect nwell $wx1 $y2 $wx2 $wy2
    rect nwell $wx1 $y1 $x1 $y2
    rect nwell $x2 $y1 $wx2 $y2
    return [list $tap [list $wx1 $wy1 $wx2 $wy2]]
}
