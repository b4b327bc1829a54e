magic
tech sky130A
magscale 1 4
timestamp 1
<< metal1 >>
rect 0 0 11 10
<< end >>
