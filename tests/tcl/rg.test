# ==============================================================================
# rg.test : reported gate resistance against the extracted simulation
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# The signed-off cells from build/, not the test copies, and the rfnfet
# bench at tt on their extracted netlists.
set cell rf_nfet_w2p00_l0p15_nf16
set report build/report/$cell.rpt
set log build/signoff/primitives.sim.rfnfet/spec/rfnfet/tt/run.log
file delete $log
catch {exec signoff sim signoff/primitives.toml rfnfet --corner tt 2>@1} simulation

test rg_simulated {reported gate resistance within 25 % of the simulated one} {
    set simulated [figures::value $log rg_nf16]
    set reported [figures::value $report rg_ohm]
    puts "rg_nf16: reported $reported, simulated $simulated Ohm"
    figures::within $reported $simulated 0.25
} 1

test rg_lumped_simulated {gate resistance as the extraction lumps it, within 25 %} {
    set simulated [figures::value $log rg_nf16]
    set reported [figures::value $report rg_lumped_ohm]
    puts "rg_nf16: reported as lumped $reported, simulated $simulated Ohm"
    figures::within $reported $simulated 0.25
} 1

cleanupTests
