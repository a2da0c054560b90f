# corners with a process that the kit has no lib section for
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "xx_hot"
process = "xx"
vdd     = 1.62
temp    = 125
