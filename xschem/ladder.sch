v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder, VREFP at the top} -200 -200 0 0 0.4 0.4 {}
T {res_high_po_5p73, one unit a segment} -200 -160 0 0 0.3 0.3 {}
N 0 -50 0 -30 {lab=VREFP}
N 0 -50 120 -50 {lab=VREFP}
C {devices/iopin.sym} 120 -50 0 0 {name=p1 lab=VREFP}
N 0 30 0 50 {lab=T1}
N 0 50 0 70 {lab=T1}
N 0 50 120 50 {lab=T1}
C {devices/iopin.sym} 120 50 0 0 {name=p2 lab=T1}
N 0 130 0 150 {lab=T2}
N 0 150 0 170 {lab=T2}
N 0 150 120 150 {lab=T2}
C {devices/iopin.sym} 120 150 0 0 {name=p3 lab=T2}
N 0 230 0 250 {lab=T3}
N 0 250 0 270 {lab=T3}
N 0 250 120 250 {lab=T3}
C {devices/iopin.sym} 120 250 0 0 {name=p4 lab=T3}
N 0 330 0 350 {lab=T4}
N 0 350 0 370 {lab=T4}
N 0 350 120 350 {lab=T4}
C {devices/iopin.sym} 120 350 0 0 {name=p5 lab=T4}
N 0 430 0 450 {lab=T5}
N 0 450 0 470 {lab=T5}
N 0 450 120 450 {lab=T5}
C {devices/iopin.sym} 120 450 0 0 {name=p6 lab=T5}
N 0 530 0 550 {lab=T6}
N 0 550 0 570 {lab=T6}
N 0 550 120 550 {lab=T6}
C {devices/iopin.sym} 120 550 0 0 {name=p7 lab=T6}
N 0 630 0 650 {lab=T7}
N 0 650 0 670 {lab=T7}
N 0 650 120 650 {lab=T7}
C {devices/iopin.sym} 120 650 0 0 {name=p8 lab=T7}
N 0 730 0 750 {lab=T8}
N 0 750 0 770 {lab=T8}
N 0 750 120 750 {lab=T8}
C {devices/iopin.sym} 120 750 0 0 {name=p9 lab=T8}
N 0 830 0 850 {lab=VREFN}
N 0 850 120 850 {lab=VREFN}
C {devices/iopin.sym} 120 850 0 0 {name=p10 lab=VREFN}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 0 -80 0 {lab=VSS}
N -80 0 -80 100 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 100 0 0 {name=R2
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 100 -80 100 {lab=VSS}
N -80 100 -80 200 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=R3
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 200 -80 200 {lab=VSS}
N -80 200 -80 300 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=R4
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 300 -80 300 {lab=VSS}
N -80 300 -80 400 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 400 0 0 {name=R5
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 400 -80 400 {lab=VSS}
N -80 400 -80 500 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 500 0 0 {name=R6
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 500 -80 500 {lab=VSS}
N -80 500 -80 600 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=R7
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 600 -80 600 {lab=VSS}
N -80 600 -80 700 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 700 0 0 {name=R8
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 700 -80 700 {lab=VSS}
N -80 700 -80 800 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 800 0 0 {name=R9
L=7.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -20 800 -80 800 {lab=VSS}
N -80 800 -80 850 {lab=VSS}
N -80 850 -120 850 {lab=VSS}
C {devices/iopin.sym} -120 850 0 1 {name=p11 lab=VSS}
