v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 220 -230 220 -270 {lab=OUTN}
N 180 -200 140 -200 {lab=INP}
N 220 -170 220 -130 {lab=TAIL}
N 220 -200 260 -200 {lab=VSS}
N 440 -230 440 -270 {lab=OUTP}
N 400 -200 360 -200 {lab=INN}
N 440 -170 440 -130 {lab=TAIL}
N 440 -200 480 -200 {lab=VSS}
C {devices/lab_pin.sym} 220 -270 3 1 {name=l1 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 -130 3 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MA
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
C {devices/lab_pin.sym} 440 -270 3 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -130 3 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 0 {name=MB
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
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -370 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 0 -340 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 0 -310 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=VSS}
