magic
tech sky130A
timestamp 0
<< dnwell >>
rect -500 -500 615 700
<< nwell >>
rect -700 -700 815 -400
rect -700 600 815 900
rect -700 -400 -400 600
rect 515 -400 815 600
<< psubdiff >>
rect -300 -300 415 -260
rect -300 460 415 500
rect -300 -260 -260 460
rect 375 -260 415 460
use dev dev_0
timestamp 0
transform -1 0 115 0 1 0
box -100 -100 215 300
<< end >>
