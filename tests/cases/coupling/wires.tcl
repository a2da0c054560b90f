# ==============================================================================
# wires.tcl : two parallel met1 wires, IN and OUT, extracted
# ==============================================================================

# 100 um long, 0.5 um wide, 0.5 um apart
load coupled_wires
box values 0um 0um 100um 0.5um
paint metal1
label OUT c metal1
box values 0um 1um 100um 1.5um
paint metal1
label IN c metal1

drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"

extract all
ext2spice cthresh 0
ext2spice
puts "extracted: coupled_wires"
quit -noprompt
