v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -230 200 -270 {lab=A}
N 200 -170 200 -130 {lab=MID}
N 180 -200 140 -200 {lab=VSS}
N 420 -230 420 -270 {lab=MID}
N 420 -170 420 -130 {lab=B}
N 400 -200 360 -200 {lab=VSS}
N 640 -230 640 -270 {lab=A}
N 640 -170 640 -130 {lab=B}
N 620 -200 580 -200 {lab=VSS}
C {devices/lab_pin.sym} 200 -270 3 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 200 -130 3 0 {name=l2 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -200 0 0 {name=R1
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 420 -270 3 1 {name=l4 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 420 -130 3 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -200 0 0 {name=R2
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 640 -270 3 1 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 640 -130 3 0 {name=l8 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -200 0 0 {name=R3
L=3
model=res_high_po_0p35
spiceprefix=X
mult=2
}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=VSS}
