** a cell of two instances of a subcell, in the form that xschem writes
.subckt outer A B VSS
XU1 A MID VSS inner
XU2 MID B VSS inner
XR0 A B VSS sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
.ends

.subckt inner IN OUT VSS
XM1 OUT IN DRAIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=2 m=2
XR1 DRAIN VSS VSS sky130_fd_pr__res_high_po_0p35 L=3 mult=1 m=1
.ends
