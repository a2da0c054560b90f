# ==============================================================================
# pkgIndex.tcl : package index of the atilay layout library
# ==============================================================================

package ifneeded atilay 0.1 [list apply {{dir} {
    foreach file {rules draw rf_nfet ptap_ring mirror diff_pair res_poly mim_array mim_decap nwell_ring deep_nwell lna} {
        source [file join $dir $file.tcl]
    }
    package provide atilay 0.1
}} $dir]
