magic
tech sky130A
magscale 1 two
timestamp 1
<< metal1 >>
rect 0 0 10 10
<< end >>
