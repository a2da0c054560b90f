# ==============================================================================
# offchip.test : noise figure of the off-chip input network alone
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# The input network with the parts' stated Q (shunt inductor 200, series
# capacitor 1000) and a noiseless amplifier, in a run folder of its own.
set folder build/test/offchip
file mkdir $folder
set log $folder/run.log
file delete $log
catch {
    exec env OMP_NUM_THREADS=1 ngspice -b [file join $root tests cases offchip_loss.sp] \
        -o [file join $root $log] 2>@1
}

test offchip_lossless {the lossless network adds no noise, as every bench assumed} {
    expr {[figures::value $log nf_lossless] < 0.01}
} 1

test offchip_hand {simulation and hand formula agree at Q_L = 200} {
    set simulated [figures::value $log nf_ql200]
    set hand [figures::value $log nf_ql200_hand]
    expr {abs($simulated - $hand) < 0.01}
} 1

test offchip_loss {the network with purchasable parts leaves room under the 1.5 dB row} {
    set nf [figures::value $log nf_ql200_qc1000]
    puts "nf_ql200_qc1000 = $nf dB"
    expr {$nf <= 1.5}
} 1

cleanupTests
