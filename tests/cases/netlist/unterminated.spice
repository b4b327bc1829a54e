.subckt pair A B VSS
XMA A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1 m=1
