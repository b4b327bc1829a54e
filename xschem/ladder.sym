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
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -120 {}
L 4 -60 -100 -80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 -60 80 -80 80 {}
L 4 -60 120 -80 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VREFP dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=T1 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=T2 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=T3 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=T4 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=T5 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=T6 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=T7 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=T8 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VREFN dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
T {VREFP} -55 -104 0 0 0.15 0.15 {}
T {T1} 55 -84 0 1 0.15 0.15 {}
T {T2} 55 -64 0 1 0.15 0.15 {}
T {T3} 55 -44 0 1 0.15 0.15 {}
T {T4} 55 -24 0 1 0.15 0.15 {}
T {T5} 55 -4 0 1 0.15 0.15 {}
T {T6} 55 16 0 1 0.15 0.15 {}
T {T7} 55 36 0 1 0.15 0.15 {}
T {T8} 55 56 0 1 0.15 0.15 {}
T {VREFN} -55 76 0 0 0.15 0.15 {}
T {VSS} -55 116 0 0 0.15 0.15 {}
T {@symname} -60 -140 0 0 0.2 0.2 {}
T {@name} -60 145 0 0 0.2 0.2 {}
