v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pfet_01v8_lvt 5.22/0.7, 4:6:1 units} 100 -850 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 6.89/0.3, 2:2:5 units} 800 -850 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 3.53/0.26, 4:1 units} 100 -450 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 1.29/0.57, 3:1 units} 800 -450 0 0 0.4 0.4 {}
N 100 -620 180 -620 {lab=IREF1}
N 180 -670 180 -620 {lab=IREF1}
N 180 -620 280 -620 {lab=IREF1}
N 280 -700 280 -620 {lab=IREF1}
N 220 -700 280 -700 {lab=IREF1}
N 280 -700 340 -700 {lab=IREF1}
N 280 -620 520 -620 {lab=IREF1}
N 520 -700 520 -620 {lab=IREF1}
N 520 -700 560 -700 {lab=IREF1}
N 180 -730 180 -700 {lab=VDD}
N 100 -780 180 -780 {lab=VDD}
N 180 -780 180 -730 {lab=VDD}
N 380 -730 380 -700 {lab=VDD}
N 380 -780 380 -730 {lab=VDD}
N 180 -780 380 -780 {lab=VDD}
N 600 -730 600 -700 {lab=VDD}
N 600 -780 600 -730 {lab=VDD}
N 380 -780 600 -780 {lab=VDD}
N 380 -670 380 -650 {lab=IOUT1A}
N 380 -650 420 -650 {lab=IOUT1A}
N 600 -670 600 -650 {lab=IOUT1B}
N 600 -650 640 -650 {lab=IOUT1B}
N 800 -780 880 -780 {lab=IREF2}
N 880 -780 880 -730 {lab=IREF2}
N 880 -780 980 -780 {lab=IREF2}
N 980 -780 980 -700 {lab=IREF2}
N 920 -700 980 -700 {lab=IREF2}
N 980 -700 1040 -700 {lab=IREF2}
N 980 -780 1220 -780 {lab=IREF2}
N 1220 -780 1220 -700 {lab=IREF2}
N 1220 -700 1260 -700 {lab=IREF2}
N 880 -700 880 -670 {lab=VSS}
N 800 -620 880 -620 {lab=VSS}
N 880 -670 880 -620 {lab=VSS}
N 1080 -700 1080 -670 {lab=VSS}
N 1080 -670 1080 -620 {lab=VSS}
N 880 -620 1080 -620 {lab=VSS}
N 1300 -700 1300 -670 {lab=VSS}
N 1300 -670 1300 -620 {lab=VSS}
N 1080 -620 1300 -620 {lab=VSS}
N 1080 -750 1080 -730 {lab=IOUT2A}
N 1080 -750 1120 -750 {lab=IOUT2A}
N 1300 -750 1300 -730 {lab=IOUT2B}
N 1300 -750 1340 -750 {lab=IOUT2B}
N 100 -380 180 -380 {lab=IREF3}
N 180 -380 180 -330 {lab=IREF3}
N 180 -380 280 -380 {lab=IREF3}
N 280 -380 280 -300 {lab=IREF3}
N 220 -300 280 -300 {lab=IREF3}
N 280 -300 340 -300 {lab=IREF3}
N 180 -300 180 -270 {lab=VSS}
N 100 -220 180 -220 {lab=VSS}
N 180 -270 180 -220 {lab=VSS}
N 380 -300 380 -270 {lab=VSS}
N 380 -270 380 -220 {lab=VSS}
N 180 -220 380 -220 {lab=VSS}
N 380 -350 380 -330 {lab=IOUT3}
N 380 -350 420 -350 {lab=IOUT3}
N 800 -380 880 -380 {lab=IREF4}
N 880 -380 880 -330 {lab=IREF4}
N 880 -380 980 -380 {lab=IREF4}
N 980 -380 980 -300 {lab=IREF4}
N 920 -300 980 -300 {lab=IREF4}
N 980 -300 1040 -300 {lab=IREF4}
N 880 -300 880 -270 {lab=VSS}
N 800 -220 880 -220 {lab=VSS}
N 880 -270 880 -220 {lab=VSS}
N 1080 -300 1080 -270 {lab=VSS}
N 1080 -270 1080 -220 {lab=VSS}
N 880 -220 1080 -220 {lab=VSS}
N 1080 -350 1080 -330 {lab=IOUT4}
N 1080 -350 1120 -350 {lab=IOUT4}
C {devices/lab_pin.sym} 100 -620 0 0 {name=l1 sig_type=std_logic lab=IREF1}
C {devices/lab_pin.sym} 100 -780 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l3 sig_type=std_logic lab=IOUT1A}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l4 sig_type=std_logic lab=IOUT1B}
C {devices/lab_pin.sym} 800 -780 0 0 {name=l5 sig_type=std_logic lab=IREF2}
C {devices/lab_pin.sym} 800 -620 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -750 0 1 {name=l7 sig_type=std_logic lab=IOUT2A}
C {devices/lab_pin.sym} 1340 -750 0 1 {name=l8 sig_type=std_logic lab=IOUT2B}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l9 sig_type=std_logic lab=IREF3}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l11 sig_type=std_logic lab=IOUT3}
C {devices/lab_pin.sym} 800 -380 0 0 {name=l12 sig_type=std_logic lab=IREF4}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l14 sig_type=std_logic lab=IOUT4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 1 {name=MREF1
L=0.7
W=5.22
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -700 0 0 {name=MOUT1A
L=0.7
W=5.22
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -700 0 0 {name=MOUT1B
L=0.7
W=5.22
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -700 0 1 {name=MREF2
L=0.3
W=6.89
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -700 0 0 {name=MOUT2A
L=0.3
W=6.89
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -700 0 0 {name=MOUT2B
L=0.3
W=6.89
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 1 {name=MREF3
L=0.26
W=3.53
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -300 0 0 {name=MOUT3
L=0.26
W=3.53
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 1 {name=MREF4
L=0.57
W=1.29
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -300 0 0 {name=MOUT4
L=0.57
W=1.29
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
C {devices/ipin.sym} -100 -900 0 0 {name=p1 lab=IREF1}
C {devices/ipin.sym} -100 -870 0 0 {name=p2 lab=IREF2}
C {devices/ipin.sym} -100 -840 0 0 {name=p3 lab=IREF3}
C {devices/ipin.sym} -100 -810 0 0 {name=p4 lab=IREF4}
C {devices/opin.sym} 1500 -900 0 0 {name=p5 lab=IOUT1A}
C {devices/opin.sym} 1500 -870 0 0 {name=p6 lab=IOUT1B}
C {devices/opin.sym} 1500 -840 0 0 {name=p7 lab=IOUT2A}
C {devices/opin.sym} 1500 -810 0 0 {name=p8 lab=IOUT2B}
C {devices/opin.sym} 1500 -780 0 0 {name=p9 lab=IOUT3}
C {devices/opin.sym} 1500 -750 0 0 {name=p10 lab=IOUT4}
C {devices/iopin.sym} -100 -760 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} -100 -730 0 1 {name=p12 lab=VSS}
