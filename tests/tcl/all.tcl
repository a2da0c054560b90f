# ==============================================================================
# all.tcl : runs the Tcl tests and weighs listed misses
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tests tcl runner.tcl]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set folder [expr {[info exists ::env(ATILAY_TESTS)] ? $::env(ATILAY_TESTS) : "tests/tcl"}]
set pending [expr {[info exists ::env(ATILAY_PENDING)] ? $::env(ATILAY_PENDING) : "signoff/pending"}]

# Each file runs in a Magic of its own, so that no cell or state leaks.
set text ""
foreach file [lsort [glob -nocomplain -directory [file join $root $folder] *.test]] {
    set ::env(ATILAY_TEST) $file
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root tests tcl one.tcl] 2>@1} output]} {
        append output "\n==== [file rootname [file tail $file]] FAILED (Magic stopped: $::errorCode)"
    }
    append text "---- $file\n$output\n"
}
# Python tests under pytest in the project's venv. Exit 1 means that tests
# failed, which the tally weighs; any other failure stops the run.
set python [file join $root build venv bin python]
set pytests [expr {[info exists ::env(ATILAY_PYTESTS)] ? $::env(ATILAY_PYTESTS) : "tests/python"}]
if {[catch {
    exec env PYTHONDONTWRITEBYTECODE=1 $python -m pytest -v -p no:cacheprovider \
        [file join $root $pytests] 2>@1
} output options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
        append output "\n==== pytest FAILED (pytest stopped: $code)"
    }
}
append text "---- $pytests\n$output\n"

puts $text
file mkdir build/test
set handle [open build/test/results.txt w]
puts $handle $text
close $handle

set results [runner::results $text]
if {[catch {runner::listed $pending} listed]} {
    puts $listed
    puts "0 passed, 1 failed"
    exit 1
}
set verdict [runner::weigh $results $listed]
dict with verdict {}
if {[llength $misses]} {
    puts "listed misses ($pending): [join $misses {, }]"
}
if {[llength $stale]} {
    puts "listed as missing but not failing, so the row must go: [join $stale {, }]"
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
if {![llength [dict get $results passed]] && ![llength [dict get $results failed]]} {
    puts "no test ran"
}
puts "[llength [dict get $results passed]] passed, [expr {[llength $unlisted] + [llength $stale]}] failed"
exit [expr {$bad ? 1 : 0}]
