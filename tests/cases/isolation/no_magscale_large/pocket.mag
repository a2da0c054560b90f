magic
tech sky130A
timestamp 0
<< dnwell >>
rect -1000 -1000 1230 1400
<< nwell >>
rect -1400 -1400 1630 -800
rect -1400 1200 1630 1800
rect -1400 -800 -800 1200
rect 1030 -800 1630 1200
<< psubdiff >>
rect -600 -600 830 -520
rect -600 920 830 1000
rect -600 -520 -520 920
rect 750 -520 830 920
use dev dev_0
timestamp 0
transform -1 0 230 0 1 0
box -200 -200 430 600
<< end >>
