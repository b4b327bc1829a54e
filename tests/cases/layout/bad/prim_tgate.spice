** the transmission gate cell with its output nfet dummy cut to one unit
.subckt prim_tgate IN OUT CLK CLKB VDD VSS
XMN OUT CLK IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 mult=4 m=4
XMNDI IN CLKB IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 mult=2 m=2
XMNDO OUT CLKB OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 mult=1 m=1
XMP IN CLKB OUT VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 mult=4 m=4
XMPDI IN CLK IN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 mult=2 m=2
XMPDO OUT CLK OUT VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 mult=2 m=2
.ends
