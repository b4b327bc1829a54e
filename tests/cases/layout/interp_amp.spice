** the interpolating amplifier, in the form that xschem writes
.subckt interp_amp INP INN REFP REFN OUTP OUTN VBA VDD VSS
XMA1 OUTN INP SA1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 nf=2 mult=4 m=4
XMA2 OUTP REFP SA2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 nf=2 mult=4 m=4
XMA3 OUTP INN SA3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 nf=2 mult=4 m=4
XMA4 OUTN REFN SA4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 nf=2 mult=4 m=4
XRS1 SA1 SA2 VSS sky130_fd_pr__res_high_po_5p73 L=0.55 mult=1 m=1
XRS2 SA3 SA4 VSS sky130_fd_pr__res_high_po_5p73 L=0.55 mult=1 m=1
XMT1A SA1 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT1B SA2 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT2A SA3 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT2B SA4 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMTB TB VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=1 m=1
XMTR VBA VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=1 m=1
XMB1 OUTP INP TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMB2 OUTN REFP TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMB3 OUTN INN TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMB4 OUTP REFN TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XRLP OUTP VDD VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRLN OUTN VDD VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
.ends
