** a cell of four mirrors, in the form that xschem writes
.subckt prim_mirror_sizes IREF1 IREF2 IREF3 IREF4 IOUT1A IOUT1B IOUT2A IOUT2B IOUT3 IOUT4 VDD VSS
XMREF1 IREF1 IREF1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.7 W=5.22 nf=1 mult=4 m=4
XMOUT1A IOUT1A IREF1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.7 W=5.22 nf=1 mult=6 m=6
XMOUT1B IOUT1B IREF1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.7 W=5.22 nf=1 mult=1 m=1
XMREF2 IREF2 IREF2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=6.89 nf=1 mult=2 m=2
XMOUT2A IOUT2A IREF2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=6.89 nf=1 mult=2 m=2
XMOUT2B IOUT2B IREF2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=6.89 nf=1 mult=5 m=5
XMREF3 IREF3 IREF3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.26 W=3.53 nf=1 mult=4 m=4
XMOUT3 IOUT3 IREF3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.26 W=3.53 nf=1 mult=1 m=1
XMREF4 IREF4 IREF4 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.57 W=1.29 nf=1 mult=3 m=3
XMOUT4 IOUT4 IREF4 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.57 W=1.29 nf=1 mult=1 m=1
.ends
