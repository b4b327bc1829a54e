.subckt load A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p35 L=4 nf=2 m=1
.ends
