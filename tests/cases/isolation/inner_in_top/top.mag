magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 3500 1900 6100 2100
rect 3500 4150 6100 4350
rect 3500 2100 3700 4150
rect 5900 2100 6100 4150
use pocket pocket_0
timestamp 0
transform 0 -1 5000 1 0 3000
box -1400 -1400 1630 1800
<< end >>
