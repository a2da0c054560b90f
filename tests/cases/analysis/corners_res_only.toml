# a corner that moves the resistors without the capacitors
kind = "analog"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
