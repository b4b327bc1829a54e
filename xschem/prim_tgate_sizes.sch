v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nfet 1/0.3 x2, pfet 1/0.5 x2, no dummies} 180 -940 0 0 0.3 0.3 {}
T {nfet 1/0.15 x4, pfet 1/0.79 x2, half-size dummies} 980 -1220 0 0 0.3 0.3 {}
T {track-and-hold switch: nfet 20/0.15 x1, pfet 30/0.35 nf 2, half-width dummies} 1780 -1220 0 0 0.3 0.3 {}
T {the same switch without dummies} 2580 -940 0 0 0.3 0.3 {}
N 500 -800 500 -840 {lab=CLK}
N 500 -760 500 -630 {lab=VSS}
N 260 -760 470 -760 {lab=IN1}
N 530 -760 740 -760 {lab=OUT1}
N 500 -260 500 -300 {lab=CLKB}
N 500 -220 500 -90 {lab=VDD}
N 260 -220 470 -220 {lab=IN1}
N 530 -220 740 -220 {lab=OUT1}
N 260 -760 260 -220 {lab=IN1}
N 180 -490 260 -490 {lab=IN1}
N 740 -760 740 -220 {lab=OUT1}
N 740 -490 820 -490 {lab=OUT1}
N 1300 -800 1300 -840 {lab=CLK}
N 1300 -760 1300 -630 {lab=VSS}
N 1060 -760 1270 -760 {lab=IN2}
N 1330 -760 1540 -760 {lab=OUT2}
N 1300 -260 1300 -300 {lab=CLKB}
N 1300 -220 1300 -90 {lab=VDD}
N 1060 -220 1270 -220 {lab=IN2}
N 1330 -220 1540 -220 {lab=OUT2}
N 1130 -1000 1130 -760 {lab=IN2}
N 1190 -1000 1190 -760 {lab=IN2}
N 1160 -1000 1160 -830 {lab=VSS}
N 1160 -1040 1160 -1080 {lab=CLKB}
N 1130 -460 1130 -220 {lab=IN2}
N 1190 -460 1190 -220 {lab=IN2}
N 1160 -460 1160 -290 {lab=VDD}
N 1160 -500 1160 -540 {lab=CLK}
N 1410 -1000 1410 -760 {lab=OUT2}
N 1470 -1000 1470 -760 {lab=OUT2}
N 1440 -1000 1440 -830 {lab=VSS}
N 1440 -1040 1440 -1080 {lab=CLKB}
N 1410 -460 1410 -220 {lab=OUT2}
N 1470 -460 1470 -220 {lab=OUT2}
N 1440 -460 1440 -290 {lab=VDD}
N 1440 -500 1440 -540 {lab=CLK}
N 1060 -760 1060 -220 {lab=IN2}
N 980 -490 1060 -490 {lab=IN2}
N 1540 -760 1540 -220 {lab=OUT2}
N 1540 -490 1620 -490 {lab=OUT2}
N 2100 -800 2100 -840 {lab=CLK}
N 2100 -760 2100 -630 {lab=VSS}
N 1860 -760 2070 -760 {lab=IN3}
N 2130 -760 2340 -760 {lab=OUT3}
N 2100 -260 2100 -300 {lab=CLKB}
N 2100 -220 2100 -90 {lab=VDD}
N 1860 -220 2070 -220 {lab=IN3}
N 2130 -220 2340 -220 {lab=OUT3}
N 1930 -1000 1930 -760 {lab=IN3}
N 1990 -1000 1990 -760 {lab=IN3}
N 1960 -1000 1960 -830 {lab=VSS}
N 1960 -1040 1960 -1080 {lab=CLKB}
N 1930 -460 1930 -220 {lab=IN3}
N 1990 -460 1990 -220 {lab=IN3}
N 1960 -460 1960 -290 {lab=VDD}
N 1960 -500 1960 -540 {lab=CLK}
N 2210 -1000 2210 -760 {lab=OUT3}
N 2270 -1000 2270 -760 {lab=OUT3}
N 2240 -1000 2240 -830 {lab=VSS}
N 2240 -1040 2240 -1080 {lab=CLKB}
N 2210 -460 2210 -220 {lab=OUT3}
N 2270 -460 2270 -220 {lab=OUT3}
N 2240 -460 2240 -290 {lab=VDD}
N 2240 -500 2240 -540 {lab=CLK}
N 1860 -760 1860 -220 {lab=IN3}
N 1780 -490 1860 -490 {lab=IN3}
N 2340 -760 2340 -220 {lab=OUT3}
N 2340 -490 2420 -490 {lab=OUT3}
N 2900 -800 2900 -840 {lab=CLK}
N 2900 -760 2900 -630 {lab=VSS}
N 2660 -760 2870 -760 {lab=IN4}
N 2930 -760 3140 -760 {lab=OUT4}
N 2900 -260 2900 -300 {lab=CLKB}
N 2900 -220 2900 -90 {lab=VDD}
N 2660 -220 2870 -220 {lab=IN4}
N 2930 -220 3140 -220 {lab=OUT4}
N 2660 -760 2660 -220 {lab=IN4}
N 2580 -490 2660 -490 {lab=IN4}
N 3140 -760 3140 -220 {lab=OUT4}
N 3140 -490 3220 -490 {lab=OUT4}
C {devices/lab_pin.sym} 500 -840 3 1 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 500 -630 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -780 1 0 {name=MN1
L=0.3
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -300 3 1 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 500 -90 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -240 1 0 {name=MP1
L=0.5
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -840 3 1 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1300 -630 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -780 1 0 {name=MN2
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -300 3 1 {name=l7 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1300 -90 3 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -240 1 0 {name=MP2
L=0.79
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -830 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -1080 3 1 {name=l10 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -1020 1 0 {name=MNDI2
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -290 3 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 -540 3 1 {name=l12 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -480 1 0 {name=MPDI2
L=0.79
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -830 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -1080 3 1 {name=l14 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -1020 1 0 {name=MNDO2
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -290 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -540 3 1 {name=l16 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -480 1 0 {name=MPDO2
L=0.79
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -840 3 1 {name=l17 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2100 -630 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -780 1 0 {name=MN3
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -300 3 1 {name=l19 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2100 -90 3 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -240 1 0 {name=MP3
L=0.35
W=30
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -830 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -1080 3 1 {name=l22 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -1020 1 0 {name=MNDI3
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -290 3 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 -540 3 1 {name=l24 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -480 1 0 {name=MPDI3
L=0.35
W=15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -830 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -1080 3 1 {name=l26 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -1020 1 0 {name=MNDO3
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -290 3 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2240 -540 3 1 {name=l28 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -480 1 0 {name=MPDO3
L=0.35
W=15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -840 3 1 {name=l29 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2900 -630 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -780 1 0 {name=MN4
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -300 3 1 {name=l31 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2900 -90 3 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -240 1 0 {name=MP4
L=0.35
W=30
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/ipin.sym} 180 -490 0 0 {name=p1 lab=IN1}
C {devices/opin.sym} 820 -490 0 0 {name=p2 lab=OUT1}
C {devices/ipin.sym} 980 -490 0 0 {name=p3 lab=IN2}
C {devices/opin.sym} 1620 -490 0 0 {name=p4 lab=OUT2}
C {devices/ipin.sym} 1780 -490 0 0 {name=p5 lab=IN3}
C {devices/opin.sym} 2420 -490 0 0 {name=p6 lab=OUT3}
C {devices/ipin.sym} 2580 -490 0 0 {name=p7 lab=IN4}
C {devices/opin.sym} 3220 -490 0 0 {name=p8 lab=OUT4}
C {devices/ipin.sym} 40 -1400 0 0 {name=p9 lab=CLK}
C {devices/ipin.sym} 40 -1370 0 0 {name=p10 lab=CLKB}
C {devices/iopin.sym} 0 -1340 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 0 -1310 0 0 {name=p12 lab=VSS}
