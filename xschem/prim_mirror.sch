v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 220 -230 220 -270 {lab=IREF}
N 180 -200 140 -200 {lab=IREF}
N 220 -170 220 -130 {lab=VSS}
N 220 -200 260 -200 {lab=VSS}
N 440 -230 440 -270 {lab=IOUT1}
N 400 -200 360 -200 {lab=IREF}
N 440 -170 440 -130 {lab=VSS}
N 440 -200 480 -200 {lab=VSS}
N 660 -230 660 -270 {lab=IOUT2}
N 620 -200 580 -200 {lab=IREF}
N 660 -170 660 -130 {lab=VSS}
N 660 -200 700 -200 {lab=VSS}
C {devices/lab_pin.sym} 220 -270 3 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 -130 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MREF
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -270 3 1 {name=l5 sig_type=std_logic lab=IOUT1}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 440 -130 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 0 {name=MOUT1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -270 3 1 {name=l9 sig_type=std_logic lab=IOUT2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 660 -130 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -200 0 0 {name=MOUT2
L=0.5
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
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 0 -370 0 0 {name=p2 lab=IOUT1}
C {devices/opin.sym} 0 -340 0 0 {name=p3 lab=IOUT2}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=VSS}
