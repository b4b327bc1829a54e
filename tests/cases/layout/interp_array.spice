** the interpolating amplifier array, in the form that xschem writes
.subckt interp_array INP INN VREFP T1 T2 T3 T4 T5 T6 T7 T8 VREFN VBA OP01 OP02 OP03 OP04 OP05 OP06 OP07 OP08 OP09 OP10 OP11 OP12 OP13 OP14 OP15 ON01 ON02 ON03 ON04 ON05 ON06 ON07 ON08 ON09 ON10 ON11 ON12 ON13 ON14 ON15 VDD VSS
XA0 INP INN VREFN VREFP DLP DLN VBA VDD VSS interp_amp
XA1 INP INN T8 T1 OP01 ON01 VBA VDD VSS interp_amp
XA2 INP INN T7 T2 OP03 ON03 VBA VDD VSS interp_amp
XA3 INP INN T6 T3 OP05 ON05 VBA VDD VSS interp_amp
XA4 INP INN T5 T4 OP07 ON07 VBA VDD VSS interp_amp
XA5 INP INN T4 T5 OP09 ON09 VBA VDD VSS interp_amp
XA6 INP INN T3 T6 OP11 ON11 VBA VDD VSS interp_amp
XA7 INP INN T2 T7 OP13 ON13 VBA VDD VSS interp_amp
XA8 INP INN T1 T8 OP15 ON15 VBA VDD VSS interp_amp
XA9 INP INN VREFP VREFN DHP DHN VBA VDD VSS interp_amp
XRPA0 DLP M00P VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB0 M00P OP01 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA0 DLN M00N VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB0 M00N ON01 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA1 OP01 OP02 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB1 OP02 OP03 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA1 ON01 ON02 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB1 ON02 ON03 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA2 OP03 OP04 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB2 OP04 OP05 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA2 ON03 ON04 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB2 ON04 ON05 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA3 OP05 OP06 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB3 OP06 OP07 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA3 ON05 ON06 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB3 ON06 ON07 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA4 OP07 OP08 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB4 OP08 OP09 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA4 ON07 ON08 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB4 ON08 ON09 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA5 OP09 OP10 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB5 OP10 OP11 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA5 ON09 ON10 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB5 ON10 ON11 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA6 OP11 OP12 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB6 OP12 OP13 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA6 ON11 ON12 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB6 ON12 ON13 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA7 OP13 OP14 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB7 OP14 OP15 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA7 ON13 ON14 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB7 ON14 ON15 VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPA8 OP15 M16P VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRPB8 M16P DHP VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNA8 ON15 M16N VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
XRNB8 M16N DHN VSS sky130_fd_pr__res_high_po_2p85 L=12.3 mult=1 m=1
.ends

* expanding block: interp_amp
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
