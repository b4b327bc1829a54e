magic
tech sky130A
timestamp 1
<< metal1 >>
rect 0 0 10
<< end >>
