magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 40 40 60 60
<< end >>
