.subckt comparator INP INN CLK CLKB EQ VBN VBP OUTP OUTN VDD VSS
*.PININFO INP:I INN:I CLK:I CLKB:I EQ:I VBN:I VBP:I OUTP:O OUTN:O VDD:B VSS:B
XMPA1 P1 INP T VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMPA2 P2 INN T VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMPT T VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=20 m=20
XMPL1 P1 G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XMPL2 P2 G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XMPB1 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMPB2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMLI1 L1 P1 TT VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMLI2 L2 P2 TT VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMTS TT CLK TC VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMTC TC VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=12 m=12
XMLX1 L1 L2 TL VSS sky130_fd_pr__nfet_01v8_lvt L=0.38 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMLX2 L2 L1 TL VSS sky130_fd_pr__nfet_01v8_lvt L=0.38 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMLS TL CLKB LC VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMLC LC VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=40 m=40
XMEQ L1 EQ L2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD1N1 D1 L1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD1P1 D1 L1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD2N1 OUTP D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD2P1 OUTP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD1N2 D2 L2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD1P2 D2 L2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD2N2 OUTN D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD2P2 OUTN D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRPL1 P1 G1 VSS sky130_fd_pr__res_high_po_0p35 L=8 mult=1 m=1
XRPL2 P2 G2 VSS sky130_fd_pr__res_high_po_0p35 L=8 mult=1 m=1
XRL1A Q1 VDD VSS sky130_fd_pr__res_high_po_0p69 L=6.5 mult=1 m=1
XRL1B L1 Q1 VSS sky130_fd_pr__res_high_po_0p69 L=6.5 mult=1 m=1
XRL2A Q2 VDD VSS sky130_fd_pr__res_high_po_0p69 L=6.5 mult=1 m=1
XRL2B L2 Q2 VSS sky130_fd_pr__res_high_po_0p69 L=6.5 mult=1 m=1
.ends
