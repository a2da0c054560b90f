# ==============================================================================
# figures.test : reading and comparing bench figures
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

set cases [file join $root tests cases figures]

test figures_values {every value of a name, in order} {
    figures::values $cases/run_log.txt rg_ohm
} {15.6442 6.46815 5.65339}

test figures_meas_line {a measure line with padding} {
    figures::value $cases/run_log.txt rg_nf16
} 15.64416

test figures_report {a report line} {
    figures::value $cases/cell.rpt rg_ohm
} 9.727

test figures_prefix {a name is not matched inside a longer one} {
    figures::value $cases/cell.rpt rg
} 1.5

test figures_missing_file {a missing file fails} {
    error_of {figures::values $cases/absent.log rg_ohm}
} "figures: $cases/absent.log is missing or unreadable"

test figures_missing_name {a figure that was never printed fails} {
    error_of {figures::values $cases/run_log.txt ft_ghz}
} "figures: $cases/run_log.txt has no figure ft_ghz"

test figures_garbled {a figure without a number fails} {
    error_of {figures::values $cases/garbled_log.txt rg_ohm}
} "figures: rg_ohm in $cases/garbled_log.txt reads \"failed\", not a number"

test figures_twice {one value asked for, three printed} {
    error_of {figures::value $cases/run_log.txt rg_ohm}
} "figures: $cases/run_log.txt has rg_ohm 3 times"

test figures_text_line {the whole text of a report line} {
    figures::text $cases/cell.rpt pattern
} {ABBA BAAB}

test figures_text_missing {a text line that was never written fails} {
    error_of {figures::text $cases/cell.rpt group_units}
} "figures: $cases/cell.rpt has no figure group_units"

test figures_text_twice {a text line written three times fails} {
    error_of {figures::text $cases/run_log.txt rg_ohm}
} "figures: $cases/run_log.txt has rg_ohm 3 times"

# ------------------------------------------------------------------------------
# Tolerance, just past each side
# ------------------------------------------------------------------------------

test figures_within_high {reported 24.9 % high passes} {
    figures::within 12.49 10.0 0.25
} 1

test figures_past_high {reported 25.1 % high fails} {
    figures::within 12.51 10.0 0.25
} 0

test figures_within_low {reported 24.9 % low passes} {
    figures::within 7.51 10.0 0.25
} 1

test figures_past_low {reported 25.1 % low fails} {
    figures::within 7.49 10.0 0.25
} 0

test figures_factor_two {a factor of 2 either way fails} {
    list [figures::within 20.0 10.0 0.25] [figures::within 10.0 20.0 0.25]
} {0 0}

test figures_zero {a zero simulated value fails} {
    error_of {figures::within 1.0 0 0.25}
} {figures: simulated value is zero}

test figures_text {a value that is not a number fails} {
    error_of {figures::within 1.0 nan? 0.25}
} {figures: "nan?" is not a number}

# ------------------------------------------------------------------------------
# Absolute tolerance in dB, just past each side
# ------------------------------------------------------------------------------

test figures_error_over {a value over its reference} {
    format %.4f [figures::error_pct bench 10.5 10.0]
} 5.0000

test figures_error_under {a value under its reference} {
    format %.4f [figures::error_pct bench 9.5 10.0]
} 5.0000

test figures_error_text {a value that is not a number fails} {
    error_of {figures::error_pct bench 9.5x 10.0}
} {figures: "9.5x" is not a number}

test figures_near_high {0.0099 dB over passes} {
    figures::near 0.1919 0.182 0.01
} 1

test figures_near_past_high {0.0101 dB over fails} {
    figures::near 0.1921 0.182 0.01
} 0

test figures_near_low {0.0099 dB under passes} {
    figures::near 0.1721 0.182 0.01
} 1

test figures_near_past_low {0.0101 dB under fails} {
    figures::near 0.1719 0.182 0.01
} 0

test figures_near_text {a reference that is not a number fails} {
    error_of {figures::near 0.182 {} 0.01}
} {figures: "" is not a number}

cleanupTests
