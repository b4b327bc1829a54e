v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 500 -800 500 -840 {lab=CLK}
N 500 -760 500 -630 {lab=VSS}
N 260 -760 470 -760 {lab=IN}
N 530 -760 740 -760 {lab=OUT}
N 330 -1000 330 -760 {lab=IN}
N 390 -1000 390 -760 {lab=IN}
N 360 -1000 360 -830 {lab=VSS}
N 360 -1040 360 -1080 {lab=CLKB}
N 610 -1000 610 -760 {lab=OUT}
N 670 -1000 670 -760 {lab=OUT}
N 640 -1000 640 -830 {lab=VSS}
N 640 -1040 640 -1080 {lab=CLKB}
N 500 -260 500 -300 {lab=CLKB}
N 500 -220 500 -90 {lab=VDD}
N 260 -220 470 -220 {lab=IN}
N 530 -220 740 -220 {lab=OUT}
N 330 -460 330 -220 {lab=IN}
N 390 -460 390 -220 {lab=IN}
N 360 -460 360 -290 {lab=VDD}
N 360 -500 360 -540 {lab=CLK}
N 610 -460 610 -220 {lab=OUT}
N 670 -460 670 -220 {lab=OUT}
N 640 -460 640 -290 {lab=VDD}
N 640 -500 640 -540 {lab=CLK}
N 260 -760 260 -220 {lab=IN}
N 180 -490 260 -490 {lab=IN}
N 740 -760 740 -220 {lab=OUT}
N 740 -490 820 -490 {lab=OUT}
C {devices/lab_pin.sym} 500 -840 3 1 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 500 -630 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -830 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -1080 3 1 {name=l4 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 640 -830 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -1080 3 1 {name=l6 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 500 -300 3 1 {name=l7 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 500 -90 3 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -290 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -540 3 1 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 640 -290 3 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -540 3 1 {name=l12 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -780 1 0 {name=MN
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -1020 1 0 {name=MNDI
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -1020 1 0 {name=MNDO
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -240 1 0 {name=MP
L=0.35
W=3
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -480 1 0 {name=MPDI
L=0.35
W=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -480 1 0 {name=MPDO
L=0.35
W=3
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
C {devices/ipin.sym} 180 -490 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 820 -490 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 40 -1160 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 -1130 0 0 {name=p4 lab=CLKB}
C {devices/iopin.sym} 0 -1100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -1070 0 0 {name=p6 lab=VSS}
