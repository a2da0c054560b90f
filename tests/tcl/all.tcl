# ==============================================================================
# all.tcl : runs the Tcl tests and weighs listed misses
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Each file runs in a Magic of its own, so that no cell or state leaks.
set text ""
foreach file [lsort [glob -directory [file join $root tests tcl] *.test]] {
    set ::env(ATILAY_TEST) $file
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root tests tcl one.tcl] 2>@1} output]} {
        append output "\n==== [file rootname [file tail $file]] FAILED (Magic stopped: $::errorCode)"
    }
    append text "---- $file\n$output\n"
}
puts $text

set passed {}
set failed {}
foreach line [split $text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        lappend passed $name
    } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
        lappend failed $name
    }
}

# Own misses stand in signoff/pending as tests:NAME.
set listed {}
set handle [open signoff/pending]
foreach line [split [read $handle] \n] {
    if {[regexp {^tests:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $handle

set misses {}
set unlisted {}
foreach name [lsort -unique $failed] {
    if {$name in $listed} {
        lappend misses $name
    } else {
        lappend unlisted $name
    }
}
set stale {}
foreach name $listed {
    if {$name in $passed} {
        lappend stale $name
    }
}

if {[llength $misses]} {
    puts "listed misses (signoff/pending): [join $misses {, }]"
}
if {[llength $stale]} {
    puts "listed as missing but passed, so the row must go: [join $stale {, }]"
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
set bad [expr {[llength $unlisted] + [llength $stale]}]
if {![llength $passed] && ![llength $failed]} {
    puts "no test ran"
    set bad 1
}
puts "[llength $passed] passed, [llength $unlisted] failed"
exit [expr {$bad ? 1 : 0}]
