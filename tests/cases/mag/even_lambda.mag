magic
tech sky130A
timestamp 1
<< ndiff >>
rect -42 -60 42 91
<< poly >>
rect -13 -104 13 104
<< metal1 >>
rect -39 -60 -16 91
rect 16 -60 39 91
rect -15 -99 15 -76
<< end >>
