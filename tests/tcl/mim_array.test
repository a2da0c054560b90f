# ==============================================================================
# mim_array.test : parameters, placement, value and views of mim_array
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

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

# Units of each group in a pattern, by group index.
proc group_counts {pattern} {
    set counts {}
    foreach row $pattern {
        foreach group $row {
            dict incr counts $group
        }
    }
    return [lmap key [lsort -integer [dict keys $counts]] {dict get $counts $key}]
}

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test mim_array_w_under {w just under capm.1} {
    error_of {atilay::mim_array w 0.995}
} {mim_array: w = 0.995 is under 1.0 (capm.1)}

test mim_array_w_at {w at capm.1} {
    dict get [atilay::mim_array_params {w 1.0}] w
} 1.0

test mim_array_w_over {w just over the largest size} {
    error_of {atilay::mim_array w 30.005}
} {mim_array: w = 30.005 is over 30.0 (largest w and l of the kit's cap_mim_m3_1 generator)}

test mim_array_w_off_grid {w off the manufacturing grid} {
    error_of {atilay::mim_array w 4.002}
} {mim_array: w = 4.002 is off the 0.005 um grid}

test mim_array_w_text {w that is not a number} {
    error_of {atilay::mim_array w wide}
} {mim_array: w = "wide" is not a decimal number}

test mim_array_l_under {l just under capm.1} {
    error_of {atilay::mim_array l 0.995}
} {mim_array: l = 0.995 is under 1.0 (capm.1)}

test mim_array_l_over {l just over the largest size} {
    error_of {atilay::mim_array l 30.005}
} {mim_array: l = 30.005 is over 30.0 (largest w and l of the kit's cap_mim_m3_1 generator)}

test mim_array_l_off_grid {l off the manufacturing grid} {
    error_of {atilay::mim_array l 4.001}
} {mim_array: l = 4.001 is off the 0.005 um grid}

test mim_array_n_between {n between two array sizes} {
    list [error_of {atilay::mim_array n 3}] [error_of {atilay::mim_array n 6}]
} {{mim_array: n = 3 is not one of 2 4 8} {mim_array: n = 6 is not one of 2 4 8}}

test mim_array_n_under {n under the smallest array} {
    error_of {atilay::mim_array n 1}
} {mim_array: n = 1 is under 2}

test mim_array_n_over {n over the largest array} {
    error_of {atilay::mim_array n 16}
} {mim_array: n = 16 is over 8}

test mim_array_n_text {n that is not a whole number} {
    list [error_of {atilay::mim_array n four}] [error_of {atilay::mim_array n 4.0}]
} {{mim_array: n = "four" is not a whole number} {mim_array: n = "4.0" is not a whole number}}

# ------------------------------------------------------------------------------
# Garbled parameter lists
# ------------------------------------------------------------------------------

test mim_array_odd_list {a name without its value} {
    error_of {atilay::mim_array n 4 w}
} {mim_array: parameter list "n 4 w" has a name without a value}

test mim_array_unknown {a misspelt parameter} {
    error_of {atilay::mim_array size 4}
} {mim_array: unknown parameter "size" (known: n w l name)}

test mim_array_not_list {a parameter list with an open brace} {
    error_of {atilay::mim_array_params "n \{4"}
} {mim_array: parameter list is not a Tcl list}

test mim_array_bad_name {a cell name that Magic and SPICE cannot share} {
    error_of {atilay::mim_array name {mim array}}
} {mim_array: name = "mim array" is not a cell or net name}

test mim_array_nothing_drawn {a rejected call leaves no cell behind} {
    catch {atilay::mim_array n 3 name rejected_mim}
    expr {"rejected_mim" in [cellname list allcells]}
} 0

test mim_array_default_name {the name follows the size} {
    list [dict get [atilay::mim_array_params {}] name] \
        [dict get [atilay::mim_array_params {n 8 w 2.5 l 4.005}] name]
} {mim_array_w4p00_l4p00_n2 mim_array_w2p50_l4p005_n8}

# ------------------------------------------------------------------------------
# Unit capacitance and the kit's terms
# ------------------------------------------------------------------------------

# Kit model at tt: wc = lc = 4.0 - 0.025 = 3.975 um; area 2.00e-15 * 3.975^2
# = 31.601 fF, perimeter 0.19e-15 * 2 * (3.975 + 3.975) = 3.021 fF.
test mim_array_unit_hand {unit capacitance of a 4 x 4 um unit} {
    set hand [expr {(2.00e-15 * 3.975 * 3.975 + 0.19e-15 * 4 * 3.975) * 1e15}]
    set computed [atilay::mim_array_unit_ff 4.0 4.0]
    list [format %.3f $hand] [expr {abs($computed - $hand) < 1e-9}]
} {34.622 1}

test mim_array_kit_table {the table holds the kit's tt values under their own names} {
    set root $::env(PDK_ROOT)/sky130A
    set files [dict create \
        camimc $root/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice \
        cpmimc $root/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice \
        tol_m3 $root/libs.tech/ngspice/r+c/res_typical__cap_typical.spice \
        m3_dw  $root/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice]
    set differ {}
    foreach key {mim_camimc mim_cpmimc mim_m3_dw mim_tol_m3} {
        set kit_name [lindex [split [atilay::rule_name $key] ,] 0]
        set kit [kit_value [dict get $files $kit_name] $kit_name]
        if {abs([atilay::rule $key] - $kit) > 1e-6 * max(abs($kit), 1e-18)} {
            lappend differ "$kit_name [atilay::rule $key] $kit"
        }
    }
    set differ
} {}

test mim_array_kit_model {the kit's subcircuit takes the terms in the form used} {
    set path $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice
    set text [string map {" " ""} [join [figures::read_lines $path] \n]]
    lmap form {
        ".paramwc='w+m3_dw*1e6+tol_m3*1e6'"
        ".paramlc='l+m3_dw*1e6+tol_m3*1e6'"
        ".paramcarea='camimc*(wc)*(lc)'"
        ".paramcperim='cpmimc*((wc)+(lc))*2'"
    } {expr {[string first $form $text] >= 0}}
} {1 1 1 1}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

test mim_array_groups {binary unit counts of the groups} {
    lmap n {2 4 8} {atilay::mim_array_groups $n}
} {{1 1 2} {1 1 2 4 8} {1 1 2 4 8 16 32}}

test mim_array_pattern_counts {every unit placed once, in binary groups} {
    lmap n {2 4 8} {group_counts [atilay::mim_array_pattern $n]}
} {{1 1 2} {1 1 2 4 8} {1 1 2 4 8 16 32}}

test mim_array_pattern_symmetric {every even group is point-symmetric about the centre} {
    set broken {}
    foreach n {2 4 8} {
        set pattern [atilay::mim_array_pattern $n]
        set last [expr {$n - 1}]
        for {set r 0} {$r < $n} {incr r} {
            for {set c 0} {$c < $n} {incr c} {
                set group [lindex $pattern $r $c]
                set mirror [lindex $pattern [expr {$last - $r}] [expr {$last - $c}]]
                if {$group >= 2 && $mirror != $group} {
                    lappend broken "$n: $r $c"
                }
            }
        }
    }
    set broken
} {}

test mim_array_pattern_lsb {C0 and C1 are a symmetric pair next to the centre} {
    set found {}
    foreach n {2 4 8} {
        set pattern [atilay::mim_array_pattern $n]
        set last [expr {$n - 1}]
        set places {}
        foreach group {0 1} {
            set flat [lsearch -exact [concat {*}$pattern] $group]
            lappend places [list [expr {$flat / $n}] [expr {$flat % $n}]]
        }
        lassign $places zero one
        set mirrored [expr {[lindex $zero 0] + [lindex $one 0] == $last
                            && [lindex $zero 1] + [lindex $one 1] == $last}]
        set centre [expr {($n - 1) / 2.0}]
        set near [expr {abs([lindex $zero 0] - $centre) == 0.5 && abs([lindex $zero 1] - $centre) == 0.5}]
        lappend found [list $mirrored $near]
    }
    set found
} {{1 1} {1 1} {1 1}}

test mim_array_pattern_spread {the largest group reaches the centre and the corners} {
    set pattern [atilay::mim_array_pattern 8]
    list [expr {6 in [concat {*}[lrange [lindex $pattern 3] 3 4] {*}[lrange [lindex $pattern 4] 3 4]]}] \
        [lsort -unique [list [lindex $pattern 0 0] [lindex $pattern 0 7] [lindex $pattern 7 0] [lindex $pattern 7 7]]]
} {1 {5 6}}

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test mim_array_ports {ports on metal in the order TOP, groups, DUM} {
    atilay::mim_array n 4 name t_mim_4
    lmap entry [atilay::cell_ports t_mim_4] {lrange $entry 0 1}
} {{TOP metal4} {C0 metal2} {C1 metal2} {C2 metal2} {C3 metal2} {C4 metal2} {DUM metal4}}

test mim_array_devices {one kit device per unit, by net} {
    set text [netlist_text t_mim_4]
    set counts {}
    foreach net {C0 C1 C2 C3 C4} {
        lappend counts [regexp -all -line "^XC\\d+ TOP $net sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0$" $text]
    }
    lappend counts [regexp -all -line {^XD\d+ DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0$} $text]
    lappend counts [regexp -all -line {^X} $text]
} {1 1 2 4 8 20 36}

test mim_array_subckt {subcircuit ports in port order} {
    regexp -inline {\.subckt \S+ [^\n]*} [netlist_text t_mim_4]
} {{.subckt t_mim_4 TOP C0 C1 C2 C3 C4 DUM}}

test mim_array_header {the header gives the unit and one line per row} {
    set text [netlist_text t_mim_4]
    set rows [join [lmap row [atilay::mim_array_pattern 4] {join $row {}}] { }]
    list [regexp {\* unit capacitance 34\.622 fF at tt} $text] \
        [llength [regexp -all -inline {\n\*   [0-9]{4}(?=\n)} $text]] \
        [expr {[string first "*   [lindex $rows 0]\n*   [lindex $rows 1]\n" $text] >= 0}]
} {1 4 1}

test mim_array_report {report figures of the 4 x 4 array} {
    set path build/test/report/t_mim_4.rpt
    set lines [figures::read_lines $path]
    list [figures::value $path unit_ff] [figures::value $path n] \
        [lsearch -inline $lines "group_units = *"] \
        [expr {[lsearch -exact $lines "placement = [join [lmap row [atilay::mim_array_pattern 4] {join $row {}}] { }]"] >= 0}]
} {34.622 4.0 {group_units = 1 1 2 4 8} 1}

test mim_array_units_drawn {a contacted capm in every active and dummy unit} {
    set contacts [mag_rects t_mim_4 mimcapcontact]
    list [llength $contacts] [lindex $contacts 0] [llength [mag_rects t_mim_4 via3]]
} {36 {0.080 0.080 3.920 3.920} 20}

# ------------------------------------------------------------------------------
# Design rules
# ------------------------------------------------------------------------------

test mim_array_drc_control {Magic's full rules see met3 too near a capm} {
    atilay::new_cell t_mim_control
    atilay::rect metal3 -0.14 -0.14 4.14 4.14
    atilay::rect mimcap 0 0 4 4
    atilay::rect metal3 5.0 0 5.3 4
    expr {[drc_errors t_mim_control] > 0}
} 1

test mim_array_drc {no rule error in the 2 x 2 array} {
    drc_errors [atilay::mim_array n 2 name t_mim_2]
} 0

test mim_array_drc_small {no rule error at the smallest unit of an 8 x 8 array} {
    drc_errors [atilay::mim_array n 8 w 1.0 l 1.0 name t_mim_8_small]
} 0

cleanupTests
