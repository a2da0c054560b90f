# ==============================================================================
# draws.test : sizes of a random draw that the procedures accepted and drew
# wrong, each refused by name or drawn
# ==============================================================================
# The draw (seed 41224, two parameter sets a primitive, skewed toward the
# ends of each accepted range) found sizes that failed DRC, stopped part-way
# off the grid, or were read in ways the procedures did not mean. Each case
# holds what the procedure must do with the size: refuse it by name, or
# return the cell it drew. A case that fails stays listed in
# signoff/pending until its procedure is mended.

source [file join [file dirname [info script]] setup.tcl]

# The error of a call and whether it left any new cell in memory.
proc refusal {script} {
    set before [cellname list allcells]
    set message [error_of $script]
    set made {}
    foreach cell [cellname list allcells] {
        if {$cell ni $before} {
            lappend made $cell
        }
    }
    return [list $message $made]
}

# ------------------------------------------------------------------------------
# Draws that failed DRC
# ------------------------------------------------------------------------------

test draw_rf_nfet_wide {rf_nfet of 116 fingers of 56.56 um with an 18.42 um strap} {
    refusal {atilay::rf_nfet w 56.56 l 0.235 nf 116 strap 18.42 bus 0.34 ring 0.285}
} {{rf_nfet: strap = 18.42 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)} {}}

test draw_rf_nfet_wide_latchup {the same rf_nfet with its strap at 3 um, past the latch-up reach} {
    refusal {atilay::rf_nfet w 56.56 l 0.235 nf 116 strap 3.0 bus 0.34 ring 0.285}
} {{rf_nfet: w = 56.56, l = 0.235, nf = 116, strap = 3.0, bus = 0.34 and ring = 0.285 put diffusion 32.205 um from the nearest contact of the own tap ring, over 14.915 um (LU.2)} {}}

test draw_mirror_n_long_fingers {nfet mirror 1:24 of 88.87 um fingers with a 16.555 um strap} {
    refusal {atilay::mirror device n w 88.87 l 0.21 ratio 24 units 1 dummies 4 strap 16.555 bus 0.29 ring 0.275}
} {{mirror: strap = 16.555 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)} {}}

test draw_mirror_n_wide_bus {nfet mirror 1:26 of 83.16 um fingers with a 3.115 um bus} {
    refusal {atilay::mirror device n w 83.16 l 0.18 ratio 26 units 2 dummies 4 strap 8.82 bus 3.115 ring 0.315}
} {{mirror: strap = 8.82 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)} {}}

test draw_mirror_p_far_ring {pfet mirror whose n-tap ring stands 18.08 um off} {
    refusal {atilay::mirror device p w 0.595 l 0.68 ratio 25 units 1 dummies 4 strap 0.265 bus 3.815 ring 18.08}
} {{mirror: w = 0.595, l = 0.68, ratio = 25, units = 1, dummies = 4, strap = 0.265, bus = 3.815 and ring = 18.08 put diffusion 22.782 um from the nearest contact of the own tap ring, over 14.915 um (LU.3)} {}}

test draw_mirror_p_long {pfet mirror of 55.28 um length with a 19.665 um bus} {
    refusal {atilay::mirror device p w 0.545 l 55.28 ratio 1 units 7 dummies 1 strap 14.39 bus 19.665 ring 15.47}
} {{mirror: strap = 14.39 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)} {}}

test draw_diff_pair_long {pair of 74.17 um length with a 7.62 um bus} {
    refusal {atilay::diff_pair w 6.39 l 74.17 rows 2 units 4 dummies 4 strap 0.305 bus 7.62 ring 13.285}
} {{diff_pair: w = 6.39, l = 74.17, units = 4, rows = 2, dummies = 4, strap = 0.305, bus = 7.62 and ring = 13.285 put diffusion 43.700 um from the nearest contact of the own tap ring, over 14.915 um (LU.2)} {}}

# The ring itself was clean; its child is refused before the ring is made.
test draw_nwell_ring_child {nwell_ring round the refused rf_nfet} {
    refusal {atilay::nwell_ring cell [atilay::rf_nfet w 56.56 l 0.235 nf 116 strap 18.42 bus 0.34 ring 0.285] clearance 0.59 width 0.485}
} {{rf_nfet: strap = 18.42 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)} {}}

# ------------------------------------------------------------------------------
# Legal values that stopped part-way off the grid
# ------------------------------------------------------------------------------

# Each is built by layout/build.tcl and signed off; here the call must
# return the cell's name.
test draw_rf_nfet_w_odd {rf_nfet with w an odd number of grid steps} {
    list [atilay::rf_nfet w 0.535] [atilay::rf_nfet w 2.005]
} {rf_nfet_w0p535_l0p15_nf16 rf_nfet_w2p005_l0p15_nf16}

test draw_mirror_l_odd {mirror with l an odd number of grid steps} {
    list [atilay::mirror l 0.205] [atilay::mirror l 55.275]
} {mirror_n_w2p00_l0p205_r4 mirror_n_w2p00_l55p275_r4}

test draw_diff_pair_odd {diff_pair with l, w and bus odd numbers of grid steps} {
    list [atilay::diff_pair l 1.005] [atilay::diff_pair w 6.385] [atilay::diff_pair bus 0.605]
} {diff_pair_w2p00_l1p005_u4 diff_pair_w6p385_l0p50_u4 diff_pair_w2p00_l0p50_u4_bus0p605}

test draw_diff_pair_bus_odd_wide {diff_pair with a 7.615 um bus, past the latch-up reach} {
    refusal {atilay::diff_pair bus 7.615}
} {{diff_pair: w = 2.0, l = 0.5, units = 4, rows = 2, dummies = 1, strap = 0.5, bus = 7.615 and ring = 0.3 put diffusion 20.405 um from the nearest contact of the own tap ring, over 14.915 um (LU.2)} {}}

# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

test draw_nf_hex {a finger count written in hexadecimal} {
    refusal {atilay::rf_nfet nf 0x10}
} {{rf_nfet: nf = "0x10" is not a whole number} {}}

test draw_w_nan {a width that is not a number} {
    refusal {atilay::rf_nfet w NaN}
} {{rf_nfet: w = "NaN" is not a decimal number} {}}

test draw_names_apart {l 0.235 and l 0.23 give two names} {
    list [atilay::rf_nfet_name 2.0 0.235 16] [atilay::rf_nfet_name 2.0 0.23 16]
} {rf_nfet_w2p00_l0p235_nf16 rf_nfet_w2p00_l0p23_nf16}

test draw_deep_nwell_width_over {deep_nwell refuses a width over 100 um} {
    refusal {atilay::deep_nwell cell t_draw_any inside 60.0 outside 60.0 width 100.005}
} {{deep_nwell: width = 100.005 is over 100.0} {}}

cleanupTests
