magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 100 10
rect 0 90 100 100
rect 0 10 10 90
rect 90 10 100 90
<< end >>
