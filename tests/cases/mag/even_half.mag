magic
tech sky130A
magscale 1 2
timestamp 1
<< ndiff >>
rect -84 -120 84 182
<< poly >>
rect -26 -208 26 208
<< metal1 >>
rect -78 -120 -32 182
rect 32 -120 78 182
rect -30 -198 30 -152
<< end >>
