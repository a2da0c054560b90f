magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 2400 800 7300 1000
rect 2400 5230 7300 5430
rect 2400 1000 2600 3000
rect 2400 3100 2600 5230
rect 7000 1000 7300 5230
<< psubdiffcont >>
rect 2400 3000 2600 3100
use pocket pocket_0
timestamp 0
transform 0 -1 5000 1 0 3000
box -1400 -1400 1630 1800
<< end >>
