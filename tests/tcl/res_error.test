# ==============================================================================
# res_error.test : the res bench's post script on small cases
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
source [file join $root benches res_error.tcl]

set cases [file join $root tests cases res_error]

proc case {name} {
    set dir [file join $::cases $name]
    return [list [file join $dir run_log.txt] $dir]
}

# The script as signoff runs it, with its exit status.
proc run_script {name} {
    set status [catch {exec tclsh [file join $::root benches res_error.tcl] {*}[case $name]} output]
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Known values, simulated above and below the computed one
# ------------------------------------------------------------------------------

test res_error_above {simulated 1.5 % over the computed value} {
    res_error::main [case above]
} {cell t_res_a: simulated 101.5 Ohm, computed 100.0 Ohm
error_pct = 1.5000}

test res_error_below {simulated 1.75 % under the computed value prints positive} {
    res_error::main [case below]
} {cell t_res_b: simulated 98.25 Ohm, computed 100.0 Ohm
error_pct = 1.7500}

test res_error_exit_good {a good case exits 0 and prints its figure} {
    lassign [run_script below] status output
    list $status [lindex [split $output \n] end]
} {0 {error_pct = 1.7500}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test res_error_no_figure {a cell whose value was never printed} {
    error_of {res_error::main [case no_figure]}
} "res_error: $cases/no_figure/run_log.txt has no r_ohm for t_res_c"

test res_error_garbled {a value that is not a number} {
    error_of {res_error::main [case garbled]}
} "res_error: r_ohm of t_res_e in $cases/garbled/run_log.txt reads \"nan\", not a number"

test res_error_garbled_report {a report whose value is not a number} {
    error_of {res_error::main [case garbled_report]}
} "figures: r_ohm in $cases/garbled_report/t_res_g.rpt reads \"n/a\", not a number"

test res_error_no_report {a cell with no report} {
    error_of {res_error::main [case no_report]}
} "figures: $cases/no_report/t_res_f.rpt is missing or unreadable"

test res_error_no_cell {a value with no cell line above it} {
    error_of {res_error::main [case no_cell]}
} "res_error: $cases/no_cell/run_log.txt has an r_ohm with no cell line above it"

test res_error_no_log {a run log that is missing} {
    error_of {res_error::main [list $cases/absent/run_log.txt $cases/absent]}
} "figures: $cases/absent/run_log.txt is missing or unreadable"

test res_error_exit_bad {a failing case exits 1 and prints no figure} {
    lassign [run_script no_report] status output
    list $status [regexp {error_pct} $output]
} {1 0}

test res_error_no_dir {no run log named and no SIGNOFF_DIR} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set message [error_of {res_error::main {}}]
    array set ::env $saved
    set message
} {res_error: SIGNOFF_DIR is not set and no run log is given}

test res_error_zero {a computed value of zero} {
    error_of {figures::error_pct res_error 1.0 0.0}
} {res_error: reference value 0.0 is not positive}

cleanupTests
