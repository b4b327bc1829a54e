* stand-in whose L1 - L2 never changes sign
Vd vd 0 pwl(0 {prior} 2n {prior} 2.03n {trial})
xcomp1 vd reader
.subckt reader vd
Vl1 l1 0 0.2
Rl2 l2 0 1k
.ends
