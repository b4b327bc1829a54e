* stand-in for the chain: L1 - L2 of xcomp1 is vd less a threshold set by the history
Vd vd 0 pwl(0 {prior} 2n {prior} 2.03n {trial})
xcomp1 vd reader
.subckt reader vd
* the first period is the static history; later the prior's sign picks the step
Bl1 l1 0 V = v(vd) - (time < 2e-9 ? {base} : ({prior} < 0 ? {base + after_low + growth * (eqw - 300e-12)} : {base + after_high - growth * (eqw - 300e-12)}))
Rl1 l1 0 1k
Rl2 l2 0 1k
.ends
