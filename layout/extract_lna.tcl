# ==============================================================================
# extract_lna.tcl : the project's own extraction of the LNA's GDS
# ==============================================================================

# Flat, capacitance only, every net named as the layout labels it. The
# faults whose layout no longer matches the schematic read this netlist,
# as signoff's extraction only serves a layout that matches.
if {[catch {
    set source build/gds/lna.gds
    set target build/extracted/lna_own.spice
    if {![file readable $source]} {
        error "$source is missing"
    }
    file mkdir build/extracted/own
    cd build/extracted/own
    drc off
    gds read ../../gds/lna.gds
    load lna -silent
    flatten lna_flat
    load lna_flat -silent
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o lna_flat.spice
    cd ../../..
    set handle [open build/extracted/own/lna_flat.spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt lna_flat } $text]} {
        error "Magic wrote no subcircuit lna_flat"
    }
    set handle [open $target w]
    # the core's inner nets carry the core's use name in the flat cell
    set text [regsub -all {\mlna_core_[0-9]+\.} $text {}]
    set text [regsub -all -line {[ \t]+\$.*$} $text {}]
    puts -nonewline $handle [regsub -all -line {^(\.subckt|\.ends) lna_flat\M} $text {\1 lna}]
    close $handle
} message]} {
    puts stderr "layout/extract_lna.tcl stopped: $message"
    exit 1
}
puts "written: build/extracted/lna_own.spice"
quit -noprompt
