.subckt pair A B VSS
XMA A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=2.5 m=1
.ends
