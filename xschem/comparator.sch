v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} 20 -420 0 0 0.5 0.5 {}
T {Latch} 940 -560 0 0 0.5 0.5 {}
T {Driver} 1860 -260 0 0 0.5 0.5 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -350 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -250 0 0 {name=p4 lab=CLKB}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=EQ}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 -100 0 0 {name=p7 lab=VBP}
C {opin.sym} -300 -50 0 0 {name=p8 lab=OUTP}
C {opin.sym} -300 0 0 0 {name=p9 lab=OUTN}
C {iopin.sym} -300 50 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 80 0 0 {name=MPA1
W=2
L=0.3
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 180 50 180 20 {lab=P1}
C {lab_pin.sym} 180 20 0 0 {name=l_180_20 sig_type=std_logic lab=P1}
N 180 110 180 140 {lab=T}
C {lab_pin.sym} 180 140 0 0 {name=l_180_140 sig_type=std_logic lab=T}
N 140 80 120 80 {lab=INP}
C {lab_pin.sym} 120 80 0 0 {name=l_120_80 sig_type=std_logic lab=INP}
N 180 80 200 80 {lab=VSS}
C {lab_pin.sym} 200 80 0 1 {name=l_200_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 80 0 0 {name=MPA2
W=2
L=0.3
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 50 540 20 {lab=P2}
C {lab_pin.sym} 540 20 0 0 {name=l_540_20 sig_type=std_logic lab=P2}
N 540 110 540 140 {lab=T}
C {lab_pin.sym} 540 140 0 0 {name=l_540_140 sig_type=std_logic lab=T}
N 500 80 480 80 {lab=INN}
C {lab_pin.sym} 480 80 0 0 {name=l_480_80 sig_type=std_logic lab=INN}
N 540 80 560 80 {lab=VSS}
C {lab_pin.sym} 560 80 0 1 {name=l_560_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 260 0 0 {name=MPT
W=4
L=0.5
nf=1
mult=20
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 360 230 360 200 {lab=T}
C {lab_pin.sym} 360 200 0 0 {name=l_360_200 sig_type=std_logic lab=T}
N 360 290 360 320 {lab=VSS}
C {lab_pin.sym} 360 320 0 0 {name=l_360_320 sig_type=std_logic lab=VSS}
N 320 260 300 260 {lab=VBN}
C {lab_pin.sym} 300 260 0 0 {name=l_300_260 sig_type=std_logic lab=VBN}
N 360 260 380 260 {lab=VSS}
C {lab_pin.sym} 380 260 0 1 {name=l_380_260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -260 0 0 {name=MPL1
W=5
L=0.35
nf=1
mult=6
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 180 -230 180 -200 {lab=P1}
C {lab_pin.sym} 180 -200 0 0 {name=l_180_-200 sig_type=std_logic lab=P1}
N 180 -290 180 -320 {lab=VDD}
C {lab_pin.sym} 180 -320 0 0 {name=l_180_-320 sig_type=std_logic lab=VDD}
N 140 -260 120 -260 {lab=G1}
C {lab_pin.sym} 120 -260 0 0 {name=l_120_-260 sig_type=std_logic lab=G1}
N 180 -260 200 -260 {lab=VDD}
C {lab_pin.sym} 200 -260 0 1 {name=l_200_-260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -260 0 0 {name=MPL2
W=5
L=0.35
nf=1
mult=6
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 -230 540 -200 {lab=P2}
C {lab_pin.sym} 540 -200 0 0 {name=l_540_-200 sig_type=std_logic lab=P2}
N 540 -290 540 -320 {lab=VDD}
C {lab_pin.sym} 540 -320 0 0 {name=l_540_-320 sig_type=std_logic lab=VDD}
N 500 -260 480 -260 {lab=G2}
C {lab_pin.sym} 480 -260 0 0 {name=l_480_-260 sig_type=std_logic lab=G2}
N 540 -260 560 -260 {lab=VDD}
C {lab_pin.sym} 560 -260 0 1 {name=l_560_-260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -260 0 0 {name=MPB1
W=2
L=0.5
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 40 -230 40 -200 {lab=P1}
C {lab_pin.sym} 40 -200 0 0 {name=l_40_-200 sig_type=std_logic lab=P1}
N 40 -290 40 -320 {lab=VDD}
C {lab_pin.sym} 40 -320 0 0 {name=l_40_-320 sig_type=std_logic lab=VDD}
N 0 -260 -20 -260 {lab=VBP}
C {lab_pin.sym} -20 -260 0 0 {name=l_-20_-260 sig_type=std_logic lab=VBP}
N 40 -260 60 -260 {lab=VDD}
C {lab_pin.sym} 60 -260 0 1 {name=l_60_-260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -260 0 0 {name=MPB2
W=2
L=0.5
nf=1
mult=8
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 680 -230 680 -200 {lab=P2}
C {lab_pin.sym} 680 -200 0 0 {name=l_680_-200 sig_type=std_logic lab=P2}
N 680 -290 680 -320 {lab=VDD}
C {lab_pin.sym} 680 -320 0 0 {name=l_680_-320 sig_type=std_logic lab=VDD}
N 640 -260 620 -260 {lab=VBP}
C {lab_pin.sym} 620 -260 0 0 {name=l_620_-260 sig_type=std_logic lab=VBP}
N 680 -260 700 -260 {lab=VDD}
C {lab_pin.sym} 700 -260 0 1 {name=l_700_-260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 80 0 0 {name=MLI1
W=4
L=0.3
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 960 50 960 20 {lab=L1}
C {lab_pin.sym} 960 20 0 0 {name=l_960_20 sig_type=std_logic lab=L1}
N 960 110 960 140 {lab=TT}
C {lab_pin.sym} 960 140 0 0 {name=l_960_140 sig_type=std_logic lab=TT}
N 920 80 900 80 {lab=P1}
C {lab_pin.sym} 900 80 0 0 {name=l_900_80 sig_type=std_logic lab=P1}
N 960 80 980 80 {lab=VSS}
C {lab_pin.sym} 980 80 0 1 {name=l_980_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 80 0 0 {name=MLI2
W=4
L=0.3
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1140 50 1140 20 {lab=L2}
C {lab_pin.sym} 1140 20 0 0 {name=l_1140_20 sig_type=std_logic lab=L2}
N 1140 110 1140 140 {lab=TT}
C {lab_pin.sym} 1140 140 0 0 {name=l_1140_140 sig_type=std_logic lab=TT}
N 1100 80 1080 80 {lab=P2}
C {lab_pin.sym} 1080 80 0 0 {name=l_1080_80 sig_type=std_logic lab=P2}
N 1140 80 1160 80 {lab=VSS}
C {lab_pin.sym} 1160 80 0 1 {name=l_1160_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 260 0 0 {name=MTS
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
N 1050 230 1050 200 {lab=TT}
C {lab_pin.sym} 1050 200 0 0 {name=l_1050_200 sig_type=std_logic lab=TT}
N 1050 290 1050 320 {lab=TC}
C {lab_pin.sym} 1050 320 0 0 {name=l_1050_320 sig_type=std_logic lab=TC}
N 1010 260 990 260 {lab=CLK}
C {lab_pin.sym} 990 260 0 0 {name=l_990_260 sig_type=std_logic lab=CLK}
N 1050 260 1070 260 {lab=VSS}
C {lab_pin.sym} 1070 260 0 1 {name=l_1070_260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 420 0 0 {name=MTC
W=4
L=0.5
nf=1
mult=12
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1050 390 1050 360 {lab=TC}
C {lab_pin.sym} 1050 360 0 0 {name=l_1050_360 sig_type=std_logic lab=TC}
N 1050 450 1050 480 {lab=VSS}
C {lab_pin.sym} 1050 480 0 0 {name=l_1050_480 sig_type=std_logic lab=VSS}
N 1010 420 990 420 {lab=VBN}
C {lab_pin.sym} 990 420 0 0 {name=l_990_420 sig_type=std_logic lab=VBN}
N 1050 420 1070 420 {lab=VSS}
C {lab_pin.sym} 1070 420 0 1 {name=l_1070_420 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 80 0 0 {name=MLX1
W=4
L=0.38
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1400 50 1400 20 {lab=L1}
C {lab_pin.sym} 1400 20 0 0 {name=l_1400_20 sig_type=std_logic lab=L1}
N 1400 110 1400 140 {lab=TL}
C {lab_pin.sym} 1400 140 0 0 {name=l_1400_140 sig_type=std_logic lab=TL}
N 1360 80 1340 80 {lab=L2}
C {lab_pin.sym} 1340 80 0 0 {name=l_1340_80 sig_type=std_logic lab=L2}
N 1400 80 1420 80 {lab=VSS}
C {lab_pin.sym} 1420 80 0 1 {name=l_1420_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 80 0 0 {name=MLX2
W=4
L=0.38
nf=1
mult=4
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1580 50 1580 20 {lab=L2}
C {lab_pin.sym} 1580 20 0 0 {name=l_1580_20 sig_type=std_logic lab=L2}
N 1580 110 1580 140 {lab=TL}
C {lab_pin.sym} 1580 140 0 0 {name=l_1580_140 sig_type=std_logic lab=TL}
N 1540 80 1520 80 {lab=L1}
C {lab_pin.sym} 1520 80 0 0 {name=l_1520_80 sig_type=std_logic lab=L1}
N 1580 80 1600 80 {lab=VSS}
C {lab_pin.sym} 1600 80 0 1 {name=l_1600_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1470 260 0 0 {name=MLS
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
N 1490 230 1490 200 {lab=TL}
C {lab_pin.sym} 1490 200 0 0 {name=l_1490_200 sig_type=std_logic lab=TL}
N 1490 290 1490 320 {lab=LC}
C {lab_pin.sym} 1490 320 0 0 {name=l_1490_320 sig_type=std_logic lab=LC}
N 1450 260 1430 260 {lab=CLKB}
C {lab_pin.sym} 1430 260 0 0 {name=l_1430_260 sig_type=std_logic lab=CLKB}
N 1490 260 1510 260 {lab=VSS}
C {lab_pin.sym} 1510 260 0 1 {name=l_1510_260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1470 420 0 0 {name=MLC
W=4
L=0.5
nf=1
mult=40
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1490 390 1490 360 {lab=LC}
C {lab_pin.sym} 1490 360 0 0 {name=l_1490_360 sig_type=std_logic lab=LC}
N 1490 450 1490 480 {lab=VSS}
C {lab_pin.sym} 1490 480 0 0 {name=l_1490_480 sig_type=std_logic lab=VSS}
N 1450 420 1430 420 {lab=VBN}
C {lab_pin.sym} 1430 420 0 0 {name=l_1430_420 sig_type=std_logic lab=VBN}
N 1490 420 1510 420 {lab=VSS}
C {lab_pin.sym} 1510 420 0 1 {name=l_1510_420 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -120 0 0 {name=MEQ
W=5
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
N 1270 -150 1270 -180 {lab=L1}
C {lab_pin.sym} 1270 -180 0 0 {name=l_1270_-180 sig_type=std_logic lab=L1}
N 1270 -90 1270 -60 {lab=L2}
C {lab_pin.sym} 1270 -60 0 0 {name=l_1270_-60 sig_type=std_logic lab=L2}
N 1230 -120 1210 -120 {lab=EQ}
C {lab_pin.sym} 1210 -120 0 0 {name=l_1210_-120 sig_type=std_logic lab=EQ}
N 1270 -120 1290 -120 {lab=VSS}
C {lab_pin.sym} 1290 -120 0 1 {name=l_1290_-120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 80 0 0 {name=MD1N1
W=2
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
N 1880 50 1880 20 {lab=D1}
C {lab_pin.sym} 1880 20 0 0 {name=l_1880_20 sig_type=std_logic lab=D1}
N 1880 110 1880 140 {lab=VSS}
C {lab_pin.sym} 1880 140 0 0 {name=l_1880_140 sig_type=std_logic lab=VSS}
N 1840 80 1820 80 {lab=L1}
C {lab_pin.sym} 1820 80 0 0 {name=l_1820_80 sig_type=std_logic lab=L1}
N 1880 80 1900 80 {lab=VSS}
C {lab_pin.sym} 1900 80 0 1 {name=l_1900_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -120 0 0 {name=MD1P1
W=4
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
N 1880 -90 1880 -60 {lab=D1}
C {lab_pin.sym} 1880 -60 0 0 {name=l_1880_-60 sig_type=std_logic lab=D1}
N 1880 -150 1880 -180 {lab=VDD}
C {lab_pin.sym} 1880 -180 0 0 {name=l_1880_-180 sig_type=std_logic lab=VDD}
N 1840 -120 1820 -120 {lab=L1}
C {lab_pin.sym} 1820 -120 0 0 {name=l_1820_-120 sig_type=std_logic lab=L1}
N 1880 -120 1900 -120 {lab=VDD}
C {lab_pin.sym} 1900 -120 0 1 {name=l_1900_-120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 80 0 0 {name=MD2N1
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
N 2060 50 2060 20 {lab=OUTP}
C {lab_pin.sym} 2060 20 0 0 {name=l_2060_20 sig_type=std_logic lab=OUTP}
N 2060 110 2060 140 {lab=VSS}
C {lab_pin.sym} 2060 140 0 0 {name=l_2060_140 sig_type=std_logic lab=VSS}
N 2020 80 2000 80 {lab=D1}
C {lab_pin.sym} 2000 80 0 0 {name=l_2000_80 sig_type=std_logic lab=D1}
N 2060 80 2080 80 {lab=VSS}
C {lab_pin.sym} 2080 80 0 1 {name=l_2080_80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -120 0 0 {name=MD2P1
W=2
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
N 2060 -90 2060 -60 {lab=OUTP}
C {lab_pin.sym} 2060 -60 0 0 {name=l_2060_-60 sig_type=std_logic lab=OUTP}
N 2060 -150 2060 -180 {lab=VDD}
C {lab_pin.sym} 2060 -180 0 0 {name=l_2060_-180 sig_type=std_logic lab=VDD}
N 2020 -120 2000 -120 {lab=D1}
C {lab_pin.sym} 2000 -120 0 0 {name=l_2000_-120 sig_type=std_logic lab=D1}
N 2060 -120 2080 -120 {lab=VDD}
C {lab_pin.sym} 2080 -120 0 1 {name=l_2080_-120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 360 0 0 {name=MD1N2
W=2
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
N 1880 330 1880 300 {lab=D2}
C {lab_pin.sym} 1880 300 0 0 {name=l_1880_300 sig_type=std_logic lab=D2}
N 1880 390 1880 420 {lab=VSS}
C {lab_pin.sym} 1880 420 0 0 {name=l_1880_420 sig_type=std_logic lab=VSS}
N 1840 360 1820 360 {lab=L2}
C {lab_pin.sym} 1820 360 0 0 {name=l_1820_360 sig_type=std_logic lab=L2}
N 1880 360 1900 360 {lab=VSS}
C {lab_pin.sym} 1900 360 0 1 {name=l_1900_360 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 560 0 0 {name=MD1P2
W=4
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
N 1880 590 1880 620 {lab=D2}
C {lab_pin.sym} 1880 620 0 0 {name=l_1880_620 sig_type=std_logic lab=D2}
N 1880 530 1880 500 {lab=VDD}
C {lab_pin.sym} 1880 500 0 0 {name=l_1880_500 sig_type=std_logic lab=VDD}
N 1840 560 1820 560 {lab=L2}
C {lab_pin.sym} 1820 560 0 0 {name=l_1820_560 sig_type=std_logic lab=L2}
N 1880 560 1900 560 {lab=VDD}
C {lab_pin.sym} 1900 560 0 1 {name=l_1900_560 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 360 0 0 {name=MD2N2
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
N 2060 330 2060 300 {lab=OUTN}
C {lab_pin.sym} 2060 300 0 0 {name=l_2060_300 sig_type=std_logic lab=OUTN}
N 2060 390 2060 420 {lab=VSS}
C {lab_pin.sym} 2060 420 0 0 {name=l_2060_420 sig_type=std_logic lab=VSS}
N 2020 360 2000 360 {lab=D2}
C {lab_pin.sym} 2000 360 0 0 {name=l_2000_360 sig_type=std_logic lab=D2}
N 2060 360 2080 360 {lab=VSS}
C {lab_pin.sym} 2080 360 0 1 {name=l_2080_360 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 560 0 0 {name=MD2P2
W=2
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
N 2060 590 2060 620 {lab=OUTN}
C {lab_pin.sym} 2060 620 0 0 {name=l_2060_620 sig_type=std_logic lab=OUTN}
N 2060 530 2060 500 {lab=VDD}
C {lab_pin.sym} 2060 500 0 0 {name=l_2060_500 sig_type=std_logic lab=VDD}
N 2020 560 2000 560 {lab=D2}
C {lab_pin.sym} 2000 560 0 0 {name=l_2000_560 sig_type=std_logic lab=D2}
N 2060 560 2080 560 {lab=VDD}
C {lab_pin.sym} 2080 560 0 1 {name=l_2080_560 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -260 0 0 {name=RPL1
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 300 -290 300 -310 {lab=G1}
C {lab_pin.sym} 300 -310 0 0 {name=l_300_-310 sig_type=std_logic lab=G1}
N 300 -230 300 -210 {lab=P1}
C {lab_pin.sym} 300 -210 0 0 {name=l_300_-210 sig_type=std_logic lab=P1}
N 280 -260 260 -260 {lab=VSS}
C {lab_pin.sym} 260 -260 0 0 {name=l_260_-260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 -260 0 0 {name=RPL2
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 380 -290 380 -310 {lab=G2}
C {lab_pin.sym} 380 -310 0 0 {name=l_380_-310 sig_type=std_logic lab=G2}
N 380 -230 380 -210 {lab=P2}
C {lab_pin.sym} 380 -210 0 0 {name=l_380_-210 sig_type=std_logic lab=P2}
N 360 -260 340 -260 {lab=VSS}
C {lab_pin.sym} 340 -260 0 0 {name=l_340_-260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 -440 0 0 {name=RL1A
L=6.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 940 -470 940 -490 {lab=VDD}
C {lab_pin.sym} 940 -490 0 0 {name=l_940_-490 sig_type=std_logic lab=VDD}
N 940 -410 940 -390 {lab=Q1}
C {lab_pin.sym} 940 -390 0 0 {name=l_940_-390 sig_type=std_logic lab=Q1}
N 920 -440 900 -440 {lab=VSS}
C {lab_pin.sym} 900 -440 0 0 {name=l_900_-440 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 -300 0 0 {name=RL1B
L=6.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 940 -330 940 -350 {lab=Q1}
C {lab_pin.sym} 940 -350 0 0 {name=l_940_-350 sig_type=std_logic lab=Q1}
N 940 -270 940 -250 {lab=L1}
C {lab_pin.sym} 940 -250 0 0 {name=l_940_-250 sig_type=std_logic lab=L1}
N 920 -300 900 -300 {lab=VSS}
C {lab_pin.sym} 900 -300 0 0 {name=l_900_-300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -440 0 0 {name=RL2A
L=6.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1120 -470 1120 -490 {lab=VDD}
C {lab_pin.sym} 1120 -490 0 0 {name=l_1120_-490 sig_type=std_logic lab=VDD}
N 1120 -410 1120 -390 {lab=Q2}
C {lab_pin.sym} 1120 -390 0 0 {name=l_1120_-390 sig_type=std_logic lab=Q2}
N 1100 -440 1080 -440 {lab=VSS}
C {lab_pin.sym} 1080 -440 0 0 {name=l_1080_-440 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -300 0 0 {name=RL2B
L=6.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1120 -330 1120 -350 {lab=Q2}
C {lab_pin.sym} 1120 -350 0 0 {name=l_1120_-350 sig_type=std_logic lab=Q2}
N 1120 -270 1120 -250 {lab=L2}
C {lab_pin.sym} 1120 -250 0 0 {name=l_1120_-250 sig_type=std_logic lab=L2}
N 1100 -300 1080 -300 {lab=VSS}
C {lab_pin.sym} 1080 -300 0 0 {name=l_1080_-300 sig_type=std_logic lab=VSS}
