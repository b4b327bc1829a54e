** the size cell with the output pfet dummy of its second gate left out
.subckt prim_tgate_sizes IN1 OUT1 IN2 OUT2 IN3 OUT3 IN4 OUT4 CLK CLKB VDD VSS
XMN1 OUT1 CLK IN1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1 mult=2 m=2
XMP1 IN1 CLKB OUT1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XMN2 OUT2 CLK IN2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=4 m=4
XMP2 IN2 CLKB OUT2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.79 W=1 nf=1 mult=2 m=2
XMNDI2 IN2 CLKB IN2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=2 m=2
XMPDI2 IN2 CLK IN2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.79 W=1 nf=1 mult=1 m=1
XMNDO2 OUT2 CLKB OUT2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=2 m=2
XMN3 OUT3 CLK IN3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 mult=1 m=1
XMP3 IN3 CLKB OUT3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=2 mult=1 m=1
XMNDI3 IN3 CLKB IN3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 mult=1 m=1
XMPDI3 IN3 CLK IN3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=15 nf=2 mult=1 m=1
XMNDO3 OUT3 CLKB OUT3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 mult=1 m=1
XMPDO3 OUT3 CLK OUT3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=15 nf=2 mult=1 m=1
XMN4 OUT4 CLK IN4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 mult=1 m=1
XMP4 IN4 CLKB OUT4 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=2 mult=1 m=1
.ends
