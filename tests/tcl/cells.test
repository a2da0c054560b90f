# ==============================================================================
# cells.test : sign-off and bench cell names against the build
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

namespace eval cells {}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

# Cells of the last build, from the one "built:" line of its log.
proc cells::built {path} {
    set lines [lsearch -all -inline -regexp [figures::read_lines $path] {^built:}]
    if {[llength $lines] != 1} {
        error "cells: $path holds [llength $lines] \"built:\" lines, not one"
    }
    set names [string range [lindex $lines 0] 6 end]
    if {[catch {llength $names} count] || !$count} {
        error "cells: the \"built:\" line of $path names no cell"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "cells: the \"built:\" line of $path holds \"$name\", not a cell name"
        }
    }
    return $names
}

# The [library] cells and the bench decks of a sign-off configuration.
# Python's TOML reader is used, so that any TOML the sign-off takes is read.
proc cells::signoff {path} {
    if {![file readable $path]} {
        error "cells: $path is missing or unreadable"
    }
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    data = tomllib.load(handle)
print(" ".join(data["library"]["cells"]))
print(" ".join(bench["deck"] for bench in data.get("bench", [])))
}
    if {[catch {exec python3 -c $script $path} output]} {
        error "cells: $path cannot be read: [lindex [split [string trim $output] \n] end]"
    }
    lassign [split $output \n] cells decks
    if {![llength $cells]} {
        error "cells: $path lists no \[library\] cells"
    }
    return [dict create cells $cells decks $decks]
}

# Cells that a deck instantiates without defining, and the cells that its
# "cell" and "cap" lines name for the post scripts.
proc cells::deck {path} {
    set lines {}
    foreach line [figures::read_lines $path] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set defined {}
    set used {}
    foreach line $lines {
        set line [regsub {\s[;$].*$} $line {}]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend defined [string tolower $name]
        } elseif {[regexp -nocase {^\s*x} $line]} {
            set words [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
            if {[llength $words] < 2} {
                error "cells: $path has an instance without a subcircuit: $line"
            }
            lappend used [lindex $words end]
        } elseif {[regexp {^\s*echo\s+"(?:cell|cap)\s+([^\s"]+)} $line -> name]} {
            lappend used $name
        }
    }
    set names {}
    foreach name [lsort -unique $used] {
        if {[string tolower $name] ni $defined} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "cells: $path names no cell"
    }
    return $names
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Every difference between the build, the sign-off list and the decks, one
# line each; an empty list means that they agree.
proc cells::check {folder {config signoff/primitives.toml}} {
    set built [built [file join $folder build layout.log]]
    set signoff [signoff [file join $folder $config]]
    set listed [dict get $signoff cells]
    set problems {}

    foreach name [lsort -unique $listed] {
        if {[llength [lsearch -all -exact $listed $name]] > 1} {
            lappend problems "$config lists $name more than once"
        }
    }
    foreach name $built {
        if {$name ni $listed} {
            lappend problems "$name is built but not in the \[library\] cells of $config"
        }
    }
    foreach name $listed {
        if {$name ni $built} {
            lappend problems "$name is in the \[library\] cells of $config but not built"
        }
    }
    foreach deck [dict get $signoff decks] {
        foreach name [deck [file join $folder $deck]] {
            if {$name ni $built} {
                lappend problems "$deck names $name, which is not built"
            }
        }
    }
    return [lsort -unique $problems]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set cases [file join $root tests cases cells]
set copies [file join $root build test cells]
file delete -force $copies

# A copy of the build log, the sign-off configurations and the benches,
# with one text replaced in one of its files.
proc copy_with {case file from to} {
    global root copies
    set folder [file join $copies $case]
    file mkdir [file join $folder build]
    file copy [file join $root build layout.log] [file join $folder build layout.log]
    file copy [file join $root signoff] [file join $root benches] $folder
    set path [file join $folder $file]
    set text [join [figures::read_lines $path] \n]
    if {[string first $from $text] < 0} {
        error "copy_with: $file holds no \"$from\""
    }
    atilay::write_text $path [string map [list $from $to] $text]
    return $folder
}

test cells_agree {the build, the sign-off list and the benches agree} {
    cells::check $root
} {}

test cells_built_renamed {a cell built under another name} {
    cells::check [copy_with built_renamed build/layout.log \
        " mirror_n_w2p00_l1p00_r4 " " mirror_n_w2p00_l1p00_r5 "]
} {{benches/mirror.sp names mirror_n_w2p00_l1p00_r4, which is not built} {mirror_n_w2p00_l1p00_r4 is in the [library] cells of signoff/primitives.toml but not built} {mirror_n_w2p00_l1p00_r5 is built but not in the [library] cells of signoff/primitives.toml}}

test cells_built_dropped {a cell that the build no longer writes} {
    cells::check [copy_with built_dropped build/layout.log " mim_array_w4p00_l4p00_n8" ""]
} {{benches/mimarray.sp names mim_array_w4p00_l4p00_n8, which is not built} {mim_array_w4p00_l4p00_n8 is in the [library] cells of signoff/primitives.toml but not built}}

test cells_listed_renamed {a sign-off cell with one size changed} {
    cells::check [copy_with listed_renamed signoff/primitives.toml \
        {"res_poly_w1p41_l6p36_s1_p4"} {"res_poly_w1p41_l6p35_s1_p4"}]
} {{res_poly_w1p41_l6p35_s1_p4 is in the [library] cells of signoff/primitives.toml but not built} {res_poly_w1p41_l6p36_s1_p4 is built but not in the [library] cells of signoff/primitives.toml}}

test cells_listed_twice {a sign-off cell listed twice} {
    cells::check [copy_with listed_twice signoff/primitives.toml \
        {"mirror_n_w2p00_l1p00_r1",} {"mirror_n_w2p00_l1p00_r1", "mirror_n_w2p00_l1p00_r1",}]
} {{signoff/primitives.toml lists mirror_n_w2p00_l1p00_r1 more than once}}

test cells_deck_instance {a bench instance of a cell that is not built} {
    cells::check [copy_with deck_instance benches/pair.sp \
        "diff_pair_w2p00_l0p50_u8\n" "diff_pair_w2p00_l0p50_u6\n"]
} {{benches/pair.sp names diff_pair_w2p00_l0p50_u6, which is not built}}

test cells_deck_continued {an instance whose cell stands on a continuation line} {
    cells::check [copy_with deck_continued benches/rfnfet.sp \
        "X2 d2 g2 0 0 rf_nfet_w2p00_l0p30_nf32_ptap" "X2 d2 g2 0 0\n+ rf_nfet_w2p00_l0p30_nf31_ptap"]
} {{benches/rfnfet.sp names rf_nfet_w2p00_l0p30_nf31_ptap, which is not built}}

test cells_deck_echo {a post-script line that names a cell that is not built} {
    cells::check [copy_with deck_echo benches/res.sp \
        {echo "cell res_poly_w5p73_l0p51_s1_p5"} {echo "cell res_poly_w5p73_l0p52_s1_p5"}]
} {{benches/res.sp names res_poly_w5p73_l0p52_s1_p5, which is not built}}

test cells_deck_cap {a capacitor line that names a cell that is not built} {
    cells::check [copy_with deck_cap benches/mimarray.sp \
        {echo "cap mim_array_w4p00_l4p00_n4 C3} {echo "cap mim_array_w4p00_l4p00_n3 C3}]
} {{benches/mimarray.sp names mim_array_w4p00_l4p00_n3, which is not built}}

test cells_deck_own_subckt {a subcircuit that the deck defines is not a cell} {
    cells::deck [file join $cases own_subckt.sp]
} {mirror_n_w2p00_l1p00_r1}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

test cells_no_log {no build log} {
    set folder [copy_with no_log build/layout.log built: built:]
    file delete [file join $folder build layout.log]
    error_of {cells::check $folder}
} "figures: $copies/no_log/build/layout.log is missing or unreadable"

test cells_no_built_line {a log of a build that stopped} {
    error_of {cells::built [file join $cases stopped_log.txt]}
} "cells: $cases/stopped_log.txt holds 0 \"built:\" lines, not one"

test cells_empty_built_line {a built line without cells} {
    error_of {cells::built [file join $cases empty_log.txt]}
} "cells: the \"built:\" line of $cases/empty_log.txt names no cell"

test cells_garbled_built_line {a built line with a word that is no cell name} {
    error_of {cells::built [file join $cases garbled_log.txt]}
} "cells: the \"built:\" line of $cases/garbled_log.txt holds \"mirror-n\", not a cell name"

test cells_no_config {no sign-off configuration} {
    error_of {cells::signoff [file join $cases absent.toml]}
} "cells: $cases/absent.toml is missing or unreadable"

test cells_garbled_config {a configuration that is not TOML} {
    string match "cells: $cases/garbled.toml cannot be read: *" \
        [error_of {cells::signoff [file join $cases garbled.toml]}]
} 1

test cells_no_library {a configuration without a library} {
    string match "cells: $cases/no_library.toml cannot be read: KeyError: 'library'" \
        [error_of {cells::signoff [file join $cases no_library.toml]}]
} 1

test cells_empty_library {a library without cells} {
    error_of {cells::signoff [file join $cases empty_library.toml]}
} "cells: $cases/empty_library.toml lists no \[library\] cells"

test cells_no_deck {a bench whose deck is missing} {
    set folder [copy_with no_deck benches/res.sp X1 X1]
    file delete [file join $folder benches res.sp]
    error_of {cells::check $folder}
} "figures: $copies/no_deck/benches/res.sp is missing or unreadable"

test cells_deck_no_cell {a deck that names no cell} {
    error_of {cells::deck [file join $cases no_cell.sp]}
} "cells: $cases/no_cell.sp names no cell"

test cells_deck_bare_instance {an instance line without its subcircuit} {
    error_of {cells::deck [file join $cases bare_instance.sp]}
} "cells: $cases/bare_instance.sp has an instance without a subcircuit: X1"

cleanupTests
