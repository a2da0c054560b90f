# ==============================================================================
# check_isolation.test : deep n-well pocket and guard ring check
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
source [file join $root layout check_isolation.tcl]

set cases tests/cases/isolation

# Exit code and last line of the command line. On a non-zero exit, exec
# appends its own line to the output, which is dropped.
proc run_command {arguments} {
    set code 0
    if {[catch {exec tclsh layout/check_isolation.tcl {*}$arguments 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list stopped $output]
        }
        set code [lindex $status 2]
        set output [string trimright [string range $output 0 end-[string length "child process exited abnormally"]]]
    }
    list $code [lindex [split $output \n] end]
}

proc run_check {folder {device dev} {top top.mag}} {
    run_command [list [file join $::cases $folder $top] $device]
}

# ------------------------------------------------------------------------------
# Loop decision
# ------------------------------------------------------------------------------

# four sides of unequal width and a point of interest in the hole
set sides {{0 0 100 10} {0 90 100 130} {0 10 5 90} {70 10 100 90}}

test isolation_loop_closed {four unequal sides hold the interest, in both orders} {
    list [isolation::holds $sides {{40 40 50 50}}] [isolation::holds [lreverse $sides] {{40 40 50 50}}]
} {1 1}

test isolation_loop_side_missing {three sides leave the loop open, in both orders} {
    set three [lrange $sides 0 2]
    list [isolation::holds $three {{40 40 50 50}}] [isolation::holds [lreverse $three] {{40 40 50 50}}]
} {0 0}

test isolation_loop_interest_order {two unequal interest shapes in both orders} {
    set interest {{10 20 60 30} {50 40 55 80}}
    list [isolation::holds $sides $interest] [isolation::holds $sides [lreverse $interest]]
} {1 1}

test isolation_loop_interest_at_edge {interest up to the ring's inner edge is held} {
    isolation::holds $sides {{5 10 70 90}}
} 1

test isolation_loop_interest_on_ring {interest one unit into the ring is not held} {
    list [isolation::holds $sides {{5 10 71 90}}] [isolation::holds $sides {{4 10 70 90}}]
} {0 0}

test isolation_loop_corner {sides that meet only at their corners leave the loop open} {
    isolation::holds {{0 0 100 10} {0 90 100 100} {-10 10 0 90} {100 10 110 90}} {{40 40 50 50}}
} 0

test isolation_loop_two_holes {interest split over two holes is not held} {
    set bar [concat $sides {{5 45 70 55}}]
    list [isolation::holds $bar {{20 20 30 30}}] [isolation::holds $bar {{20 20 30 30} {20 70 30 80}}]
} {1 0}

test isolation_loop_no_interest {nothing to hold} {
    isolation::holds $sides {}
} 0

# ------------------------------------------------------------------------------
# Cover, contact and joins
# ------------------------------------------------------------------------------

test isolation_cover_at_edge {a shape up to the edge of the cover is covered} {
    isolation::uncovered {0 0 10 10} {{0 0 10 10}}
} {}

test isolation_cover_past_edge {one unit past the cover is left} {
    isolation::uncovered {0 0 11 10} {{0 0 10 10}}
} {{10 0 11 10}}

test isolation_cover_two_rects {two abutting covers, in both orders} {
    list [isolation::uncovered {0 0 20 10} {{0 0 12 10} {12 0 20 10}}] \
        [isolation::uncovered {0 0 20 10} {{12 0 20 10} {0 0 12 10}}]
} {{} {}}

test isolation_touch {abutting shapes touch, one unit apart they do not} {
    list [isolation::touch {0 0 10 10} {10 0 20 10}] [isolation::touch {0 0 10 10} {11 0 20 10}]
} {1 0}

test isolation_joined {a shared edge joins, a shared corner does not} {
    list [isolation::joined {0 0 10 10} {10 5 20 15}] [isolation::joined {0 0 10 10} {10 10 20 20}]
} {1 0}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test isolation_pass {pocket, n-well ring and guard ring in the top cell} {
    run_check pass
} {0 {isolation: PASS}}

test isolation_pass_split {device and pocket placed apart by their transforms} {
    run_check pass_split
} {0 {isolation: PASS}}

test isolation_inner_deleted {own and inner rings deleted, guard ring kept} {
    run_check inner_deleted
} {0 {isolation: PASS}}

test isolation_guard_open {guard ring with its right side missing} {
    run_check guard_open
} {1 {isolation: FAIL}}

test isolation_guard_deleted {guard ring deleted, own and inner rings kept} {
    run_check guard_deleted
} {1 {isolation: FAIL}}

test isolation_guard_in_child {guard ring drawn only in a child cell} {
    run_check guard_in_child
} {1 {isolation: FAIL}}

test isolation_inner_in_top {inner ring painted in the top cell over the pocket, guard ring deleted} {
    run_check inner_in_top
} {1 {isolation: FAIL}}

test isolation_guard_on_ring {guard ring side drawn over the pocket's n-well ring} {
    run_check guard_on_ring
} {1 {isolation: FAIL}}

test isolation_guard_over_nwell {guard ring side crossed by another n-well} {
    run_check guard_over_nwell
} {1 {isolation: FAIL}}

test isolation_guard_over_dnwell {guard ring side lying partly over another deep n-well} {
    run_check guard_over_dnwell
} {1 {isolation: FAIL}}

test isolation_pocket_short {notch in the deep n-well under the gate} {
    run_check pocket_short
} {1 {isolation: FAIL}}

test isolation_pocket_moved {pocket moved off the device by its transform} {
    run_check pocket_moved
} {1 {isolation: FAIL}}

test isolation_device_outside {second use of the device outside the pocket} {
    run_check device_outside
} {1 {isolation: FAIL}}

test isolation_nwell_open {n-well ring of the pocket with a side missing} {
    run_check nwell_open
} {1 {isolation: FAIL}}

test isolation_no_device {device cell not used under the top cell} {
    run_check no_device
} {1 {isolation: FAIL}}

test isolation_wrong_device {device name that no cell carries} {
    run_check pass nokit_device
} {1 {isolation: FAIL}}

test isolation_top_missing {top cell file missing} {
    run_check pass dev absent.mag
} {1 {isolation: FAIL}}

test isolation_child_missing {child cell file missing} {
    run_check child_missing
} {1 {isolation: FAIL}}

test isolation_garbled {rect line with a letter in a coordinate} {
    run_check garbled
} {1 {isolation: FAIL}}

test isolation_empty_rect {rect with x2 equal to x1} {
    run_check empty_rect
} {1 {isolation: FAIL}}

test isolation_bad_magscale {child cell at magscale 1 1} {
    run_check bad_magscale
} {1 {isolation: FAIL}}

# Magic writes no magscale line for a cell drawn on the 0.01 um grid alone,
# as it does for mim_decap: such a cell is read at twice its numbers. The
# large copy holds the passing pocket's own numbers without the line, so
# read at twice them its n-well ring leaves the guard ring's hole.
test isolation_no_magscale {pocket cell without a magscale line, halved numbers} {
    run_check pass_no_magscale
} {0 {isolation: PASS}}

test isolation_no_magscale_large {pocket cell without a magscale line, numbers of 1 2} {
    run_check no_magscale_large
} {1 {isolation: FAIL}}

test isolation_array {arrayed use} {
    run_check array_use
} {1 {isolation: FAIL}}

test isolation_truncated {child file without its end line} {
    run_check truncated
} {1 {isolation: FAIL}}

test isolation_cycle {cell used inside itself} {
    run_check cycle
} {1 {isolation: FAIL}}

test isolation_no_arguments {command line without arguments} {
    run_command {}
} {1 {isolation: FAIL}}

# ------------------------------------------------------------------------------
# Fault lists
# ------------------------------------------------------------------------------

test isolation_faults_pass {no fault on the passing structure} {
    isolation::check $cases/pass/top.mag dev
} {}

test isolation_faults_guard_deleted {one fault, the guard ring} {
    isolation::check $cases/guard_deleted/top.mag dev
} {{no guard ring around top/pocket_0/dev_0: the p-tap of top off dnwell and nwell does not close around its pocket and n-well ring}}

test isolation_faults_pocket_short {gate, one diffusion and one contact outside the pocket} {
    isolation::check $cases/pocket_short/top.mag dev
} {{pocket short of the device: 3 of 5 shapes of top/pocket_0/dev_0 lie outside dnwell (first: nmos at 23 15.5 25 15.65 um)}}

test isolation_faults_nwell_open {one fault, the n-well ring} {
    isolation::check $cases/nwell_open/top.mag dev
} {{no closed n-well ring around top/pocket_0/dev_0: the nwell over its pocket does not close around the device}}

test isolation_faults_no_device {device not used} {
    isolation::check $cases/no_device/top.mag dev
} {{device dev is not used under top}}

test isolation_faults_child_missing {missing child file} {
    isolation::check $cases/child_missing/top.mag dev
} [list "$cases/child_missing/dev.mag is missing or unreadable"]

test isolation_faults_garbled {garbled rect line} {
    isolation::check $cases/garbled/top.mag dev
} [list "$cases/garbled/dev.mag:9: cannot parse \"rect 130 0 230 4O0\""]

test isolation_faults_array {arrayed use} {
    isolation::check $cases/array_use/top.mag dev
} [list "$cases/array_use/pocket.mag:18: arrays are not supported \"array 0 1 300 0 0 0\""]

# ------------------------------------------------------------------------------
# The built test structure
# ------------------------------------------------------------------------------

# The signed-off structure from build/: the input device inside its pocket
# inside a ptap_ring on VSS. Damaged copies are written to build/test.
set structure rf_nfet_w2p00_l0p15_nf16_dnw_ptap
set device rf_nfet_w2p00_l0p15_nf16

proc structure_copy {folder} {
    set target [file join build test isolation $folder]
    file delete -force $target
    file mkdir $target
    foreach cell [list $::structure ${::device}_dnw $::device] {
        file copy build/mag/$cell.mag $target
    }
    return $target
}

# Drops tap rectangles of the top cell's own paint from the copy, those
# whose left edge lies at or right of x_from (in Magic units).
proc drop_tap {folder x_from} {
    set path [file join $folder $::structure.mag]
    set kept {}
    set layer ""
    foreach line [split [string trimright [read [set handle [open $path]]]] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer in {psubdiff psubdiffcont}
                && [regexp {^rect (-?\d+) } $line -> x1] && $x1 >= $x_from} {
            continue
        }
        lappend kept $line
    }
    close $handle
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
}

test isolation_built_pass {the built structure passes} {
    run_command [list build/mag/$structure.mag $device]
} {0 {isolation: PASS}}

test isolation_built_guard_deleted {the built structure with its guard ring erased, inner rings kept} {
    set folder [structure_copy guard_deleted]
    drop_tap $folder -1000000
    run_command [list $folder/$structure.mag $device]
} {1 {isolation: FAIL}}

# The pocket's inner ring is painted in the pocket cell, over its deep
# n-well, so it is no guard ring even where that cell is the top.
test isolation_built_inner_ring {the pocket cell alone, whose only top-level ring lies inside the pocket} {
    set faults [isolation::check build/mag/${device}_dnw.mag $device]
    list [llength $faults] [string match "no guard ring around *" [lindex $faults 0]]
} {1 1}

test isolation_built_lna {the built LNA: M1 in its pocket inside the top cell's guard ring} {
    run_command [list build/mag/lna.mag rf_nfet_w2p00_l0p15_nf56_bus3p00]
} {0 {isolation: PASS}}

test isolation_built_guard_open {the built structure with the right side of its guard ring erased} {
    set folder [structure_copy guard_open]
    load build/mag/$structure.mag
    lassign [atilay::cell_bbox] x1 y1 x2 y2
    drop_tap $folder [atilay::iu [expr {$x2 - 0.41}]]
    run_command [list $folder/$structure.mag $device]
} {1 {isolation: FAIL}}

cleanupTests
