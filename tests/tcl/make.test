# ==============================================================================
# make.test : make stops on a broken build script or kit
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

set top [file join $root build test make]
file delete -force $top

# A set-up copy of the Makefile and the layout sources, so that make runs
# and writes inside that folder alone.
proc project {name} {
    global root top
    set folder [file join $top $name]
    file mkdir [file join $folder build]
    file copy [file join $root Makefile] [file join $root requirements.txt] \
        [file join $root layout] $folder
    atilay::write_text [file join $folder build setup.stamp] ""
    return $folder
}

proc replace_in {path from to} {
    set text [join [figures::read_lines $path] \n]
    if {[string first $from $text] < 0} {
        error "replace_in: $path holds no \"$from\""
    }
    atilay::write_text $path [string map [list $from $to] $text]
}

# Exit status and output of make, stdout and stderr together.
proc make_in {folder target args} {
    set status [catch {
        exec make -s --no-print-directory -C $folder $target {*}$args < /dev/null 2>@1
    } output]
    return [list $status $output]
}

proc has_line {output line} {
    expr {$line in [split $output \n]}
}

# ------------------------------------------------------------------------------
# Broken build script
# ------------------------------------------------------------------------------

test make_layout_error {an error in the build script stops make layout with its cause} {
    set folder [project error]
    replace_in [file join $folder layout build.tcl] "2.0  0.15  16" "2.0  0.15  0"
    lassign [make_in $folder layout PDK_ROOT=$::env(PDK_ROOT)] status output
    list $status [has_line $output "layout/build.tcl stopped: rf_nfet: nf = 0 is under 1"] \
        [string match "*built:*" $output]
} {1 1 0}

test make_layout_magic_status {Magic itself exits 1 on an error in the build script} {
    set folder [file join $top error]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec sh -c "cd $folder && magic -dnull -noconsole -rcfile $rcfile layout/build.tcl" \
        < /dev/null > /dev/null 2>@1}
} 1

test make_layout_unparsed {a build script that Tcl cannot parse stops make layout with its cause} {
    set folder [project unparsed]
    set path [file join $folder layout build.tcl]
    atilay::write_text $path "set table \{\n[join [figures::read_lines $path] \n]"
    lassign [make_in $folder layout PDK_ROOT=$::env(PDK_ROOT)] status output
    list $status [string match "*missing close-brace*" $output]
} {1 1}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

set targets {layout netlists schematic test signoff analysis design-point device-data figures}

test make_kit_present {the kit check passes on the kit} {
    make_in [project kit] kit PDK_ROOT=$::env(PDK_ROOT)
} {0 {}}

test make_kit_missing {every target that reads the kit stops on a PDK_ROOT without it} {
    set folder [project no_kit]
    set missing [file join $top absent]
    set stops {}
    foreach target $targets {
        lassign [make_in $folder $target PDK_ROOT=$missing] status output
        lappend stops [list $target $status [has_line $output "PDK_ROOT=$missing holds no sky130A"]]
    }
    set stops
} {{layout 1 1} {netlists 1 1} {schematic 1 1} {test 1 1} {signoff 1 1} {analysis 1 1} {design-point 1 1} {device-data 1 1} {figures 1 1}}

test make_kit_one_level_down {PDK_ROOT set to the kit folder itself} {
    set kit [file join $::env(PDK_ROOT) sky130A]
    lassign [make_in [project kit_folder] layout PDK_ROOT=$kit] status output
    list $status [has_line $output "PDK_ROOT=$kit holds no sky130A"]
} {1 1}

test make_kit_nothing_built {a wrong PDK_ROOT stops before Magic runs} {
    file exists [file join $top no_kit build layout.log]
} 0

cleanupTests
