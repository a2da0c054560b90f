# ==============================================================================
# draws.test : sizes of a random draw that the procedures accepted and drew
# wrong, each refused by name or drawn
# ==============================================================================
# The draw (seed 41224, two parameter sets a primitive, skewed toward the
# ends of each accepted range) found sizes that failed DRC, stopped part-way
# off the grid, or were read in ways the procedures did not mean. A size
# that is drawn now is also built by layout/build.tcl and signed off in
# signoff/primitives.toml; a size that is refused is a case here.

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

# ------------------------------------------------------------------------------
# The mended limits, each just within and just past
# ------------------------------------------------------------------------------

test limit_strap_at {a gate strap of 3 um, the wide-metal width} {
    dict get [atilay::rf_nfet_params {strap 3.0}] strap
} 3.0

test limit_strap_over {a gate strap one grid step over 3 um, in each primitive} {
    list [lindex [refusal {atilay::rf_nfet strap 3.005}] 0] \
         [lindex [refusal {atilay::mirror strap 3.005}] 0] \
         [lindex [refusal {atilay::diff_pair strap 3.005}] 0]
} {{rf_nfet: strap = 3.005 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)} {mirror: strap = 3.005 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)} {diff_pair: strap = 3.005 is over 3.0 (met1 gate strap under the wide-metal width of met1.3b, kept by the builder)}}

# By hand for the default rf_nfet: the middle of the fingers lies w / 2 +
# m1_strap + strap + bus + ring from the ring's inner edge in y, 1.0 + 0.18
# + 0.5 + 0.6 + 0.3, and the contacts (0.41 - 0.17) / 2 = 0.12 further.
test limit_tap_distance_hand {the latch-up distance of the default rf_nfet by hand} {
    set p [atilay::rf_nfet_params {}]
    set g [atilay::rf_nfet_geometry $p]
    format %.3f [atilay::tap_distance [list [list 0.0 0.0 [dict get $g xd] 2.0]] [dict get $g ring_box]]
} 2.700

# With 128 fingers the row is far longer than wide, so w alone sets the
# distance: w / 2 + 1.58 + 0.12 reaches 14.915 um at w = 26.43 um.
test limit_latchup_n_at {fingers of 26.43 um, at the latch-up reach} {
    dict get [atilay::rf_nfet_params {w 26.43 nf 128}] w
} 26.43

test limit_latchup_n_over {fingers of 26.44 um, past the latch-up reach} {
    refusal {atilay::rf_nfet w 26.44 nf 128}
} {{rf_nfet: w = 26.44, l = 0.15, nf = 128, strap = 0.5, bus = 0.6 and ring = 0.3 put diffusion 14.920 um from the nearest contact of the own tap ring, over 14.915 um (LU.2)} {}}

# The pfet mirror's gate row sits 0.235 um off the diffusion (licon.9), so
# its distance is w / 2 + 0.205 + 0.5 + 0.6 + ring + 0.12 = 2.425 + ring.
test limit_latchup_p_at {a pfet mirror ring at the latch-up reach} {
    dict get [atilay::mirror_params {device p ring 12.49}] ring
} 12.49

test limit_latchup_p_over {a pfet mirror ring one grid step past the latch-up reach} {
    refusal {atilay::mirror device p ring 12.495}
} {{mirror: w = 2.0, l = 1.0, ratio = 4, units = 1, dummies = 1, strap = 0.5, bus = 0.6 and ring = 12.495 put diffusion 14.920 um from the nearest contact of the own tap ring, over 14.915 um (LU.3)} {}}

test limit_ptap_ring_wide {a tap ring over 3 um keeps met1.3b from its child} {
    list [lindex [refusal {atilay::ptap_ring cell t_draw_any width 3.005 clearance 0.275}] 0] \
         [dict get [atilay::ptap_ring_params {cell t_draw_any width 3.005 clearance 0.28}] clearance] \
         [dict get [atilay::ptap_ring_params {cell t_draw_any width 3.0 clearance 0.27}] clearance]
} {{ptap_ring: clearance = 0.275 is under 0.28 (met1.3b) beside a ring width = 3.005 over 3.0 um} 0.28 0.27}

# Buses over 3 um keep met2.3b between their tracks, and trunks over 3 um
# keep met3.3d between each other and from the S trunk.
proc track_gap {bus} {
    set g [atilay::diff_pair_geometry [atilay::diff_pair_params [list bus $bus]]]
    lassign [dict get $g gate_tracks] first second
    format %.3f [expr {[lindex $second 0] - [lindex $first 1]}]
}

proc trunk_gaps {bus} {
    set g [atilay::diff_pair_geometry [atilay::diff_pair_params [list bus $bus]]]
    set trunks [dict get $g trunks]
    lassign [dict get $trunks S] s1 s2
    lassign [dict get $trunks D2] d1 d2
    lassign [dict get $trunks G2] g1 g2
    list [format %.3f [expr {$d1 - $s2}]] [format %.3f [expr {$g1 - $d2}]]
}

test limit_track_gap {met2 tracks 0.14 um apart up to a 3 um bus, 0.28 um past it} {
    list [track_gap 3.0] [track_gap 3.005]
} {0.140 0.280}

test limit_trunk_gap {met3 trunks 0.3 um apart up to 3 um, 0.4 um past it} {
    list [lindex [trunk_gaps 3.0] 1] [lindex [trunk_gaps 3.005] 1] [expr {[lindex [trunk_gaps 3.005] 0] >= 0.4}]
} {0.300 0.400 1}

# ------------------------------------------------------------------------------
# Contact rows across a tap ring
# ------------------------------------------------------------------------------

test limit_tap_rows_narrow {a ring narrower than one row pitch has one centred row} {
    lmap width {0.41 5.4} {format %.3f [atilay::tap_row_insets $width]}
} {0.120 2.615}

# Rows run from 0.12 um (licon.7) inside each edge, so a ring 0.41 um
# wider than a pitch of 5 um takes two, and 5 um more takes three.
test limit_tap_rows_wide {a ring one row pitch wide and more has rows from edge to edge} {
    lmap width {5.41 10.41 10.415} {lmap inset [atilay::tap_row_insets $width] {format %.3f $inset}}
} {{0.120 5.120} {0.120 5.120 10.120} {0.120 3.455 6.790 10.125}}

# ------------------------------------------------------------------------------
# Numbers and names
# ------------------------------------------------------------------------------

test parse_refused {exponent, infinity, hexadecimal and empty values} {
    list [lindex [refusal {atilay::rf_nfet w 2e0}] 0] \
         [lindex [refusal {atilay::rf_nfet l Inf}] 0] \
         [lindex [refusal {atilay::rf_nfet bus -Inf}] 0] \
         [lindex [refusal {atilay::mirror ratio 0x4}] 0] \
         [lindex [refusal {atilay::diff_pair units {}}] 0]
} {{rf_nfet: w = "2e0" is not a decimal number} {rf_nfet: l = "Inf" is not a decimal number} {rf_nfet: bus = "-Inf" is not a decimal number} {mirror: ratio = "0x4" is not a whole number} {diff_pair: units = "" is not a whole number}}

# Tcl's expr would read 010 as octal 8; the count is read as decimal 10.
test parse_leading_zero {leading zeros are decimal} {
    dict get [atilay::rf_nfet_params {nf 010 w 02.50}] name
} rf_nfet_w2p50_l0p15_nf10

test names_wiring_apart {sizes that differ in strap, bus, ring or dummies} {
    list [dict get [atilay::rf_nfet_params {bus 0.605}] name] \
         [dict get [atilay::mirror_params {dummies 2 ring 0.35}] name] \
         [dict get [atilay::diff_pair_params {strap 0.6}] name]
} {rf_nfet_w2p00_l0p15_nf16_bus0p605 mirror_n_w2p00_l1p00_r4_dummies2_ring0p35 diff_pair_w2p00_l0p50_u4_strap0p60}

test names_wrappers_apart {a wrapper away from its defaults takes them in its name} {
    list [dict get [atilay::ptap_ring_params {cell t_draw_any clearance 0.5}] name] \
         [dict get [atilay::ptap_ring_params {cell t_draw_any}] name]
} {t_draw_any_ptap_clearance0p50 t_draw_any_ptap}

cleanupTests
