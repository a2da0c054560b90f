# ==============================================================================
# check_isolation.tcl : deep n-well pocket and guard ring check
# ==============================================================================

namespace eval isolation {
    variable device_layers  {nmos ndiff ndiffc pmos pdiff pdiffc}
    variable tap_layers     {psubdiff psubdiffcont}
    variable well_layers    {dnwell nwell}
    variable skipped        {labels properties}
    variable unit_um        0.005
}

# ------------------------------------------------------------------------------
# Reading .mag files
# ------------------------------------------------------------------------------

# Paint of one cell as a dict of layer to rects, and its uses, each a dict
# of cell, id, transform and place in the file. A line that cannot be read
# stops the read.
proc isolation::read_mag {path} {
    variable skipped
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing or unreadable"
    }
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        error "$path cannot be read ($message)"
    }

    set layers {}
    set uses {}
    set use {}
    set section start
    set magscale ""
    set tech ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }

        # section titles end any open use
        if {[regexp {^<< (\S+) >>$} [string trim $line] -> title]} {
            if {[dict size $use]} {
                lappend uses [close_use $use]
                set use {}
            }
            if {$section eq "start"} {
                error "$where: \"magic\" line is missing"
            }
            if {$title eq "end"} {
                set ended 1
                break
            }
            set section [expr {$title in $skipped ? "skip" : "paint"}]
            set layer $title
            continue
        }

        set key [lindex $words 0]
        if {$section eq "skip"} {
            if {$key eq "use"} {
                error "$where: use after \"<< $layer >>\" \"[string trim $line]\""
            }
            continue
        }

        set count [llength $words]
        if {$section eq "start"} {
            if {$words ne "magic"} {
                error "$where: \"magic\" line is missing"
            }
            set section header
            continue
        }
        if {$key eq "use"} {
            if {[dict size $use]} {
                lappend uses [close_use $use]
            }
            if {$count == 4} {
                error "$where: use with a library path is not supported \"[string trim $line]\""
            }
            if {$count != 2 && $count != 3} {
                error "$where: cannot parse \"[string trim $line]\""
            }
            set id [expr {$count == 3 ? [lindex $words 2] : [lindex $words 1]}]
            set use [dict create cell [lindex $words 1] id $id transform {} where $where]
            set section use
            continue
        }

        switch -- $section {
            header {
                if {$key eq "tech" && $count == 2} {
                    set tech [lindex $words 1]
                } elseif {$key eq "magscale" && $count == 3} {
                    set magscale [lrange $words 1 2]
                } elseif {$key eq "timestamp" && $count == 2 && [string is entier -strict [lindex $words 1]]} {
                } else {
                    error "$where: cannot parse \"[string trim $line]\""
                }
            }
            paint {
                if {$key eq "tri"} {
                    error "$where: triangles are not supported \"[string trim $line]\""
                }
                if {$key ne "rect" || ![integers [lrange $words 1 end] 4]} {
                    error "$where: cannot parse \"[string trim $line]\""
                }
                lassign [lrange $words 1 end] x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    error "$where: rect with no area \"[string trim $line]\""
                }
                dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            }
            use {
                if {$key eq "array"} {
                    error "$where: arrays are not supported \"[string trim $line]\""
                } elseif {$key eq "transform" && [integers [lrange $words 1 end] 6]} {
                    set transform [lrange $words 1 end]
                    if {![manhattan $transform]} {
                        error "$where: transform is not a Manhattan orientation \"[string trim $line]\""
                    }
                    dict set use transform $transform
                } elseif {$key eq "box" && [integers [lrange $words 1 end] 4]} {
                } elseif {$key eq "timestamp" && [integers [lrange $words 1 end] 1]} {
                } else {
                    error "$where: cannot parse \"[string trim $line]\""
                }
            }
        }
    }

    if {$section eq "start"} {
        error "$path: \"magic\" line is missing"
    }
    if {!$ended} {
        error "$path ends without \"<< end >>\""
    }
    if {$tech ne "sky130A"} {
        error "$path: tech \"$tech\" is not sky130A"
    }
    # Magic leaves the magscale line out of a cell drawn on the 0.01 um
    # grid alone, so such a cell's numbers are doubled into 0.005 um units.
    switch -- $magscale {
        "" { set factor 2 }
        "1 2" { set factor 1 }
        default { error "$path: magscale \"$magscale\" is neither sky130A's 1 2 nor absent" }
    }
    if {$factor != 1} {
        set scaled {}
        dict for {layer rects} $layers {
            dict set scaled $layer [lmap rect $rects {lmap value $rect {expr {$value * $factor}}}]
        }
        set layers $scaled
        set uses [lmap use $uses {
            lassign [dict get $use transform] a b c d e f
            dict set use transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
        }]
    }
    return [dict create layers $layers uses $uses]
}

proc isolation::close_use {use} {
    if {![llength [dict get $use transform]]} {
        error "[dict get $use where]: use of [dict get $use cell] has no transform"
    }
    return $use
}

proc isolation::integers {words count} {
    if {[llength $words] != $count} {
        return 0
    }
    foreach word $words {
        if {![string is entier -strict $word]} {
            return 0
        }
    }
    return 1
}

proc isolation::manhattan {transform} {
    lassign $transform a b c d e f
    foreach value [list $a $b $d $e] {
        if {$value ni {-1 0 1}} {
            return 0
        }
    }
    return [expr {$a * $b == 0 && $d * $e == 0 && abs($a * $e - $b * $d) == 1}]
}

# ------------------------------------------------------------------------------
# Transforms
# ------------------------------------------------------------------------------

# Outer transform applied after the inner one.
proc isolation::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
                 [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

proc isolation::move {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
    set u2 [expr {$a * $x2 + $b * $y2 + $c}]
    set v2 [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

proc isolation::cell_data {folder cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        dict set cells $cell [read_mag [file join $folder $cell.mag]]
    }
    return [dict get $cells $cell]
}

proc isolation::layer_rects {data layer} {
    set layers [dict get $data layers]
    if {[dict exists $layers $layer]} {
        return [dict get $layers $layer]
    }
    return {}
}

# Wells of every level are collected in flat. The shapes of a device use
# and of its children are collected in devices under the use's path.
proc isolation::walk {folder cell device transform path stack owner} {
    variable flat
    variable devices
    variable well_layers
    variable device_layers
    set data [cell_data $folder $cell]

    foreach layer $well_layers {
        foreach rect [layer_rects $data $layer] {
            dict lappend flat $layer [move $transform $rect]
        }
    }
    if {$owner ne ""} {
        foreach layer $device_layers {
            foreach rect [layer_rects $data $layer] {
                dict lappend devices $owner [list $layer [move $transform $rect]]
            }
        }
    }

    foreach use [dict get $data uses] {
        set child [dict get $use cell]
        if {$child in $stack} {
            error "[dict get $use where]: cell $child is used inside itself ([join $stack { -> }] -> $child)"
        }
        set child_path $path/[dict get $use id]
        set child_owner $owner
        if {$owner eq "" && $child eq $device} {
            set child_owner $child_path
            dict set devices $child_path {}
        }
        walk $folder $child $device [compose $transform [dict get $use transform]] \
            $child_path [concat $stack [list $child]] $child_owner
    }
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

proc isolation::overlap {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    return [expr {$x1 < $u2 && $u1 < $x2 && $y1 < $v2 && $v1 < $y2}]
}

# Closed rects that share a point, edges and corners included.
proc isolation::touch {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    return [expr {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2}]
}

# Overlap or a shared edge of some length. A shared corner alone does not join.
proc isolation::joined {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    set width [expr {min($x2, $u2) - max($x1, $u1)}]
    set height [expr {min($y2, $v2) - max($y1, $v1)}]
    return [expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}]
}

# Parts of a rect that no rect of a list covers.
proc isolation::uncovered {rect cover} {
    set pieces [list $rect]
    foreach hole $cover {
        lassign $hole u1 v1 u2 v2
        set next {}
        foreach piece $pieces {
            if {![overlap $piece $hole]} {
                lappend next $piece
                continue
            }
            lassign $piece x1 y1 x2 y2
            if {$y1 < $v1} {
                lappend next [list $x1 $y1 $x2 $v1]
            }
            if {$v2 < $y2} {
                lappend next [list $x1 $v2 $x2 $y2]
            }
            set low [expr {max($y1, $v1)}]
            set high [expr {min($y2, $v2)}]
            if {$x1 < $u1} {
                lappend next [list $x1 $low $u1 $high]
            }
            if {$u2 < $x2} {
                lappend next [list $u2 $low $x2 $high]
            }
        }
        set pieces $next
        if {![llength $pieces]} {
            break
        }
    }
    return $pieces
}

# Indices of the rects of a list that are joined, directly or through
# others, to any rect of seeds.
proc isolation::region {rects seeds} {
    set count [llength $rects]
    set reached {}
    set queue {}
    for {set index 0} {$index < $count} {incr index} {
        foreach seed $seeds {
            if {[overlap [lindex $rects $index] $seed]} {
                dict set reached $index 1
                lappend queue $index
                break
            }
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue index]
        set rect [lindex $rects $index]
        for {set other 0} {$other < $count} {incr other} {
            if {![dict exists $reached $other] && [joined $rect [lindex $rects $other]]} {
                dict set reached $other 1
                lappend queue $other
            }
        }
    }
    return [lsort -integer [dict keys $reached]]
}

# Closed loop by coordinate compression: the cells between the distinct edges
# are marked covered by the ring shapes, and the uncovered cells are filled
# from one cell of the interest. The loop holds the interest when the fill
# stays off the outer frame and reaches every interest cell. The fill also
# steps diagonally, so that shapes meeting only at a corner leave the loop open.
proc isolation::holds {ring interest} {
    if {![llength $interest]} {
        return 0
    }
    set xs {}
    set ys {}
    foreach rect [concat $ring $interest] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row($y) $index
        incr index
    }

    # 0 open, 1 covered, 2 filled
    set state [lrepeat [expr {$columns * $rows}] 0]
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            set base [expr {$j * $columns}]
            for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                lset state [expr {$base + $i}] 1
            }
        }
    }

    set cells {}
    foreach rect $interest {
        lassign $rect x1 y1 x2 y2
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                set cell [expr {$j * $columns + $i}]
                if {[lindex $state $cell]} {
                    return 0
                }
                lappend cells $cell
            }
        }
    }

    set start [lindex $cells 0]
    lset state $start 2
    set queue [list $start]
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        set i [expr {$cell % $columns}]
        set j [expr {$cell / $columns}]
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return 0
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set next [expr {($j + $dj) * $columns + $i + $di}]
            if {[lindex $state $next] == 0} {
                lset state $next 2
                lappend queue $next
            }
        }
    }
    foreach cell $cells {
        if {[lindex $state $cell] != 2} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

proc isolation::um {rect} {
    variable unit_um
    set values {}
    foreach value $rect {
        lappend values [string trimright [string trimright [format %.3f [expr {$value * $unit_um}]] 0] .]
    }
    return [join $values]
}

# Faults of a layout, one string each. An empty list passes.
proc isolation::check {path device} {
    variable cells {}
    variable flat [dict create dnwell {} nwell {}]
    variable devices {}
    variable tap_layers
    set top [file rootname [file tail $path]]
    set folder [file dirname $path]

    if {[catch {
        set data [cell_data $folder $top]
        walk $folder $top $device {1 0 0 0 1 0} $top [list $top] ""
    } message]} {
        return [list $message]
    }
    if {![dict size $devices]} {
        return [list "device $device is not used under $top"]
    }

    # substrate p-tap of the top cell alone
    set wells [concat [dict get $flat dnwell] [dict get $flat nwell]]
    set guard {}
    foreach layer $tap_layers {
        foreach rect [layer_rects $data $layer] {
            set free 1
            foreach well $wells {
                if {[touch $rect $well]} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend guard $rect
            }
        }
    }

    set faults {}
    set dnwell [dict get $flat dnwell]
    set nwell [dict get $flat nwell]
    dict for {use shapes} $devices {
        set rects {}
        foreach shape $shapes {
            lappend rects [lindex $shape 1]
        }
        if {![llength $rects]} {
            lappend faults "device use $use has no diffusion or gate shapes"
            continue
        }

        # device under the deep n-well
        set outside {}
        foreach shape $shapes {
            if {[llength [uncovered [lindex $shape 1] $dnwell]]} {
                lappend outside $shape
            }
        }
        if {[llength $outside]} {
            lassign [lindex $outside 0] layer rect
            lappend faults "pocket short of the device: [llength $outside] of [llength $shapes]\
                shapes of $use lie outside dnwell (first: $layer at [um $rect] um)"
        }

        set pocket {}
        foreach index [region $dnwell $rects] {
            lappend pocket [lindex $dnwell $index]
        }
        if {![llength $pocket]} {
            continue
        }

        # n-well ring on the pocket
        set ring {}
        foreach rect $nwell {
            foreach part $pocket {
                if {[overlap $rect $part]} {
                    lappend ring $rect
                    break
                }
            }
        }
        if {![holds $ring $rects]} {
            lappend faults "no closed n-well ring around $use: the nwell over its pocket does not close around the device"
        }

        # guard ring around the pocket
        if {![holds $guard [concat $ring $pocket]]} {
            lappend faults "no guard ring around $use: the p-tap of $top off dnwell and nwell does not close around its pocket and n-well ring"
        }
    }
    return $faults
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc isolation::main {arguments} {
    if {[llength $arguments] != 2} {
        puts "usage: tclsh check_isolation.tcl LAYOUT.mag DEVICE_CELL"
        puts "isolation: FAIL"
        return 1
    }
    lassign $arguments path device
    if {[catch {check $path $device} faults]} {
        set faults [list "check stopped: $faults"]
    }
    foreach fault $faults {
        puts $fault
    }
    if {[llength $faults]} {
        puts "isolation: FAIL"
        return 1
    }
    puts "isolation: PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [isolation::main $::argv]
}
