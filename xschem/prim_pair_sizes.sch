v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8_lvt 1.51/0.26, 8+8 units} 140 -500 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 4.99/0.18, 6+6 units} 700 -500 0 0 0.4 0.4 {}
T {pfet_01v8_lvt 4.86/0.64, 2+2 units} 1260 -500 0 0 0.4 0.4 {}
N 140 -300 180 -300 {lab=INP}
N 500 -300 540 -300 {lab=INN}
N 220 -300 340 -300 {lab=VSS}
N 340 -300 460 -300 {lab=VSS}
N 220 -270 220 -230 {lab=TAIL1}
N 220 -230 340 -230 {lab=TAIL1}
N 340 -230 460 -230 {lab=TAIL1}
N 460 -270 460 -230 {lab=TAIL1}
N 340 -230 340 -190 {lab=TAIL1}
N 460 -360 460 -330 {lab=OUTP1}
N 460 -360 560 -360 {lab=OUTP1}
N 220 -400 220 -330 {lab=OUTN1}
N 220 -400 560 -400 {lab=OUTN1}
N 700 -300 740 -300 {lab=INP}
N 1060 -300 1100 -300 {lab=INN}
N 780 -300 900 -300 {lab=VSS}
N 900 -300 1020 -300 {lab=VSS}
N 780 -270 780 -230 {lab=TAIL2}
N 780 -230 900 -230 {lab=TAIL2}
N 900 -230 1020 -230 {lab=TAIL2}
N 1020 -270 1020 -230 {lab=TAIL2}
N 900 -230 900 -190 {lab=TAIL2}
N 1020 -360 1020 -330 {lab=OUTP2}
N 1020 -360 1120 -360 {lab=OUTP2}
N 780 -400 780 -330 {lab=OUTN2}
N 780 -400 1120 -400 {lab=OUTN2}
N 1260 -300 1300 -300 {lab=INP}
N 1620 -300 1660 -300 {lab=INN}
N 1340 -300 1460 -300 {lab=VDD}
N 1460 -300 1580 -300 {lab=VDD}
N 1340 -370 1340 -330 {lab=TAIL3}
N 1340 -370 1460 -370 {lab=TAIL3}
N 1460 -370 1580 -370 {lab=TAIL3}
N 1580 -370 1580 -330 {lab=TAIL3}
N 1460 -410 1460 -370 {lab=TAIL3}
N 1580 -270 1580 -240 {lab=OUTP3}
N 1580 -240 1680 -240 {lab=OUTP3}
N 1340 -270 1340 -200 {lab=OUTN3}
N 1340 -200 1680 -200 {lab=OUTN3}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 340 -300 3 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -190 3 0 {name=l4 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l5 sig_type=std_logic lab=OUTP1}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l6 sig_type=std_logic lab=OUTN1}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l8 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 900 -300 3 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -190 3 0 {name=l10 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l11 sig_type=std_logic lab=OUTP2}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l12 sig_type=std_logic lab=OUTN2}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1460 -300 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -410 3 1 {name=l16 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 1680 -240 0 1 {name=l17 sig_type=std_logic lab=OUTP3}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l18 sig_type=std_logic lab=OUTN3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MA1
L=0.26
W=1.51
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -300 0 1 {name=MB1
L=0.26
W=1.51
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -300 0 0 {name=MA2
L=0.18
W=4.99
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 1 {name=MB2
L=0.18
W=4.99
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -300 0 0 {name=MA3
L=0.64
W=4.86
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 1 {name=MB3
L=0.64
W=4.86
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
C {devices/ipin.sym} -40 -620 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -40 -590 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1820 -620 0 0 {name=p3 lab=OUTP1}
C {devices/opin.sym} 1820 -590 0 0 {name=p4 lab=OUTN1}
C {devices/opin.sym} 1820 -560 0 0 {name=p5 lab=OUTP2}
C {devices/opin.sym} 1820 -530 0 0 {name=p6 lab=OUTN2}
C {devices/opin.sym} 1820 -500 0 0 {name=p7 lab=OUTP3}
C {devices/opin.sym} 1820 -470 0 0 {name=p8 lab=OUTN3}
C {devices/iopin.sym} -40 -540 0 1 {name=p9 lab=TAIL1}
C {devices/iopin.sym} -40 -510 0 1 {name=p10 lab=TAIL2}
C {devices/iopin.sym} -40 -480 0 1 {name=p11 lab=TAIL3}
C {devices/iopin.sym} -40 -450 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -40 -420 0 1 {name=p13 lab=VSS}
