# ==============================================================================
# rules.tcl : sky130 drawing rules and sheet values for atilay
# ==============================================================================

namespace eval atilay {
    variable rules {
        grid               {0.005   "manufacturing grid"}
        nfet_w_min         {0.42    "nfet_01v8 finger width, smallest binned"}
        nfet_w_max         {100.0   "nfet_01v8 finger width, largest binned"}
        nfet_l_min         {0.15    "poly.1a"}
        nfet_l_max         {100.0   "nfet_01v8 length, largest binned"}
        pfet_w_min         {0.42    "pfet_01v8 finger width, smallest binned"}
        pfet_w_max         {100.0   "pfet_01v8 finger width, largest binned"}
        pfet_l_min         {0.15    "poly.1a"}
        pfet_l_max         {100.0   "pfet_01v8 length, largest binned"}
        nf_max             {256     "finger count kept by the builder"}
        poly_space         {0.21    "poly.2"}
        poly_endcap        {0.13    "poly.8"}
        diff_past_gate     {0.25    "poly.7"}
        licon_size         {0.17    "licon.1"}
        licon_space        {0.17    "licon.2"}
        licon_to_gate      {0.055   "licon.11"}
        diff_licon_encl    {0.04    "licon.5a"}
        diff_licon_end     {0.06    "licon.5c"}
        poly_licon_encl    {0.05    "licon.8"}
        poly_licon_end     {0.08    "licon.8a"}
        pc_to_diff         {0.19    "licon.14"}
        pc_to_pdiff        {0.235   "licon.9 + psdm.5a"}
        tap_licon_end      {0.12    "licon.7"}
        li_width           {0.17    "li.1"}
        li_space           {0.17    "li.3"}
        li_licon_end       {0.08    "li.5"}
        mcon_size          {0.17    "ct.1"}
        mcon_space         {0.19    "ct.2"}
        m1_width           {0.14    "m1.1"}
        m1_space           {0.14    "m1.2"}
        m1_mcon_encl       {0.03    "m1.4"}
        m1_mcon_end        {0.06    "m1.5"}
        via_size           {0.15    "via.1a"}
        via_space          {0.17    "via.2"}
        m1_via_encl        {0.055   "via.4a"}
        m1_via_end         {0.085   "via.5a"}
        via1_tile_end      {0.03    "via.5a - via.4a, via1 tile grown along its column"}
        m2_width           {0.14    "m2.1"}
        m2_space           {0.14    "m2.2"}
        m2_via_end         {0.085   "m2.5"}
        via2_size          {0.2     "via2.1a"}
        m2_via2_encl       {0.04    "via2.4"}
        m2_via2_end        {0.085   "via2.4a"}
        m3_via2_encl       {0.065   "met3.4"}
        m3_width           {0.3     "met3.1"}
        m3_space           {0.3     "met3.2"}
        stub_bus_min       {0.32    "via.1a + 2 x via.5a, a via1 inside a met2 bus"}
        strap_min          {0.26    "met1 gate strap one via1 tile wide, kept by the builder"}
        strap_max          {3.0     "met1 gate strap under the wide-metal width of met1.3b, kept by the builder"}
        bus_min            {0.26    "met2 bus one via1 tile wide, kept by the builder"}
        bar_gap            {0.2     "met1 column to gate bar, kept by the builder over m1.2"}
        diff_tap_space     {0.27    "diff/tap.3"}
        ring_width         {0.41    "tap ring, licon.7 on both sides"}
        tap_row_pitch      {5.0     "largest pitch of contact rows across a wide tap ring, kept by the builder"}
        pdiff_nwell_encl   {0.18    "diff/tap.8"}
        ndiff_nwell_space  {0.34    "diff/tap.9"}
        ntap_nwell_encl    {0.18    "diff/tap.10"}
        ptap_nwell_space   {0.13    "diff/tap.11"}
        nwell_width        {0.84    "nwell.1"}
        nwell_space        {1.27    "nwell.2a"}
        nwell_ring_width   {0.48    "n-tap ring, nwell.1 less diff/tap.10 on both sides"}
        nwell_dnwell_out   {0.4     "nwell.5a, n-well past the deep n-well edge"}
        nwell_dnwell_in    {1.03    "nwell.6, n-well inside the deep n-well edge"}
        nwell_dnwell_space {4.5     "nwell.7"}
        m1_wide_space      {0.28    "met1.3b"}
        m2_wide_space      {0.28    "met2.3b"}
        m3_wide_space      {0.4     "met3.3d"}
        wide_metal         {3.0     "met1.3b, met2.3b, met3.3d: width over which the wide spacing holds"}
        latchup_reach      {14.915  "LU.2, LU.3: Magic's tap reach, 17 x 0.84 + 0.635 um from a tap contact"}
        res_head           {2.16    "licon.1c + li.5"}
        res_space          {0.21    "poly.2"}
        res_diff_space     {0.48    "poly.9"}
        res_l_delta        {0.16    "Magic extraction, l = drawn body + 0.16"}
        res_l_min          {0.51    "P+ poly.1a on the drawn body, 0.35 + 0.16"}
        res_l_max          {500.0   "res_high_po l kept by the builder"}
        res_segments_max   {64      "series segments kept by the builder"}
        res_strings_max    {16      "parallel strings kept by the builder"}
        res_rsh_high_po    {325.0   "sw_sky130_fd_pr__res_high_po_rs, Ohm/sq at tt"}
        res_rhead_ps       {345.8312 "rhead_ps, head Ohm um"}
        res_head_dw        {0.1558  "head width over weff, um"}
        res_dw             {-0.001  "rbody_dw at tt, um"}
        res_dw_narrow      {0.0672  "weff shrink per um under res_w_narrow"}
        res_w_narrow       {0.69    "width under which weff shrinks, um"}
        res_dl             {0.247   "leff - l, um"}
        res_tc1            {5.14e-4 "tc1sky130_fd_pr__res_generic_pobody, 1/K"}
        res_tc2            {1.22e-6 "tc2sky130_fd_pr__res_generic_pobody, 1/K2"}
        res_tnom           {30.0    "body model tnom, C"}
        res_temp           {27.0    "temperature of the computed value, C"}
        rsh_poly           {48.2    "poly sheet, Ohm/sq (kit extraction table)"}
        rsh_li             {12.8    "li sheet, Ohm/sq"}
        rsh_m1             {0.125   "met1 sheet, Ohm/sq"}
        rsh_m2             {0.125   "met2 sheet, Ohm/sq"}
        r_licon_poly       {152.0   "licon on poly, Ohm per cut"}
        r_mcon             {9.3     "mcon, Ohm per cut"}
        r_via              {4.5     "via, Ohm per cut"}
        via1_tile          {0.26    "via.1a + 2 * via.4a"}
        via2_tile          {0.28    "via2.1a + 2 * via2.4"}
        m2_via2_tile_end   {0.045   "via2.4a - via2.4"}
        m3_via2_tile_encl  {0.025   "met3.4 - via2.4"}
        via3_tile          {0.32    "via3.1 + 2 * via3.4"}
        m3_via3_end        {0.03    "via3.5 - via3.4"}
        m4_via3_encl       {0.005   "met4.3 - via3.4"}
        m4_width           {0.3     "met4.1"}
        m4_space           {0.3     "met4.2"}
        m4_wide_space      {0.4     "met4.5b"}
        capm_width         {1.0     "capm.1"}
        capm_max           {30.0    "largest w and l of the kit's cap_mim_m3_1 generator"}
        capm_space         {0.84    "capm.2a"}
        m3_capm_encl       {0.14    "capm.3"}
        capm_mimcc_encl    {0.08    "capm.4 - via3.4"}
        capm_via3_space    {0.08    "capm.5 - via3.4"}
        mimcc_size         {0.32    "via3.1 + 2 * via3.4"}
        capm_via2_space    {0.1     "capm.8 - via2.4"}
        capm_m3_space      {1.34    "capm.11"}
        mim_camimc         {2.00e-15 "camimc, F/um2 at tt"}
        mim_cpmimc         {0.19e-15 "cpmimc, F/um at tt"}
        mim_m3_dw          {-0.025  "m3_dw, um"}
        mim_tol_m3         {0.0     "tol_m3, um at tt"}
    }
}

# ------------------------------------------------------------------------------
# Rule access
# ------------------------------------------------------------------------------

proc atilay::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "atilay: no rule named $name"
    }
    return [lindex [dict get $rules $name] 0]
}

proc atilay::rule_name {name} {
    variable rules
    return [lindex [dict get $rules $name] 1]
}

# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

# Merge named arguments over defaults; unknown or unpaired names stop.
proc atilay::params {procname defaults arglist} {
    if {[catch {llength $arglist} count]} {
        error "$procname: parameter list is not a Tcl list"
    }
    if {$count % 2 != 0} {
        error "$procname: parameter list \"$arglist\" has a name without a value"
    }
    set merged $defaults
    foreach {key value} $arglist {
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {
            error "$procname: unknown parameter \"$key\" (known: [dict keys $defaults])"
        }
        dict set merged $key $value
    }
    return $merged
}

# Numbers are written in decimal: digits with an optional point and sign.
# Tcl would also read 0x10, 1e3, 010 (as octal in expr), NaN and Inf, so
# these are refused here. Each returns the value in Tcl's own form.
proc atilay::decimal {procname key value} {
    if {![regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value]} {
        error "$procname: $key = \"$value\" is not a decimal number"
    }
    scan $value %f number
    return $number
}

proc atilay::whole {procname key value} {
    if {![regexp {^[+-]?[0-9]+$} $value]} {
        error "$procname: $key = \"$value\" is not a whole number"
    }
    scan $value %d number
    return $number
}

# The named parameters of p in that form, decimal numbers then counts.
proc atilay::normalise {procname p decimals {counts {}}} {
    foreach key $decimals {
        dict set p $key [decimal $procname $key [dict get $p $key]]
    }
    foreach key $counts {
        dict set p $key [whole $procname $key [dict get $p $key]]
    }
    return $p
}

# A size in a cell name: two decimals where they tell it exactly, else
# three, which the 0.005 um grid always does, with p for the point.
proc atilay::size_tag {um} {
    set text [format %.2f $um]
    if {abs($text - $um) > 1e-9} {
        set text [format %.3f $um]
    }
    return [string map {. p} $text]
}

# The name's tail for parameters away from their defaults, key and value,
# so that two sizes that differ only in their wiring or dummies do not
# share a cell name: "_bus3p50" for bus 3.5, "_dummies4" for 4 dummies.
proc atilay::extra_tag {p defaults keys} {
    set tag ""
    foreach key $keys {
        set value [dict get $p $key]
        if {abs($value - [dict get $defaults $key]) > 1e-9} {
            if {[string is integer -strict $value]} {
                append tag _$key$value
            } else {
                append tag _$key[size_tag $value]
            }
        }
    }
    return $tag
}

# Bounds are numbers or rule keys; a rule key also names the rule.
proc atilay::check_number {procname key value min max} {
    variable rules
    decimal $procname $key $value
    foreach bound {min max} {
        set why($bound) ""
        if {[dict exists $rules [set $bound]]} {
            set why($bound) " ([rule_name [set $bound]])"
            set $bound [rule [set $bound]]
        }
    }
    if {$value < $min - 1e-9} {
        error "$procname: $key = $value is under $min$why(min)"
    }
    if {$value > $max + 1e-9} {
        error "$procname: $key = $value is over $max$why(max)"
    }
}

proc atilay::check_grid {procname key value} {
    set grid [rule grid]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$procname: $key = $value is off the $grid um grid"
    }
}

proc atilay::check_count {procname key value min max} {
    set value [whole $procname $key $value]
    if {$value < $min} {
        error "$procname: $key = $value is under $min"
    }
    if {$value > $max} {
        error "$procname: $key = $value is over $max"
    }
}

proc atilay::check_name {procname key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$procname: $key = \"$value\" is not a cell or net name"
    }
}

# Finger size and the strap, bus and ring widths that rf_nfet and mirror
# share. The device is n or p, for the bins of nfet_01v8 or pfet_01v8.
proc atilay::check_finger_row {procname p {device n}} {
    dict with p {}
    check_number $procname w $w ${device}fet_w_min ${device}fet_w_max
    check_grid   $procname w $w
    check_number $procname l $l ${device}fet_l_min ${device}fet_l_max
    check_grid   $procname l $l
    foreach key {strap bus ring} minimum {strap_min bus_min diff_tap_space} maximum {strap_max 20.0 20.0} {
        check_number $procname $key [dict get $p $key] $minimum $maximum
        check_grid   $procname $key [dict get $p $key]
    }
}

# ------------------------------------------------------------------------------
# Latch-up distance
# ------------------------------------------------------------------------------

# Farthest distance in um from any point of the diffusion rectangles to the
# nearest contact of a tap ring of ring_width whose inner edge is ring_box.
# Magic grows the tap contacts square, so the distance is the larger of the
# two axes' and, from a point, the least over the ring's four sides. The
# contacts sit (ring_width - licon) / 2 outside the inner edge. A point's
# distance is least at the middle of the box, so each rectangle is read at
# the point nearest that middle.
proc atilay::tap_distance {diffs ring_box} {
    lassign $ring_box x1 y1 x2 y2
    set inset [snap_up [expr {([rule ring_width] - [rule licon_size]) / 2.0}]]
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set worst 0.0
    foreach rect $diffs {
        lassign $rect a b c d
        set x [expr {min(max($xm, $a), $c)}]
        set y [expr {min(max($ym, $b), $d)}]
        set dx [expr {min($x - $x1, $x2 - $x)}]
        set dy [expr {min($y - $y1, $y2 - $y)}]
        set worst [expr {max($worst, min($dx, $dy) + $inset)}]
    }
    return $worst
}

# Refuses a size whose diffusion lies past the latch-up reach of its own
# ring, naming the parameters that set the distance. The rule is LU.2 for
# n-diffusion and LU.3 for p-diffusion.
proc atilay::check_latchup {procname p keys diffs ring_box device} {
    set distance [tap_distance $diffs $ring_box]
    set reach [rule latchup_reach]
    if {$distance > $reach + 1e-9} {
        set named [lmap key $keys {format "%s = %s" $key [dict get $p $key]}]
        set last [lindex $named end]
        set named [join [lrange $named 0 end-1] ", "]
        set code [expr {$device eq "p" ? "LU.3" : "LU.2"}]
        error "$procname: $named and $last put diffusion [fmt $distance] um from\
               the nearest contact of the own tap ring, over $reach um ($code)"
    }
}
