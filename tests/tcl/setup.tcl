# ==============================================================================
# setup.tcl : common set-up of the atilay Tcl tests
# ==============================================================================

package require tcltest
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
lappend auto_path [file join $root layout]
package require atilay
source [file join $root benches figures.tcl]

units internal
snap internal
drc off
set atilay::build_dir build/test

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}
