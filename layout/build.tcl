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

    # The one draw of a random draw of sizes (seed 41224) that builds but
    # failed DRC: a deep n-well pocket with a wide n-tap ring.
    lappend cells [atilay::deep_nwell cell rf_nfet_w2p00_l0p15_nf16 \
        clearance 0.29 gap 61.385 inside 82.095 outside 90.54 width 66.11 \
        name rf_nfet_w2p00_l0p15_nf16_dnw_clearance0p29_gap61p385_inside82p095_outside90p54_width66p11]

    foreach cell $cells {
        atilay::write_gds $cell
    }
    puts "built: $cells"
} message]} {
    puts stderr $::errorInfo
    puts stderr "layout/build.tcl stopped: $message"
    exit 1
}
quit -noprompt
