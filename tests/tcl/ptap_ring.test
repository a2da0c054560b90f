# ==============================================================================
# ptap_ring.test : parameter checks and drawing of ptap_ring
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

atilay::rf_nfet w 0.42 l 0.15 nf 2 name t_ring_child

# ------------------------------------------------------------------------------
# Out-of-rule parameters
# ------------------------------------------------------------------------------

test ptap_ring_clearance_under {clearance just under diff/tap.3} {
    error_of {atilay::ptap_ring cell t_ring_child clearance 0.265}
} {ptap_ring: clearance = 0.265 is under 0.27 (diff/tap.3)}

test ptap_ring_width_under {ring just narrower than its contacts need} {
    error_of {atilay::ptap_ring cell t_ring_child width 0.405}
} {ptap_ring: width = 0.405 is under 0.41 (tap ring, licon.7 on both sides)}

test ptap_ring_clearance_off_grid {clearance off the manufacturing grid} {
    error_of {atilay::ptap_ring cell t_ring_child clearance 1.0025}
} {ptap_ring: clearance = 1.0025 is off the 0.005 um grid}

test ptap_ring_no_cell {no child cell named} {
    error_of {atilay::ptap_ring clearance 1.0}
} {ptap_ring: cell is not given}

test ptap_ring_unbuilt_cell {a child that was never built} {
    error_of {atilay::ptap_ring cell nokit_cell}
} {ptap_ring: cell nokit_cell has no saved layout at build/test/mag/nokit_cell.mag}

test ptap_ring_no_ports {a child whose labels are not ports} {
    set atilay::build_dir tests/cases/mag_noports
    set message [error_of {atilay::ptap_ring cell t_noports}]
    set atilay::build_dir build/test
    set message
} {ptap_ring: cell t_noports has no ports}

test ptap_ring_no_netlist {a child drawn outside the builders has no netlist} {
    atilay::new_cell t_ring_bare
    atilay::rect metal1 0 0 1 1
    atilay::pin A metal1 0 0 1 1
    atilay::save_cell t_ring_bare
    list [error_of {atilay::ptap_ring cell t_ring_bare}] \
        [expr {"t_ring_bare_ptap" in [cellname list allcells]}]
} {{ptap_ring: cell t_ring_bare has no netlist procedure, as it was not built in this session} 0}

test ptap_ring_odd_list {a name without its value} {
    error_of {atilay::ptap_ring cell}
} {ptap_ring: parameter list "cell" has a name without a value}

test ptap_ring_unknown {a misspelt parameter} {
    error_of {atilay::ptap_ring cell t_ring_child space 1.0}
} {ptap_ring: unknown parameter "space" (known: cell clearance width net name)}

test ptap_ring_bad_net {a net name that SPICE cannot take} {
    error_of {atilay::ptap_ring cell t_ring_child net {V SS}}
} {ptap_ring: net = "V SS" is not a cell or net name}

# ------------------------------------------------------------------------------
# Drawing and views
# ------------------------------------------------------------------------------

test ptap_ring_draws {the ring cell keeps the child's ports and adds none} {
    set name [atilay::ptap_ring cell t_ring_child]
    set ports {}
    foreach entry [atilay::cell_ports $name] {
        lappend ports [lindex $entry 0]
    }
    list $name $ports
} {t_ring_child_ptap {D G S B}}

test ptap_ring_netlist {the ring netlist holds the child and one instance of it} {
    set text [join [figures::read_lines build/test/netlist/t_ring_child_ptap.spice] \n]
    list [regexp -all {\.subckt t_ring_child D G S B} $text] \
        [regexp -all {\.subckt t_ring_child_ptap D G S B} $text] \
        [regexp -all {\nX1 D G S B t_ring_child\n} $text]
} {1 1 1}

test ptap_ring_netlist_from_child {the child's subcircuit comes from its procedure, not its file} {
    file delete build/test/netlist/t_ring_child.spice
    atilay::ptap_ring cell t_ring_child name t_ring_again
    set text [join [figures::read_lines build/test/netlist/t_ring_again.spice] \n]
    set child [atilay::rf_nfet_params {w 0.42 l 0.15 nf 2 name t_ring_child}]
    set child_text [atilay::rf_nfet_netlist $child [atilay::rf_nfet_rg $child]]
    list [file exists build/test/netlist/t_ring_child.spice] [string first $child_text $text]
} {0 0}

test ptap_ring_port_order {ports come in the order of their indices} {
    atilay::new_cell t_ring_order
    atilay::rect metal1 0 0 1 1
    atilay::rect metal2 2 0 3 1
    atilay::pin A metal1 0 0 1 1
    atilay::pin B metal2 2 0 3 1
    box values 0 0 0 0
    port 1 index 3
    atilay::save_cell t_ring_order
    lmap entry [atilay::cell_ports t_ring_order] {lrange $entry 0 1}
} {{B metal2} {A metal1}}

test ptap_ring_new_net {a ring on a net the child lacks becomes a new port} {
    atilay::ptap_ring cell t_ring_child net GR name t_ring_gr
    set ports {}
    foreach entry [atilay::cell_ports t_ring_gr] {
        lappend ports [lindex $entry 0]
    }
    set ports
} {D G S B GR}

test ptap_ring_encloses {the ring lies outside the child at the clearance} {
    atilay::ptap_ring cell t_ring_child clearance 0.5 name t_ring_half
    load t_ring_child
    select top cell
    set inner [box values]
    load t_ring_half
    select top cell
    set outer [box values]
    # 0.5 um clearance and 0.41 um ring, in 0.005 um units
    list [expr {[lindex $inner 0] - [lindex $outer 0]}] [expr {[lindex $outer 3] - [lindex $inner 3]}]
} {182 182}

cleanupTests
