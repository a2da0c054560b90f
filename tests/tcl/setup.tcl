# ==============================================================================
# setup.tcl : common set-up of the atilay Tcl tests
# ==============================================================================

package require tcltest
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
lappend auto_path [file join $root layout]
package require atilay
source [file join $root benches figures.tcl]

units internal
snap internal
drc off
set atilay::build_dir build/test

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Magic's full rules over a cell and everything below it.
proc drc_errors {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    return [drc list count total]
}

# Rectangles of one layer in a cell's own paint, in um, as saved. When
# every coordinate is a whole number of lambda, twice the grid, Magic saves
# the cell in lambda and writes no magscale line.
proc mag_rects {cell layer} {
    set scale [expr {2 * [atilay::rule grid]}]
    set rects {}
    set inside 0
    foreach line [figures::read_lines [file join $atilay::build_dir mag $cell.mag]] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * [atilay::rule grid] * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            set inside [expr {$section eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [format %.3f [expr {$value * $scale}]]
            }
            lappend rects $rect
        }
    }
    return [lsort $rects]
}

# Cuts that Magic's GDS output places inside a box, in um.
proc cif_cuts {cell layer x1 y1 x2 y2} {
    load $cell -silent
    box values [atilay::iu $x1] [atilay::iu $y1] [atilay::iu $x2] [atilay::iu $y2]
    cif see $layer
    set count [feedback count]
    feedback clear
    return $count
}

# Bounding box of a cell in um, each value formatted to the nanometre.
proc bbox_of {cell} {
    set bbox {}
    foreach value [atilay::saved_bbox $cell] {
        lappend bbox [format %.3f $value]
    }
    return $bbox
}

# Smallest box around a list of rectangles, formatted as mag_rects gives them.
proc extent {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        set x1 [expr {min($x1, $rx1)}]
        set y1 [expr {min($y1, $ry1)}]
        set x2 [expr {max($x2, $rx2)}]
        set y2 [expr {max($y2, $ry2)}]
    }
    return [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

# The four rectangles in which Magic saves a ring between two boxes.
proc ring_rects {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer ox1 oy1 ox2 oy2
    set rects [list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y1 $x1 $y2] \
                    [list $x2 $y1 $ox2 $y2] [list $ox1 $y2 $ox2 $oy2]]
    return [lsort [lmap rect $rects {lmap value $rect {format %.3f $value}}]]
}
