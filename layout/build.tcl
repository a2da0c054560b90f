# ==============================================================================
# build.tcl : builds every atilay cell from source
# ==============================================================================

# Magic reports an error in a script it runs and then exits 0, so the build
# catches every error itself and exits 1 with the cause.
if {[catch {
    lappend auto_path [file dirname [file normalize [info script]]]
    package require atilay

    units internal
    snap internal
    drc off

    # RF transistors, each inside a guard ring, an n-well ring and a pocket
    set cells {}
    set pockets {}
    foreach {w l nf} {
        2.0  0.15  16
        2.0  0.30  32
        2.0  0.15  64
    } {
        set device [atilay::rf_nfet w $w l $l nf $nf]
        lappend cells [atilay::ptap_ring cell $device]
        lappend cells [atilay::nwell_ring cell $device]
        lappend pockets [atilay::deep_nwell cell $device]
    }
    lappend cells {*}$pockets

    # Isolation test structure. The pocket's body B is not the substrate, so
    # the guard ring outside takes a net of its own.
    lappend cells [atilay::ptap_ring cell [lindex $pockets 0] net VSS]

    # Current mirrors of 4/1 um units, nfet then pfet
    foreach device {n p} {
        foreach ratio {1 4 8} {
            lappend cells [atilay::mirror device $device w 2.0 l 1.0 ratio $ratio]
        }
    }

    # The LNA's bias mirrors at the sizes of analysis/inputs.toml
    lappend cells [atilay::mirror device n w 8.0 l 8.0 ratio 4]
    lappend cells [atilay::mirror device p w 24.0 l 2.0 ratio 32]

    # Common-centroid pairs of 2/0.5 um units
    foreach {units rows} {
        4   2
        8   2
        16  4
    } {
        lappend cells [atilay::diff_pair w 2.0 l 0.5 units $units rows $rows]
    }

    # res_high_po: the LNA load, a 20 Ohm degeneration, a serpentine
    foreach {w l segments strings} {
        1.41  6.36  1  4
        5.73  0.51  1  5
        1.41  4.35  4  1
    } {
        lappend cells [atilay::res_poly w $w l $l segments $segments strings $strings]
    }

    # MIM arrays of 4 x 4 um units for a capacitor DAC
    foreach n {2 4 8} {
        lappend cells [atilay::mim_array n $n w 4.0 l 4.0]
    }

    # MIM decoupling of 10 um units; the LNA's two follow with its cells
    lappend cells [atilay::mim_decap rows 2 cols 2 w 10.0 l 10.0]

    # The LNA's cells at the sizes of analysis/design_point.json
    set parts [atilay::lna_parts [file join [file dirname [info script]] .. analysis design_point.json]]
    set lna_cells [atilay::lna_build $parts]
    dict for {part cell} $lna_cells {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }

    # Sizes of a random draw (seed 41224) that stopped off the grid or
    # failed DRC before the procedures were mended, then sizes at the mended
    # limits: buses over 3 um, straps at 3 um, wide tap rings, a ring brought
    # within the latch-up reach, and the long fingers of the draw.
    lappend cells [atilay::rf_nfet w 0.535]
    lappend cells [atilay::rf_nfet w 2.005]
    lappend cells [atilay::mirror l 0.205]
    lappend cells [atilay::mirror l 55.275]
    lappend cells [atilay::diff_pair l 1.005]
    lappend cells [atilay::diff_pair w 6.385]
    lappend cells [atilay::diff_pair bus 0.605]
    lappend cells [atilay::deep_nwell cell rf_nfet_w2p00_l0p15_nf16 \
        clearance 0.29 gap 61.385 inside 82.095 outside 90.54 width 66.11]
    lappend cells [atilay::rf_nfet w 5.0 l 0.235 nf 16 strap 3.0 bus 3.5 ring 0.285]
    lappend cells [atilay::mirror device n w 10.0 l 0.18 ratio 26 units 2 dummies 4 \
        strap 3.0 bus 3.115 ring 0.315]
    lappend cells [atilay::mirror device p w 0.595 l 0.68 ratio 25 units 1 dummies 4 \
        strap 0.265 bus 3.815 ring 1.0]
    lappend cells [atilay::mirror device n w 88.87 l 0.21 ratio 24 units 1 dummies 4 \
        strap 3.0 bus 0.29 ring 0.275]
    lappend cells [atilay::mirror device p w 0.545 l 55.28 ratio 1 units 7 dummies 1]
    lappend cells [atilay::diff_pair w 2.0 l 1.0 units 4 rows 2 dummies 4 \
        strap 0.305 bus 3.05 ring 0.3]
    lappend cells [atilay::ptap_ring cell rf_nfet_w2p00_l0p15_nf16 clearance 0.28 width 3.5]
    lappend cells [atilay::nwell_ring cell rf_nfet_w2p00_l0p15_nf16 clearance 0.59 width 3.5]

    foreach cell $cells {
        atilay::write_gds $cell
    }
    puts "built: $cells"

    # The LNA itself, core and guard ring, from the same cells; its GDS is
    # written by layout/lna_gds.tcl
    atilay::lna $lna_cells
    puts "built lna: lna_core lna"
} message]} {
    puts stderr $::errorInfo
    puts stderr "layout/build.tcl stopped: $message"
    exit 1
}
quit -noprompt
