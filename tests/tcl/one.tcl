# ==============================================================================
# one.tcl : runs one Tcl test file inside Magic
# ==============================================================================

package require tcltest
set ::argv {}
tcltest::configure -verbose {pass error}
if {[catch {source $::env(ATILAY_TEST)} message]} {
    puts "==== [file rootname [file tail $::env(ATILAY_TEST)]] FAILED (file did not run: $message)"
}
quit -noprompt
