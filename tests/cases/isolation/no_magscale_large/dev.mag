magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 100 0 130 400
<< ndiff >>
rect 0 0 100 400
rect 130 0 230 400
<< ndiffc >>
rect 33 183 67 217
rect 163 183 197 217
<< psubdiff >>
rect -200 -200 430 -120
rect -200 520 430 600
rect -200 -120 -120 520
rect 350 -120 430 520
<< end >>
