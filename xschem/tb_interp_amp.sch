v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier under test} 520 -140 0 0 0.4 0.4 {}
C {interp_amp.sym} 600 0 0 0 {name=xdut}
N 480 0 440 0 {lab=inp}
C {lab_pin.sym} 440 0 0 0 {name=l_440_0 sig_type=std_logic lab=inp}
N 480 20 440 20 {lab=inn}
C {lab_pin.sym} 440 20 0 0 {name=l_440_20 sig_type=std_logic lab=inn}
N 480 40 440 40 {lab=refp}
C {lab_pin.sym} 440 40 0 0 {name=l_440_40 sig_type=std_logic lab=refp}
N 480 60 440 60 {lab=refn}
C {lab_pin.sym} 440 60 0 0 {name=l_440_60 sig_type=std_logic lab=refn}
N 480 80 440 80 {lab=vba}
C {lab_pin.sym} 440 80 0 0 {name=l_440_80 sig_type=std_logic lab=vba}
N 720 0 760 0 {lab=outp}
C {lab_pin.sym} 760 0 0 1 {name=l_760_0 sig_type=std_logic lab=outp}
N 720 20 760 20 {lab=outn}
C {lab_pin.sym} 760 20 0 1 {name=l_760_20 sig_type=std_logic lab=outn}
N 720 40 760 40 {lab=vdda}
C {lab_pin.sym} 760 40 0 1 {name=l_760_40 sig_type=std_logic lab=vdda}
N 720 60 760 60 {lab=0}
C {lab_pin.sym} 760 60 0 1 {name=l_760_60 sig_type=std_logic lab=0}
T {Two comparators in track as the load} 960 -140 0 0 0.4 0.4 {}
C {comparator.sym} 1160 0 0 0 {name=xload1}
N 1040 0 1000 0 {lab=outp}
C {lab_pin.sym} 1000 0 0 0 {name=l_1000_0 sig_type=std_logic lab=outp}
N 1040 20 1000 20 {lab=outn}
C {lab_pin.sym} 1000 20 0 0 {name=l_1000_20 sig_type=std_logic lab=outn}
N 1040 40 1000 40 {lab=vdd}
C {lab_pin.sym} 1000 40 0 0 {name=l_1000_40 sig_type=std_logic lab=vdd}
N 1040 60 1000 60 {lab=0}
C {lab_pin.sym} 1000 60 0 0 {name=l_1000_60 sig_type=std_logic lab=0}
N 1040 80 1000 80 {lab=vdd}
C {lab_pin.sym} 1000 80 0 0 {name=l_1000_80 sig_type=std_logic lab=vdd}
N 1040 100 1000 100 {lab=vbn}
C {lab_pin.sym} 1000 100 0 0 {name=l_1000_100 sig_type=std_logic lab=vbn}
N 1040 120 1000 120 {lab=vbp}
C {lab_pin.sym} 1000 120 0 0 {name=l_1000_120 sig_type=std_logic lab=vbp}
N 1280 0 1320 0 {lab=q1p}
C {lab_pin.sym} 1320 0 0 1 {name=l_1320_0 sig_type=std_logic lab=q1p}
N 1280 20 1320 20 {lab=q1n}
C {lab_pin.sym} 1320 20 0 1 {name=l_1320_20 sig_type=std_logic lab=q1n}
N 1280 40 1320 40 {lab=vdd}
C {lab_pin.sym} 1320 40 0 1 {name=l_1320_40 sig_type=std_logic lab=vdd}
N 1280 60 1320 60 {lab=0}
C {lab_pin.sym} 1320 60 0 1 {name=l_1320_60 sig_type=std_logic lab=0}
C {comparator.sym} 1160 240 0 0 {name=xload2}
N 1040 240 1000 240 {lab=outp}
C {lab_pin.sym} 1000 240 0 0 {name=l_1000_240 sig_type=std_logic lab=outp}
N 1040 260 1000 260 {lab=outn}
C {lab_pin.sym} 1000 260 0 0 {name=l_1000_260 sig_type=std_logic lab=outn}
N 1040 280 1000 280 {lab=vdd}
C {lab_pin.sym} 1000 280 0 0 {name=l_1000_280 sig_type=std_logic lab=vdd}
N 1040 300 1000 300 {lab=0}
C {lab_pin.sym} 1000 300 0 0 {name=l_1000_300 sig_type=std_logic lab=0}
N 1040 320 1000 320 {lab=vdd}
C {lab_pin.sym} 1000 320 0 0 {name=l_1000_320 sig_type=std_logic lab=vdd}
N 1040 340 1000 340 {lab=vbn}
C {lab_pin.sym} 1000 340 0 0 {name=l_1000_340 sig_type=std_logic lab=vbn}
N 1040 360 1000 360 {lab=vbp}
C {lab_pin.sym} 1000 360 0 0 {name=l_1000_360 sig_type=std_logic lab=vbp}
N 1280 240 1320 240 {lab=q2p}
C {lab_pin.sym} 1320 240 0 1 {name=l_1320_240 sig_type=std_logic lab=q2p}
N 1280 260 1320 260 {lab=q2n}
C {lab_pin.sym} 1320 260 0 1 {name=l_1320_260 sig_type=std_logic lab=q2n}
N 1280 280 1320 280 {lab=vdd}
C {lab_pin.sym} 1320 280 0 1 {name=l_1320_280 sig_type=std_logic lab=vdd}
N 1280 300 1320 300 {lab=0}
C {lab_pin.sym} 1320 300 0 1 {name=l_1320_300 sig_type=std_logic lab=0}
T {Supplies, references and input} -760 -420 0 0 0.4 0.4 {}
T {The amplifier and its bias current are fed from Vdda alone.} -760 -470 0 0 0.3 0.3 {}
C {vsource.sym} -700 -300 0 0 {name=Vdd value="\{vdd\}"}
N -700 -330 -700 -350 {lab=vdd}
C {lab_pin.sym} -700 -350 0 0 {name=l_-700_-350 sig_type=std_logic lab=vdd}
N -700 -270 -700 -250 {lab=0}
C {lab_pin.sym} -700 -250 0 0 {name=l_-700_-250 sig_type=std_logic lab=0}
C {vsource.sym} -560 -300 0 0 {name=Vdda value="\{vdd\}"}
N -560 -330 -560 -350 {lab=vdda}
C {lab_pin.sym} -560 -350 0 0 {name=l_-560_-350 sig_type=std_logic lab=vdda}
N -560 -270 -560 -250 {lab=0}
C {lab_pin.sym} -560 -250 0 0 {name=l_-560_-250 sig_type=std_logic lab=0}
C {vsource.sym} -420 -300 0 0 {name=Vcm value=1.0}
N -420 -330 -420 -350 {lab=cm}
C {lab_pin.sym} -420 -350 0 0 {name=l_-420_-350 sig_type=std_logic lab=cm}
N -420 -270 -420 -250 {lab=0}
C {lab_pin.sym} -420 -250 0 0 {name=l_-420_-250 sig_type=std_logic lab=0}
C {vsource.sym} -280 -300 0 0 {name=Vrefp value=1.025}
N -280 -330 -280 -350 {lab=refp}
C {lab_pin.sym} -280 -350 0 0 {name=l_-280_-350 sig_type=std_logic lab=refp}
N -280 -270 -280 -250 {lab=0}
C {lab_pin.sym} -280 -250 0 0 {name=l_-280_-250 sig_type=std_logic lab=0}
C {vsource.sym} -140 -300 0 0 {name=Vrefn value=0.975}
N -140 -330 -140 -350 {lab=refn}
C {lab_pin.sym} -140 -350 0 0 {name=l_-140_-350 sig_type=std_logic lab=refn}
N -140 -270 -140 -250 {lab=0}
C {lab_pin.sym} -140 -250 0 0 {name=l_-140_-250 sig_type=std_logic lab=0}
C {vsource.sym} -700 -100 0 0 {name=Vd value="dc 0.05 ac 1 pwl(0 0.05 20u 0 1.02m 0.1)"}
N -700 -130 -700 -150 {lab=vd}
C {lab_pin.sym} -700 -150 0 0 {name=l_-700_-150 sig_type=std_logic lab=vd}
N -700 -70 -700 -50 {lab=0}
C {lab_pin.sym} -700 -50 0 0 {name=l_-700_-50 sig_type=std_logic lab=0}
C {vcvs.sym} -520 -100 0 0 {name=Einp value=0.5}
N -520 -130 -520 -150 {lab=inp}
C {lab_pin.sym} -520 -150 0 0 {name=l_-520_-150 sig_type=std_logic lab=inp}
N -520 -70 -520 -50 {lab=cm}
C {lab_pin.sym} -520 -50 0 0 {name=l_-520_-50 sig_type=std_logic lab=cm}
N -560 -120 -580 -120 {lab=vd}
C {lab_pin.sym} -580 -120 0 0 {name=l_-580_-120 sig_type=std_logic lab=vd}
N -560 -80 -580 -80 {lab=0}
C {lab_pin.sym} -580 -80 0 0 {name=l_-580_-80 sig_type=std_logic lab=0}
C {vcvs.sym} -340 -100 0 0 {name=Einn value=0.5}
N -340 -130 -340 -150 {lab=cm}
C {lab_pin.sym} -340 -150 0 0 {name=l_-340_-150 sig_type=std_logic lab=cm}
N -340 -70 -340 -50 {lab=inn}
C {lab_pin.sym} -340 -50 0 0 {name=l_-340_-50 sig_type=std_logic lab=inn}
N -380 -120 -400 -120 {lab=vd}
C {lab_pin.sym} -400 -120 0 0 {name=l_-400_-120 sig_type=std_logic lab=vd}
N -380 -80 -400 -80 {lab=0}
C {lab_pin.sym} -400 -80 0 0 {name=l_-400_-80 sig_type=std_logic lab=0}
T {Bias} -760 200 0 0 0.4 0.4 {}
C {isource.sym} -700 320 0 0 {name=Iba value=24.5u}
N -700 290 -700 270 {lab=vdda}
C {lab_pin.sym} -700 270 0 0 {name=l_-700_270 sig_type=std_logic lab=vdda}
N -700 350 -700 370 {lab=vba}
C {lab_pin.sym} -700 370 0 0 {name=l_-700_370 sig_type=std_logic lab=vba}
C {isource.sym} -560 320 0 0 {name=Ibn value=20u}
N -560 290 -560 270 {lab=vdd}
C {lab_pin.sym} -560 270 0 0 {name=l_-560_270 sig_type=std_logic lab=vdd}
N -560 350 -560 370 {lab=vbn}
C {lab_pin.sym} -560 370 0 0 {name=l_-560_370 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 320 0 0 {name=MBN
W=16
L=0.5
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -400 290 -400 260 {lab=vbn}
C {lab_pin.sym} -400 260 0 0 {name=l_-400_260 sig_type=std_logic lab=vbn}
N -400 350 -400 380 {lab=0}
C {lab_pin.sym} -400 380 0 0 {name=l_-400_380 sig_type=std_logic lab=0}
N -440 320 -460 320 {lab=vbn}
C {lab_pin.sym} -460 320 0 0 {name=l_-460_320 sig_type=std_logic lab=vbn}
N -400 320 -380 320 {lab=0}
C {lab_pin.sym} -380 320 0 1 {name=l_-380_320 sig_type=std_logic lab=0}
C {isource.sym} -240 320 0 0 {name=Ibp value=20u}
N -240 290 -240 270 {lab=vbp}
C {lab_pin.sym} -240 270 0 0 {name=l_-240_270 sig_type=std_logic lab=vbp}
N -240 350 -240 370 {lab=0}
C {lab_pin.sym} -240 370 0 0 {name=l_-240_370 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 320 0 0 {name=MBP
W=8
L=0.5
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -80 290 -80 260 {lab=vdd}
C {lab_pin.sym} -80 260 0 0 {name=l_-80_260 sig_type=std_logic lab=vdd}
N -80 350 -80 380 {lab=vbp}
C {lab_pin.sym} -80 380 0 0 {name=l_-80_380 sig_type=std_logic lab=vbp}
N -120 320 -140 320 {lab=vbp}
C {lab_pin.sym} -140 320 0 0 {name=l_-140_320 sig_type=std_logic lab=vbp}
N -80 320 -60 320 {lab=vdd}
C {lab_pin.sym} -60 320 0 1 {name=l_-60_320 sig_type=std_logic lab=vdd}
C {code_shown.sym} -760 520 0 0 {name=sweep
only_toplevel=true
value="* Under the sign-off's ngspice behaviour (hs) every point of a dc sweep starts from a cold
* operating point and falls back to gmin stepping. The input is swept instead by a transient ramp
* so slow (0.1 V in 1 ms) that each time point is a DC point that starts from the one before, and
* only the slow part from 0 V is saved. Each point takes two or three Newton steps, so the
* tolerances are tightened to keep the crossing converged. The nodesets help the cold operating
* points of the ramp and of the AC run.
.nodeset v(vba)=0.55 v(vbn)=0.55 v(vbp)=\{vdd-0.62\} v(outp)=\{vdd-0.32\} v(outn)=\{vdd-0.32\}
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1

* crossing near 50 mV on 1 mV steps, gain and supply current there
tran 1u 1.02m 20u 10u
let out_diff = v(outp) - v(outn)
meas tran crossing find v(vd) when out_diff=0 cross=1
let slope = deriv(out_diff) / deriv(v(vd))
meas tran gain find slope when out_diff=0 cross=1
print gain
let offset_mv = (crossing - 0.05) * 1e3
print offset_mv
let supply = -i(vdda) * 1e6
meas tran current_ua find supply when out_diff=0 cross=1
print current_ua
meas tran out_level find v(outp) when out_diff=0 cross=1
let out_drop_v = v(vdd)[0] - out_level
print out_drop_v

* bandwidth at the crossing
alter vd dc = $&crossing
ac dec 20 10meg 20g
let response = mag(v(outp) - v(outn))
let corner = response[0] / sqrt(2)
meas ac f3db when response=$&corner fall=1
let bw_ghz = f3db / 1e9
print bw_ghz
.endc
"}
