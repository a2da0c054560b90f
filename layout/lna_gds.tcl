# ==============================================================================
# lna_gds.tcl : writes the LNA's GDS in a Magic session of its own
# ==============================================================================

# Magic 8.3.629 writes the RPM implant (86/20) of a res_poly cell only the
# first time that cell's GDS is written in a session, so the LNA, whose
# resistors the build has already written alone, is written here from the
# saved layouts.
if {[catch {
    path search [concat build/mag [path search]]
    load lna -silent
    if {[cellname list exists lna] eq 0 || ![llength [cellname list children lna]]} {
        error "build/mag holds no built lna"
    }
    gds write build/gds/lna.gds
} message]} {
    puts stderr "layout/lna_gds.tcl stopped: $message"
    exit 1
}
puts "written: build/gds/lna.gds"
quit -noprompt
