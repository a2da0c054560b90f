# ==============================================================================
# offchip.test : noise figure of the off-chip input network alone
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

proc run_deck {deck folder} {
    global root
    file mkdir $folder
    set log $folder/run.log
    file delete $log
    catch {
        exec env OMP_NUM_THREADS=1 ngspice -b [file join $root tests cases $deck] \
            -o [file join $root $log] 2>@1
    }
    return $log
}

# ------------------------------------------------------------------------------
# First plan: series capacitor, then shunt inductor, at 100 kOhm
# ------------------------------------------------------------------------------

# The input network with the parts' stated Q (shunt inductor 200, series
# capacitor 1000) and a noiseless amplifier, in a run folder of its own.
set log [run_deck offchip_loss.sp build/test/offchip]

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

# ------------------------------------------------------------------------------
# Chosen network: the coil tuned by a shunt capacitor, 2.91 kOhm
# ------------------------------------------------------------------------------

# Tuning capacitor loss against the coil's own, F - 1 = (Q_coil/Q_C)(T/290 K).
# The loss resistor sits at the simulator's temperature, the coil at 290 K.
proc tuned_coil_nf {qc celsius} {
    set qcoil [expr {2 * acos(-1) * 200e6 * 56e-9 / 1.7}]
    return [expr {10 * log10(1 + $qcoil / $qc * ($celsius + 273.15) / 290.0)}]
}

set tuned [run_deck tuned_coil.sp build/test/tuned_coil]

test tuned_coil_hand {the loss formula gives 0.182 dB and 0.357 dB at 27 C} {
    list [format %.3f [tuned_coil_nf 1000 27]] [format %.3f [tuned_coil_nf 500 27]]
} {0.182 0.357}

test tuned_coil_qc1000 {tuning capacitor of Q 1000 within 0.01 dB of the formula} {
    set nf [figures::value $tuned nf_qc1000]
    puts "nf_qc1000 = $nf dB, formula [tuned_coil_nf 1000 27] dB"
    figures::near $nf [tuned_coil_nf 1000 27] 0.01
} 1

test tuned_coil_qc500 {tuning capacitor of Q 500 within 0.01 dB of the formula} {
    set nf [figures::value $tuned nf_qc500]
    puts "nf_qc500 = $nf dB, formula [tuned_coil_nf 500 27] dB"
    figures::near $nf [tuned_coil_nf 500 27] 0.01
} 1

cleanupTests
