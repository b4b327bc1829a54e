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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {A} 55 -24 0 1 0.15 0.15 {}
T {B} 55 -4 0 1 0.15 0.15 {}
T {VSS} 55 16 0 1 0.15 0.15 {}
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
