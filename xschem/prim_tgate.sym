v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=out}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLK dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=CLKB dir=in}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {IN} -55 -34 0 0 0.15 0.15 {}
T {OUT} 55 -34 0 1 0.15 0.15 {}
T {CLK} -55 -14 0 0 0.15 0.15 {}
T {CLKB} -55 6 0 0 0.15 0.15 {}
T {VDD} 55 6 0 1 0.15 0.15 {}
T {VSS} 55 26 0 1 0.15 0.15 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} -60 55 0 0 0.2 0.2 {}
