** a differential pair as xschem writes it
.subckt prim_diffpair INP INN OUTP OUTN TAIL VSS
XMA OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1 mult=2 m=2
XMB OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1 mult=2 m=2
.ends
