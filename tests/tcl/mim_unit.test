# ==============================================================================
# mim_unit.test : reported unit capacitance against the extracted array
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
source [file join $root benches mim_unit.tcl]

set cases tests/cases/mim_unit
set folder build/test/mim_unit

proc unit_check {netlist report} {
    global cases folder
    mim_unit::main [list two_units $cases/$netlist $cases/$report $folder]
}

# ------------------------------------------------------------------------------
# The measurement against the hand calculation
# ------------------------------------------------------------------------------

# 2.00 fF/um2 * 3.975^2 + 0.19 fF/um * 4 * 3.975, with the kit's m3_dw of
# -0.025 um on each side length.
test mim_unit_hand {two 4 um units: C0 reads the hand value of one} {
    set lines [unit_check two_units.spice exact.rpt]
    regexp {simulated = (\S+) fF} $lines -> simulated
    expr {abs($simulated - 34.622) < 0.002}
} 1

# ------------------------------------------------------------------------------
# The 15 % bar in both senses
# ------------------------------------------------------------------------------

test mim_unit_under_pass {reported 14.95 % under the simulated value} {
    regexp {unit_error_pct = (\S+)} [unit_check two_units.spice under_pass.rpt] -> pct
    expr {$pct > 14.9 && $pct <= 15.0}
} 1

test mim_unit_under_fail {reported 15.06 % under the simulated value} -body {
    lindex [split [error_of {unit_check two_units.spice under_fail.rpt}] \n] end
} -match regexp -result {^mim_unit: two_units misses by 15\.0[0-9]+ %, over 15.0 %$}

test mim_unit_over_pass {reported 14.93 % over the simulated value} {
    regexp {unit_error_pct = (\S+)} [unit_check two_units.spice over_pass.rpt] -> pct
    expr {$pct > 14.9 && $pct <= 15.0}
} 1

test mim_unit_over_fail {reported 15.06 % over the simulated value} -body {
    lindex [split [error_of {unit_check two_units.spice over_fail.rpt}] \n] end
} -match regexp -result {^mim_unit: two_units misses by 15\.0[0-9]+ %, over 15.0 %$}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

test mim_unit_missing {no extracted netlist} {
    error_of {unit_check absent.spice exact.rpt}
} {mim_unit: no extracted netlist at tests/cases/mim_unit/absent.spice}

test mim_unit_garbled {a file that is no netlist} {
    error_of {unit_check garbled.spice exact.rpt}
} {mim_unit: tests/cases/mim_unit/garbled.spice holds no subcircuit two_units}

test mim_unit_no_ends {a subcircuit cut short} {
    error_of {mim_unit::main [list no_ends $cases/no_ends.spice $cases/exact.rpt $folder]}
} {mim_unit: subcircuit no_ends in tests/cases/mim_unit/no_ends.spice has no .ends}

test mim_unit_no_device {a subcircuit with no capacitor device} {
    error_of {mim_unit::main [list no_device $cases/no_device.spice $cases/exact.rpt $folder]}
} {mim_unit: subcircuit no_device in tests/cases/mim_unit/no_device.spice holds no sky130_fd_pr__cap_mim_m3_1}

test mim_unit_no_port {C0 not among the ports} {
    error_of {mim_unit::main [list no_port $cases/no_port.spice $cases/exact.rpt $folder]}
} {mim_unit: subcircuit no_port in tests/cases/mim_unit/no_port.spice has no port C0 (ports: TOP C1 DUM)}

test mim_unit_no_report_value {a report without the unit capacitance} {
    error_of {unit_check two_units.spice no_unit.rpt}
} {figures: tests/cases/mim_unit/no_unit.rpt has no figure unit_ff}

# ------------------------------------------------------------------------------
# The built 2 x 2 array
# ------------------------------------------------------------------------------

# The signed-off cell from build/, extracted by the sign-off command.
set cell mim_array_w4p00_l4p00_n2
file delete build/extracted/$cell.spice
catch {exec signoff extract signoff/primitives.toml $cell 2>@1} extraction

test mim_unit_built {2 x 2 array: C0 within 15 % of the reported unit} -body {
    set lines [mim_unit::main [list $cell build/extracted/$cell.spice build/report/$cell.rpt \
        build/test/mim_unit/$cell]]
    puts $lines
    regexp {unit_error_pct = (\S+)} $lines -> pct
    expr {$pct <= 15.0}
} -result 1

cleanupTests
