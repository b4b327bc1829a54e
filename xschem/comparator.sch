v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} -120 -400 0 0 0.5 0.5 {}
T {Latch} 1040 -400 0 0 0.5 0.5 {}
T {Driver} 2240 -400 0 0 0.5 0.5 {}
T {Precharge} 1060 -270 0 0 0.3 0.3 {}
T {Kickback cancel} 1620 60 0 0 0.3 0.3 {}
C {ipin.sym} -300 200 0 0 {name=p1 lab=INP}
C {ipin.sym} 300 200 0 1 {name=p2 lab=INN}
C {ipin.sym} 1040 290 0 0 {name=p3 lab=CLK}
C {ipin.sym} 1040 90 0 0 {name=p4 lab=CLKB}
C {ipin.sym} 1780 -130 0 1 {name=p5 lab=EQB}
C {ipin.sym} -120 290 0 0 {name=p6 lab=VBN}
C {ipin.sym} -520 -240 0 0 {name=p7 lab=VBP}
C {opin.sym} 2200 -180 0 0 {name=p8 lab=OUTP}
C {opin.sym} 2400 -180 0 1 {name=p9 lab=OUTN}
C {iopin.sym} -620 -300 0 1 {name=p10 lab=VDD}
C {iopin.sym} -620 460 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 200 0 0 {name=MPA1
W=5
L=0.3
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 1 {name=MPA2
W=5
L=0.3
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -240 0 1 {name=MPL1
W=12
L=0.35
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -240 0 0 {name=MPL2
W=12
L=0.35
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -240 0 0 {name=MPB1
W=2
L=0.5
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -240 0 1 {name=MPB2
W=2
L=0.5
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MLI1
W=6
L=0.3
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 1 {name=MLI2
W=6
L=0.3
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 290 0 0 {name=MTS
W=5
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 370 0 0 {name=MTC
W=32
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 1 {name=MLX1
W=5
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MLX2
W=5
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 90 0 0 {name=MLS
W=5
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 170 0 0 {name=MLC
W=160
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -130 0 0 {name=MD1N1
W=1
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -230 0 0 {name=MD1P1
W=4
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -130 0 0 {name=MD2N1
W=1
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -230 0 0 {name=MD2P1
W=1
L=0.35
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 -130 0 1 {name=MD1N2
W=1
L=0.15
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -230 0 1 {name=MD1P2
W=4
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -130 0 1 {name=MD2N2
W=1
L=0.15
nf=1
mult=2
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -230 0 1 {name=MD2P2
W=1
L=0.35
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} -60 -190 0 1 {name=RPL1
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 -190 0 0 {name=RPL2
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -230 0 0 {name=RL1A
L=2.95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -130 0 0 {name=RL1B
L=2.95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -230 0 1 {name=RL2A
L=2.95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -130 0 1 {name=RL2B
L=2.95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 290 0 0 {name=MPTA
W=16
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 290 0 1 {name=MPTB
W=16
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -130 0 1 {name=MEQ1
W=5
L=0.35
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 10 0 1 {name=MEQ2
W=5
L=0.35
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -190 0 1 {name=MPR1
W=3
L=0.35
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -190 0 0 {name=MPR2
W=3
L=0.35
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 160 0 0 {name=MN1
W=5
L=0.3
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 160 0 1 {name=MN2
W=5
L=0.3
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -240 -270 -240 -300 {lab=VDD}
N -240 -240 -240 -270 {lab=VDD}
N -460 -270 -460 -300 {lab=VDD}
N -460 -240 -460 -270 {lab=VDD}
N -200 -240 -60 -240 {lab=G1}
N -60 -240 -60 -220 {lab=G1}
N -60 -160 -60 -140 {lab=P1}
N -60 -140 -240 -140 {lab=P1}
N -460 -210 -460 -140 {lab=P1}
N -460 -140 -240 -140 {lab=P1}
N -240 -210 -240 -140 {lab=P1}
N -240 -140 -240 170 {lab=P1}
N -240 230 -240 260 {lab=T}
N -280 200 -300 200 {lab=INP}
N -500 -240 -520 -240 {lab=VBP}
N 240 -270 240 -300 {lab=VDD}
N 240 -240 240 -270 {lab=VDD}
N 460 -270 460 -300 {lab=VDD}
N 460 -240 460 -270 {lab=VDD}
N 200 -240 60 -240 {lab=G2}
N 60 -240 60 -220 {lab=G2}
N 60 -160 60 -140 {lab=P2}
N 60 -140 240 -140 {lab=P2}
N 460 -210 460 -140 {lab=P2}
N 460 -140 240 -140 {lab=P2}
N 240 -210 240 -140 {lab=P2}
N 240 -140 240 170 {lab=P2}
N 240 230 240 260 {lab=T}
N 280 200 300 200 {lab=INN}
N 500 -240 520 -240 {lab=VBP}
N -240 260 240 260 {lab=T}
N -60 290 -60 320 {lab=VSS}
N -60 320 -60 360 {lab=VSS}
N -60 360 0 360 {lab=VSS}
N 60 290 60 320 {lab=VSS}
N 60 320 60 360 {lab=VSS}
N 60 360 0 360 {lab=VSS}
N 0 360 0 460 {lab=VSS}
N -100 290 -120 290 {lab=VBN}
N 100 290 120 290 {lab=VBN}
N -40 -190 40 -190 {lab=VSS}
N -240 200 240 200 {lab=VSS}
N 840 -260 840 -300 {lab=VDD}
N 840 -200 840 -160 {lab=Q1}
N 720 -30 720 -100 {lab=L1}
N 720 -100 980 -100 {lab=L1}
N 980 -100 980 -30 {lab=L1}
N 980 30 980 60 {lab=TL}
N 720 30 720 260 {lab=TT}
N 720 0 850 0 {lab=VSS}
N 850 0 980 0 {lab=VSS}
N 850 0 850 220 {lab=VSS}
N 850 220 990 220 {lab=VSS}
N 1360 -260 1360 -300 {lab=VDD}
N 1360 -200 1360 -160 {lab=Q2}
N 1480 -30 1480 -100 {lab=L2}
N 1480 -100 1220 -100 {lab=L2}
N 1220 -100 1220 -30 {lab=L2}
N 1220 30 1220 60 {lab=TL}
N 1480 30 1480 260 {lab=TT}
N 1480 0 1350 0 {lab=VSS}
N 1350 0 1220 0 {lab=VSS}
N 1350 0 1350 220 {lab=VSS}
N 1350 220 1210 220 {lab=VSS}
N 980 60 1220 60 {lab=TL}
N 720 260 1480 260 {lab=TT}
N 1020 0 1060 0 {lab=L2}
N 1060 0 1140 -60 {lab=L2}
N 1140 -60 1220 -60 {lab=L2}
N 1180 0 1140 0 {lab=L1}
N 1140 0 1060 -60 {lab=L1}
N 1060 -60 980 -60 {lab=L1}
N 1100 120 1100 140 {lab=LC}
N 1100 170 1100 200 {lab=VSS}
N 1100 200 1100 220 {lab=VSS}
N 990 220 1210 220 {lab=VSS}
N 1100 90 1210 90 {lab=VSS}
N 1210 90 1210 220 {lab=VSS}
N 1060 90 1040 90 {lab=CLKB}
N 1060 170 1040 170 {lab=VBN}
N 1100 320 1100 340 {lab=TC}
N 1100 370 1100 400 {lab=VSS}
N 1100 400 1100 410 {lab=VSS}
N 1100 410 1100 460 {lab=VSS}
N 1100 290 1210 290 {lab=VSS}
N 1210 290 1210 410 {lab=VSS}
N 1210 410 1100 410 {lab=VSS}
N 1060 290 1040 290 {lab=CLK}
N 1060 370 1040 370 {lab=VBN}
N -240 0 680 0 {lab=P1}
N 240 30 600 30 {lab=P2}
N 600 30 600 430 {lab=P2}
N 600 430 1560 430 {lab=P2}
N 1560 430 1560 0 {lab=P2}
N 1560 0 1520 0 {lab=P2}
N 820 -230 800 -230 {lab=VSS}
N 800 -230 800 -130 {lab=VSS}
N 800 -130 820 -130 {lab=VSS}
N 980 -100 980 -280 {lab=L1}
N 980 -280 1720 -280 {lab=L1}
N 1720 -280 1720 -160 {lab=L1}
N 1720 40 1580 40 {lab=L1}
N 1720 10 1680 10 {lab=VDD}
N 1760 10 1780 10 {lab=EQB}
N 1380 -230 1400 -230 {lab=VSS}
N 1400 -230 1400 -130 {lab=VSS}
N 1400 -130 1380 -130 {lab=VSS}
N 1680 -130 1720 -130 {lab=VDD}
N 1400 -130 1500 -130 {lab=VSS}
N 1760 -130 1780 -130 {lab=EQB}
N 1720 -40 1720 -20 {lab=L2}
N 1480 -100 1600 -100 {lab=L2}
N 1600 -100 1600 -40 {lab=L2}
N 1600 -40 1720 -40 {lab=L2}
N 1720 -40 1720 -100 {lab=L2}
N 1960 -260 1960 -300 {lab=VDD}
N 1960 -230 1960 -260 {lab=VDD}
N 1960 -130 1960 -100 {lab=VSS}
N 1960 -100 1960 -80 {lab=VSS}
N 1960 -200 1960 -160 {lab=D1}
N 1920 -230 1880 -230 {lab=L1}
N 1880 -230 1880 -130 {lab=L1}
N 1880 -130 1920 -130 {lab=L1}
N 2160 -260 2160 -300 {lab=VDD}
N 2160 -230 2160 -260 {lab=VDD}
N 2160 -130 2160 -100 {lab=VSS}
N 2160 -100 2160 -80 {lab=VSS}
N 2160 -200 2160 -160 {lab=OUTP}
N 2120 -230 2080 -230 {lab=D1}
N 2080 -230 2080 -130 {lab=D1}
N 2080 -130 2120 -130 {lab=D1}
N 1960 -180 2080 -180 {lab=D1}
N 2160 -180 2200 -180 {lab=OUTP}
N 2640 -260 2640 -300 {lab=VDD}
N 2640 -230 2640 -260 {lab=VDD}
N 2640 -130 2640 -100 {lab=VSS}
N 2640 -100 2640 -80 {lab=VSS}
N 2640 -200 2640 -160 {lab=D2}
N 2680 -230 2720 -230 {lab=L2}
N 2720 -230 2720 -130 {lab=L2}
N 2720 -130 2680 -130 {lab=L2}
N 2440 -260 2440 -300 {lab=VDD}
N 2440 -230 2440 -260 {lab=VDD}
N 2440 -130 2440 -100 {lab=VSS}
N 2440 -100 2440 -80 {lab=VSS}
N 2440 -200 2440 -160 {lab=OUTN}
N 2480 -230 2520 -230 {lab=D2}
N 2520 -230 2520 -130 {lab=D2}
N 2520 -130 2480 -130 {lab=D2}
N 2640 -180 2520 -180 {lab=D2}
N 2440 -180 2400 -180 {lab=OUTN}
N 1960 -80 2640 -80 {lab=VSS}
N 2300 -80 2300 460 {lab=VSS}
N 1720 -180 1880 -180 {lab=L1}
N 1720 -40 2760 -40 {lab=L2}
N 2760 -40 2760 -180 {lab=L2}
N 2760 -180 2720 -180 {lab=L2}
N -620 -300 2640 -300 {lab=VDD}
N -620 460 2300 460 {lab=VSS}
C {lab_pin.sym} 520 -240 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 290 0 1 {name=l2 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 20 -190 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1090 220 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 170 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 370 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 800 -170 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 40 0 0 {name=l9 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1680 10 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 10 0 1 {name=l11 sig_type=std_logic lab=EQB}
C {lab_wire.sym} 1500 -130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -130 0 0 0 {name=l13 sig_type=std_logic lab=P1}
C {lab_wire.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=P2}
C {lab_wire.sym} -130 -240 0 0 {name=l15 sig_type=std_logic lab=G1}
C {lab_wire.sym} 170 -240 0 1 {name=l16 sig_type=std_logic lab=G2}
C {lab_wire.sym} -150 260 0 0 {name=l17 sig_type=std_logic lab=T}
C {lab_wire.sym} 800 -100 0 0 {name=l18 sig_type=std_logic lab=L1}
C {lab_wire.sym} 1440 -100 0 0 {name=l19 sig_type=std_logic lab=L2}
C {lab_wire.sym} 840 -180 0 1 {name=l20 sig_type=std_logic lab=Q1}
C {lab_wire.sym} 1360 -180 0 0 {name=l21 sig_type=std_logic lab=Q2}
C {lab_wire.sym} 1180 60 0 0 {name=l22 sig_type=std_logic lab=TL}
C {lab_wire.sym} 900 260 0 0 {name=l23 sig_type=std_logic lab=TT}
C {lab_wire.sym} 1100 130 0 0 {name=l24 sig_type=std_logic lab=LC}
C {lab_wire.sym} 1100 330 0 0 {name=l25 sig_type=std_logic lab=TC}
C {lab_wire.sym} 2050 -180 0 0 {name=l26 sig_type=std_logic lab=D1}
C {lab_wire.sym} 2550 -180 0 1 {name=l27 sig_type=std_logic lab=D2}
N 1100 -220 1100 -240 {lab=VDD}
N 1100 -240 1140 -240 {lab=VDD}
N 1140 -240 1180 -240 {lab=VDD}
N 1180 -240 1180 -220 {lab=VDD}
N 1100 -190 1080 -190 {lab=VDD}
N 1180 -190 1200 -190 {lab=VDD}
N 1140 -190 1140 -150 {lab=EQB}
N 1100 -160 1100 -140 {lab=L1}
N 1180 -160 1180 -140 {lab=L2}
N 1640 160 1620 160 {lab=P2}
N 1680 130 1680 110 {lab=L1}
N 1680 190 1680 210 {lab=L1}
N 1680 160 1720 160 {lab=VSS}
N 1840 160 1860 160 {lab=P1}
N 1800 130 1800 110 {lab=L2}
N 1800 190 1800 210 {lab=L2}
N 1800 160 1760 160 {lab=VSS}
C {lab_pin.sym} 1140 -240 3 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -190 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -190 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -150 1 0 {name=l31 sig_type=std_logic lab=EQB}
C {lab_pin.sym} 1100 -140 1 0 {name=l32 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1180 -140 1 0 {name=l33 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1620 160 0 0 {name=l34 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1680 110 3 0 {name=l35 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1680 210 1 0 {name=l36 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1720 160 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 160 0 1 {name=l38 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1800 110 3 0 {name=l39 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1800 210 1 0 {name=l40 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1760 160 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -130 0 0 {name=l42 sig_type=std_logic lab=VDD}
