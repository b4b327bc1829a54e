.subckt tail D G VSS
XMT D G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=48 nf=3 m=1
.ends
