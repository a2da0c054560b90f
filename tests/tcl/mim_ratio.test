# ==============================================================================
# mim_ratio.test : worst ratio error between capacitor array groups
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
source [file join $root benches mim_ratio.tcl]

set cases tests/cases/mim_ratio

proc rounded {result} {
    lassign $result pct high low
    list [format %.3f $pct] $high $low
}

# ------------------------------------------------------------------------------
# The worst pair
# ------------------------------------------------------------------------------

test mim_ratio_high_first {the larger unit value first} {
    rounded [mim_ratio::worst {A B} {2.1 2.0} {1 1}]
} {5.000 A B}

test mim_ratio_high_last {the larger unit value last} {
    rounded [mim_ratio::worst {A B} {2.0 2.1} {1 1}]
} {5.000 B A}

test mim_ratio_weighted {values taken per unit of each group} {
    rounded [mim_ratio::worst {C0 C1 C2 C3} {1.0 1.01 2.04 4.2} {1 1 2 4}]
} {5.000 C3 C0}

test mim_ratio_weighted_reversed {the same groups in the reverse order} {
    rounded [mim_ratio::worst {C3 C2 C1 C0} {4.2 2.04 1.01 1.0} {4 2 1 1}]
} {5.000 C3 C0}

test mim_ratio_equal {equal unit values} {
    rounded [mim_ratio::worst {C0 C1 C2} {1.0 1.0 2.0} {1 1 2}]
} {0.000 C0 C0}

test mim_ratio_one_group {one group is no ratio} {
    error_of {mim_ratio::worst {C0} {1.0} {1}}
} {mim_ratio: a ratio needs two groups}

test mim_ratio_uneven_lists {a value missing from the lists} {
    error_of {mim_ratio::worst {C0 C1} {1.0} {1 1}}
} {mim_ratio: 2 groups, 1 values and 2 unit counts}

test mim_ratio_zero {a group that reads no capacitance} {
    error_of {mim_ratio::worst {C0 C1} {1.0 0.0} {1 1}}
} {mim_ratio: group C1 has value 0.0 and 1 units}

# ------------------------------------------------------------------------------
# Run logs and reports
# ------------------------------------------------------------------------------

test mim_ratio_main {two arrays from a run log and their reports} {
    mim_ratio::main [list $cases/run_log.txt $cases]
} {cell arr2: 35 fF in C0, most per unit in C0, least in C1
ratio_error_pct = 2.9412
cell arr4: 35 fF in C0, most per unit in C4, least in C0
ratio_error_pct = 2.5000}

test mim_ratio_missing_log {no run log} {
    error_of {mim_ratio::main [list $cases/absent.log $cases]}
} {figures: tests/cases/mim_ratio/absent.log is missing or unreadable}

test mim_ratio_no_caps {a log with no cap line} {
    error_of {mim_ratio::main [list $cases/empty_log.txt $cases]}
} {mim_ratio: tests/cases/mim_ratio/empty_log.txt has no cap line}

test mim_ratio_garbled {a cap line without its value} {
    error_of {mim_ratio::main [list $cases/garbled_log.txt $cases]}
} {mim_ratio: tests/cases/mim_ratio/garbled_log.txt has a cap line that does not read "cap CELL GROUP VALUE": cap arr2 C1}

test mim_ratio_nan {a value that is no number} {
    error_of {mim_ratio::main [list $cases/nan_log.txt $cases]}
} {mim_ratio: arr2 C1 in tests/cases/mim_ratio/nan_log.txt reads "nan", not a number}

test mim_ratio_short {a group missing from the log} {
    error_of {mim_ratio::main [list $cases/short_log.txt $cases]}
} {mim_ratio: tests/cases/mim_ratio/short_log.txt gives groups C0 C2 of arr2, its report C0 C1 C2}

test mim_ratio_missing_report {no report for the cell} {
    error_of {mim_ratio::main [list $cases/run_log.txt tests/cases/absent]}
} {figures: tests/cases/absent/arr2.rpt is missing or unreadable}

test mim_ratio_bad_report {unit counts that are not whole numbers} {
    error_of {mim_ratio::weights $cases/bad.rpt}
} {mim_ratio: group_units in tests/cases/mim_ratio/bad.rpt reads "1 one 2", not unit counts}

test mim_ratio_no_signoff_dir {neither a log nor SIGNOFF_DIR} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [error_of {mim_ratio::main {}}]
    array set ::env $saved
    set result
} {mim_ratio: SIGNOFF_DIR is not set and no run log is given}

cleanupTests
