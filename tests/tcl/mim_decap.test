# ==============================================================================
# mim_decap.test : parameters, views and value of mim_decap
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
source [file join $root benches mim_unit.tcl]

proc netlist_text {cell} {
    join [figures::read_lines build/test/netlist/$cell.spice] \n
}

# Value of a kit parameter in um or farad units as the kit writes it,
# with a trailing u read as the um that the model's 1e6 factor gives.
proc kit_value {path name} {
    set text [join [figures::read_lines $path] \n]
    if {![regexp "\\+\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)(u?)" $text -> number suffix]} {
        error "no $name in $path"
    }
    return $number
}

# Capacitance in F of units of w x l um by the kit's terms at tt, read from
# the kit's own files: area and perimeter of the side lengths less the
# model's shrink.
proc kit_hand {units w l} {
    set folder $::env(PDK_ROOT)/sky130A/libs.tech/ngspice
    set camimc [kit_value $folder/r+c/res_typical__cap_typical__lin.spice camimc]
    set cpmimc [kit_value $folder/r+c/res_typical__cap_typical__lin.spice cpmimc]
    set tol_m3 [kit_value $folder/r+c/res_typical__cap_typical.spice tol_m3]
    set m3_dw  [kit_value $folder/sky130_fd_pr__model__r+c.model.spice m3_dw]
    set wc [expr {$w + $m3_dw + $tol_m3}]
    set lc [expr {$l + $m3_dw + $tol_m3}]
    return [expr {$units * ($camimc * $wc * $lc + $cpmimc * 2 * ($wc + $lc))}]
}

# The tt deck: TOP driven, BOT metered.
proc decap_deck {path cell} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    if {![file readable $lib]} {
        error "no kit model library at $lib"
    }
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    return [join [list \
        "mim_decap: capacitance from TOP to BOT of $cell at tt" \
        ".lib $lib tt" \
        ".include [file normalize $path]" \
        "X1 top bottom $cell" \
        "Vtop top 0 dc 0 ac 1" \
        "Vmeter bottom 0 0" \
        ".control" \
        "ac lin 1 1e6 1e6" \
        "let c = imag(i(vmeter)) / (2 * pi * 1e6)" \
        "echo \"c_f = \$&c\"" \
        ".endc" \
        ".end" ""] \n]
}

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test mim_decap_rows_under {rows just under one} {
    error_of {atilay::mim_decap rows 0}
} {mim_decap: rows = 0 is under 1}

test mim_decap_rows_at {rows at one and at the largest count} {
    list [dict get [atilay::mim_decap_params {rows 1}] rows] \
        [dict get [atilay::mim_decap_params {rows 16}] rows]
} {1 16}

test mim_decap_rows_over {rows just over the largest count} {
    error_of {atilay::mim_decap rows 17}
} {mim_decap: rows = 17 is over 16}

test mim_decap_rows_text {rows that is not a whole number} {
    list [error_of {atilay::mim_decap rows three}] [error_of {atilay::mim_decap rows 3.0}] \
        [error_of {atilay::mim_decap rows 0x3}]
} {{mim_decap: rows = "three" is not a whole number} {mim_decap: rows = "3.0" is not a whole number} {mim_decap: rows = "0x3" is not a whole number}}

test mim_decap_cols_under {cols just under one} {
    error_of {atilay::mim_decap cols 0}
} {mim_decap: cols = 0 is under 1}

test mim_decap_cols_at {cols at one and at the largest count} {
    list [dict get [atilay::mim_decap_params {cols 1}] cols] \
        [dict get [atilay::mim_decap_params {cols 16}] cols]
} {1 16}

test mim_decap_cols_over {cols just over the largest count} {
    error_of {atilay::mim_decap cols 17}
} {mim_decap: cols = 17 is over 16}

test mim_decap_cols_negative {cols below zero} {
    error_of {atilay::mim_decap cols -2}
} {mim_decap: cols = -2 is under 1}

test mim_decap_w_under {w just under capm.1} {
    error_of {atilay::mim_decap w 0.995}
} {mim_decap: w = 0.995 is under 1.0 (capm.1)}

test mim_decap_w_at {w at capm.1 and at the largest size} {
    list [dict get [atilay::mim_decap_params {w 1.0}] w] \
        [dict get [atilay::mim_decap_params {w 30}] w]
} {1.0 30.0}

test mim_decap_w_over {w just over the largest size} {
    error_of {atilay::mim_decap w 30.005}
} {mim_decap: w = 30.005 is over 30.0 (largest w and l of the kit's cap_mim_m3_1 generator)}

test mim_decap_w_off_grid {w off the manufacturing grid} {
    error_of {atilay::mim_decap w 20.002}
} {mim_decap: w = 20.002 is off the 0.005 um grid}

test mim_decap_l_under {l just under capm.1} {
    error_of {atilay::mim_decap l 0.995}
} {mim_decap: l = 0.995 is under 1.0 (capm.1)}

test mim_decap_l_at {l at capm.1 and at the largest size} {
    list [dict get [atilay::mim_decap_params {l 1.0}] l] \
        [dict get [atilay::mim_decap_params {l 30}] l]
} {1.0 30.0}

test mim_decap_l_over {l just over the largest size} {
    error_of {atilay::mim_decap l 30.005}
} {mim_decap: l = 30.005 is over 30.0 (largest w and l of the kit's cap_mim_m3_1 generator)}

test mim_decap_l_off_grid {l off the manufacturing grid} {
    error_of {atilay::mim_decap l 10.001}
} {mim_decap: l = 10.001 is off the 0.005 um grid}

# ------------------------------------------------------------------------------
# Garbled numbers and parameter lists
# ------------------------------------------------------------------------------

test mim_decap_w_garbled {w written other than in decimal} {
    lmap value {2O.0 0x14 2e1 NaN {}} {error_of [list atilay::mim_decap w $value]}
} {{mim_decap: w = "2O.0" is not a decimal number} {mim_decap: w = "0x14" is not a decimal number} {mim_decap: w = "2e1" is not a decimal number} {mim_decap: w = "NaN" is not a decimal number} {mim_decap: w = "" is not a decimal number}}

test mim_decap_l_garbled {l written other than in decimal} {
    error_of {atilay::mim_decap l 10,0}
} {mim_decap: l = "10,0" is not a decimal number}

test mim_decap_missing_value {a name without its value} {
    error_of {atilay::mim_decap rows 3 cols}
} {mim_decap: parameter list "rows 3 cols" has a name without a value}

test mim_decap_unknown {a misspelt parameter} {
    error_of {atilay::mim_decap columns 4}
} {mim_decap: unknown parameter "columns" (known: rows cols w l name)}

test mim_decap_not_list {a parameter list with an open brace} {
    error_of {atilay::mim_decap_params "rows \{3"}
} {mim_decap: parameter list is not a Tcl list}

test mim_decap_bad_name {a cell name that Magic and SPICE cannot share} {
    error_of {atilay::mim_decap name {mim decap}}
} {mim_decap: name = "mim decap" is not a cell or net name}

test mim_decap_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::mim_decap rows 17 name rejected_decap}
    catch {atilay::mim_decap w 0.995 name rejected_decap}
    expr {"rejected_decap" in [cellname list allcells]}
} 0

test mim_decap_default_name {the name follows the size} {
    list [dict get [atilay::mim_decap_params {rows 3 cols 4 w 20 l 20}] name] \
        [dict get [atilay::mim_decap_params {cols 2 w 2.5 l 4.005}] name]
} {mim_decap_w20p00_l20p00_r3_c4 mim_decap_w2p50_l4p005_r1_c2}

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

atilay::mim_decap rows 3 cols 4 w 20 l 20 name t_decap_3x4

test mim_decap_ports {ports on metal in the order TOP, BOT} {
    lmap entry [atilay::cell_ports t_decap_3x4] {lrange $entry 0 1}
} {{TOP metal4} {BOT metal3}}

test mim_decap_units_drawn {a contacted capm in every unit on one met3 plate} {
    set contacts [mag_rects t_decap_3x4 mimcapcontact]
    list [llength $contacts] [lindex $contacts 0] [mag_rects t_decap_3x4 metal3]
} {12 {0.080 0.080 19.920 19.920} {{-0.140 -1.140 82.660 61.820}}}

test mim_decap_devices {one kit device per unit between TOP and BOT} {
    set text [netlist_text t_decap_3x4]
    list [regexp -all -line {^XC\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20.0 l=20.0$} $text] \
        [regexp -all -line {^X} $text] \
        [lsort -unique [regexp -all -inline -line {^XC\d+} $text]]
} {12 12 {XC1 XC10 XC11 XC12 XC2 XC3 XC4 XC5 XC6 XC7 XC8 XC9}}

test mim_decap_subckt {subcircuit ports TOP BOT} {
    regexp -all -inline {\.subckt [^\n]*} [netlist_text t_decap_3x4]
} {{.subckt t_decap_3x4 TOP BOT}}

test mim_decap_single {a single unit is one device} {
    atilay::mim_decap name t_decap_1x1 w 1 l 1
    regexp -all -line {^XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0$} [netlist_text t_decap_1x1]
} 1

# Bounding box 82.8 x 63.96 um: 4 x 20 + 3 x 0.84 um of capm across and
# 0.14 um of met3 each side; 3 x 20 + 2 x 0.84 um up, with 1.14 um of met3
# below and of met4 above for the ports. Unit 813.182 fF at tt.
test mim_decap_report {report figures of the 3 x 4 array of 20 um units} {
    set path build/test/report/t_decap_3x4.rpt
    list [figures::text $path cell] \
        {*}[lmap key {rows cols w_um l_um units unit_ff c_pf area_um2} {figures::value $path $key}] \
        [bbox_of t_decap_3x4]
} {t_decap_3x4 3.0 4.0 20.0 20.0 12.0 813.182 9.7582 5295.89 {-0.140 -1.140 82.660 62.820}}

test mim_decap_report_total {c_pf is every unit of unit_ff} {
    atilay::mim_decap rows 2 cols 3 w 5 l 8 name t_decap_2x3
    set path build/test/report/t_decap_2x3.rpt
    set units [figures::value $path units]
    set total [expr {$units * [atilay::mim_array_unit_ff 5.0 8.0] / 1000.0}]
    list $units [format %.4f $total] [figures::value $path c_pf]
} {6.0 0.5056 0.5056}

# Magic's own extraction must give the ports in the order of the netlist,
# top plate first, as the sign-off's match expects of a MIM.
test mim_decap_extracted {Magic extracts TOP BOT and one device per unit} {
    set folder build/test/ext
    file mkdir $folder
    file delete $folder/t_decap_2x3.spice
    load t_decap_2x3
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice -p $folder -o $folder/t_decap_2x3.spice
    set text [join [figures::read_lines $folder/t_decap_2x3.spice] \n]
    list [regexp -inline {\.subckt [^\n]*} $text] \
        [regexp -all -line {^X\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=5$} $text]
} {{{.subckt t_decap_2x3 TOP BOT}} 6}

# ------------------------------------------------------------------------------
# Design rules
# ------------------------------------------------------------------------------

test mim_decap_drc {no rule error in the 3 x 4 array} {
    drc_errors t_decap_3x4
} 0

test mim_decap_drc_small {no rule error at the smallest unit in 16 x 16} {
    drc_errors [atilay::mim_decap rows 16 cols 16 w 1 l 1 name t_decap_small]
} 0

test mim_decap_drc_uneven {no rule error with uneven sides on the grid} {
    drc_errors [atilay::mim_decap rows 3 cols 2 w 1.005 l 29.995 name t_decap_uneven]
} 0

# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

# The built cell's netlist simulated at tt against the kit's terms by hand:
# 12 x (2.00 fF/um2 x 19.975^2 + 0.19 fF/um x 4 x 19.975) = 9.758 pF.
set cell mim_decap_w20p00_l20p00_r3_c4

test mim_decap_hand {the kit's terms by hand for 12 units of 20 um} {
    format %.4f [expr {[kit_hand 12 20.0 20.0] * 1e12}]
} 9.7582

test mim_decap_simulated {3 x 4 of 20 um in ngspice within 5 % of the hand value} -body {
    set deck [decap_deck build/netlist/$cell.spice $cell]
    set simulated [mim_unit::simulate $deck build/test/mim_decap/$cell c_f]
    set hand [kit_hand 12 20.0 20.0]
    set pct [figures::error_pct mim_decap $simulated $hand]
    puts "$cell: simulated [format %.4f [expr {$simulated * 1e12}]] pF,\
          hand [format %.4f [expr {$hand * 1e12}]] pF, [format %.3f $pct] %"
    expr {$pct <= 5.0}
} -result 1

# The extracted array adds the met4 over the met3 between units and the
# fringe of both plates to the units, so it is held to a looser bar.
file delete build/extracted/$cell.spice
catch {exec signoff extract signoff/primitives.toml $cell 2>@1} extraction

test mim_decap_extracted_value {extracted 3 x 4 array within 10 % of the reported c_pf} -body {
    set deck [decap_deck build/extracted/$cell.spice $cell]
    set simulated [mim_unit::simulate $deck build/test/mim_decap/${cell}_extracted c_f]
    set reported [expr {[figures::value build/report/$cell.rpt c_pf] * 1e-12}]
    set pct [figures::error_pct mim_decap $simulated $reported]
    puts "$cell extracted: [format %.4f [expr {$simulated * 1e12}]] pF,\
          reported [format %.4f [expr {$reported * 1e12}]] pF, [format %.3f $pct] %"
    expr {$pct <= 10.0}
} -result 1

cleanupTests
