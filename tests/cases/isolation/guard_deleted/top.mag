magic
tech sky130A
magscale 1 2
timestamp 0
use pocket pocket_0
timestamp 0
transform 0 -1 5000 1 0 3000
box -1400 -1400 1630 1800
<< end >>
