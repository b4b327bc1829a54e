* interpolating amplifier with its negative-gm stage, and the plain degenerated amplifier

.subckt interp_amp INP INN REFP REFN OUTP OUTN VBA VDD VSS
* positive pairs
XMA1 OUTN INP SA1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA2 OUTP REFP SA2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA3 OUTP INN SA3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA4 OUTN REFN SA4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XRS1 SA1 SA2 VSS sky130_fd_pr__res_high_po_5p73 L=0.55 mult=1 m=1
XRS2 SA3 SA4 VSS sky130_fd_pr__res_high_po_5p73 L=0.55 mult=1 m=1
XMT1A SA1 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT1B SA2 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT2A SA3 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT2B SA4 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4

* negative-gm stage
XMB1 OUTP INP TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMB2 OUTN REFP TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMB3 OUTN INN TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMB4 OUTP REFN TB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMTB TB VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=1 m=1

* bias and loads
XMTR VBA VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=1 m=1
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 L=12.0 mult=1 m=1
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_2p85 L=12.0 mult=1 m=1
.ends interp_amp

.subckt plain_amp INP INN REFP REFN OUTP OUTN VBA VDD VSS
* positive pairs
XMA1 OUTN INP SA1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA2 OUTP REFP SA2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA3 OUTP INN SA3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA4 OUTN REFN SA4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
* RS is 223 ohm here against 104 ohm in interp_amp. That makes up for the missing negative-gm stage
* and puts the gain at tt within 0.2 % of interp_amp's.
XRS1 SA1 SA2 VSS sky130_fd_pr__res_high_po_5p73 L=2.65 mult=1 m=1
XRS2 SA3 SA4 VSS sky130_fd_pr__res_high_po_5p73 L=2.65 mult=1 m=1

* The tails are 17/16 of interp_amp's, so that they also carry the 25 uA of its MTB.
XMT1A SA1 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=19.125 nf=1 mult=4 m=4
XMT1B SA2 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=19.125 nf=1 mult=4 m=4
XMT2A SA3 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=19.125 nf=1 mult=4 m=4
XMT2B SA4 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=19.125 nf=1 mult=4 m=4

* bias and loads
XMTR VBA VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=1 m=1
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 L=12.0 mult=1 m=1
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_2p85 L=12.0 mult=1 m=1
.ends plain_amp

* interp_amp without its negative-gm stage, to see what that stage alone does
.subckt pairs_only INP INN REFP REFN OUTP OUTN VBA VDD VSS
* positive pairs
XMA1 OUTN INP SA1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA2 OUTP REFP SA2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA3 OUTP INN SA3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XMA4 OUTN REFN SA4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.2 W=12 nf=1 mult=4 m=4
XRS1 SA1 SA2 VSS sky130_fd_pr__res_high_po_5p73 L=0.55 mult=1 m=1
XRS2 SA3 SA4 VSS sky130_fd_pr__res_high_po_5p73 L=0.55 mult=1 m=1
XMT1A SA1 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT1B SA2 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT2A SA3 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4
XMT2B SA4 VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=4 m=4

* bias and loads
XMTR VBA VBA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 mult=1 m=1
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 L=12.0 mult=1 m=1
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_2p85 L=12.0 mult=1 m=1
.ends pairs_only
