** an instance with one connection too few
.subckt outer A B VSS
XU1 A VSS inner
.ends

.subckt inner IN OUT VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=2 m=2
.ends
