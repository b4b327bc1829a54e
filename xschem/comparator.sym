v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
L 4 -100 0 -120 0 {}
L 4 -100 20 -120 20 {}
L 4 -100 40 -120 40 {}
L 4 -100 60 -120 60 {}
L 4 -100 80 -120 80 {}
L 4 -100 100 -120 100 {}
L 4 -100 120 -120 120 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=CLKB dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=EQB dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=VBN dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=VBP dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
T {INP} -95 -6 0 0 0.2 0.2 {}
T {INN} -95 14 0 0 0.2 0.2 {}
T {CLK} -95 34 0 0 0.2 0.2 {}
T {CLKB} -95 54 0 0 0.2 0.2 {}
T {EQB} -95 74 0 0 0.2 0.2 {}
T {VBN} -95 94 0 0 0.2 0.2 {}
T {VBP} -95 114 0 0 0.2 0.2 {}
T {OUTP} 95 -6 0 1 0.2 0.2 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
T {VDD} 95 34 0 1 0.2 0.2 {}
T {VSS} 95 54 0 1 0.2 0.2 {}
T {@symname} -45 165 0 0 0.3 0.3 {}
T {@name} -100 -45 0 0 0.3 0.3 {}
