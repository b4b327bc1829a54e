v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator under test} 560 -140 0 0 0.4 0.4 {}
C {comparator.sym} 600 0 0 0 {name=xdut}
N 480 0 440 0 {lab=inp}
C {lab_pin.sym} 440 0 0 0 {name=l_440_0 sig_type=std_logic lab=inp}
N 480 20 440 20 {lab=inn}
C {lab_pin.sym} 440 20 0 0 {name=l_440_20 sig_type=std_logic lab=inn}
N 480 40 440 40 {lab=clk}
C {lab_pin.sym} 440 40 0 0 {name=l_440_40 sig_type=std_logic lab=clk}
N 480 60 440 60 {lab=clkb}
C {lab_pin.sym} 440 60 0 0 {name=l_440_60 sig_type=std_logic lab=clkb}
N 480 80 440 80 {lab=eqb}
C {lab_pin.sym} 440 80 0 0 {name=l_440_80 sig_type=std_logic lab=eqb}
N 480 100 440 100 {lab=vbn}
C {lab_pin.sym} 440 100 0 0 {name=l_440_100 sig_type=std_logic lab=vbn}
N 480 120 440 120 {lab=vbp}
C {lab_pin.sym} 440 120 0 0 {name=l_440_120 sig_type=std_logic lab=vbp}
N 720 0 760 0 {lab=outp}
C {lab_pin.sym} 760 0 0 1 {name=l_760_0 sig_type=std_logic lab=outp}
N 720 20 760 20 {lab=outn}
C {lab_pin.sym} 760 20 0 1 {name=l_760_20 sig_type=std_logic lab=outn}
N 720 40 760 40 {lab=vdd}
C {lab_pin.sym} 760 40 0 1 {name=l_760_40 sig_type=std_logic lab=vdd}
N 720 60 760 60 {lab=0}
C {lab_pin.sym} 760 60 0 1 {name=l_760_60 sig_type=std_logic lab=0}
T {Supplies, input and clocks} -760 -420 0 0 0.4 0.4 {}
C {vsource.sym} -700 -300 0 0 {name=Vdd value="\{vdd\}"}
N -700 -330 -700 -350 {lab=vdd}
C {lab_pin.sym} -700 -350 0 0 {name=l_-700_-350 sig_type=std_logic lab=vdd}
N -700 -270 -700 -250 {lab=0}
C {lab_pin.sym} -700 -250 0 0 {name=l_-700_-250 sig_type=std_logic lab=0}
C {vsource.sym} -560 -300 0 0 {name=Vcm value="\{vcm\}"}
N -560 -330 -560 -350 {lab=cm}
C {lab_pin.sym} -560 -350 0 0 {name=l_-560_-350 sig_type=std_logic lab=cm}
N -560 -270 -560 -250 {lab=0}
C {lab_pin.sym} -560 -250 0 0 {name=l_-560_-250 sig_type=std_logic lab=0}
T {The input sits 40 mV under the trial value until 1.2 ns, so the latch holds a low decision before the measured one.} -760 -470 0 0 0.3 0.3 {}
C {vsource.sym} -420 -300 0 0 {name=Vstepp value="pwl(0 -20m 1.2n -20m 1.25n 0)"}
N -420 -330 -420 -350 {lab=sp}
C {lab_pin.sym} -420 -350 0 0 {name=l_-420_-350 sig_type=std_logic lab=sp}
N -420 -270 -420 -250 {lab=cm}
C {lab_pin.sym} -420 -250 0 0 {name=l_-420_-250 sig_type=std_logic lab=cm}
C {vsource.sym} -280 -300 0 0 {name=Vstepn value="pwl(0 20m 1.2n 20m 1.25n 0)"}
N -280 -330 -280 -350 {lab=sn}
C {lab_pin.sym} -280 -350 0 0 {name=l_-280_-350 sig_type=std_logic lab=sn}
N -280 -270 -280 -250 {lab=cm}
C {lab_pin.sym} -280 -250 0 0 {name=l_-280_-250 sig_type=std_logic lab=cm}
C {vsource.sym} -420 -120 0 0 {name=Vdp value="0"}
N -420 -150 -420 -170 {lab=inp}
C {lab_pin.sym} -420 -170 0 0 {name=l_-420_-170 sig_type=std_logic lab=inp}
N -420 -90 -420 -70 {lab=sp}
C {lab_pin.sym} -420 -70 0 0 {name=l_-420_-70 sig_type=std_logic lab=sp}
C {vsource.sym} -280 -120 0 0 {name=Vdn value="0"}
N -280 -150 -280 -170 {lab=inn}
C {lab_pin.sym} -280 -170 0 0 {name=l_-280_-170 sig_type=std_logic lab=inn}
N -280 -90 -280 -70 {lab=sn}
C {lab_pin.sym} -280 -70 0 0 {name=l_-280_-70 sig_type=std_logic lab=sn}
C {vsource.sym} -700 60 0 0 {name=Vclk value="pulse(\{vdd\} 0 1n 30p 30p 970p 2n)"}
N -700 30 -700 10 {lab=clk}
C {lab_pin.sym} -700 10 0 0 {name=l_-700_10 sig_type=std_logic lab=clk}
N -700 90 -700 110 {lab=0}
C {lab_pin.sym} -700 110 0 0 {name=l_-700_110 sig_type=std_logic lab=0}
C {vsource.sym} -560 60 0 0 {name=Vclkb value="pulse(0 \{vdd\} 1n 30p 30p 970p 2n)"}
N -560 30 -560 10 {lab=clkb}
C {lab_pin.sym} -560 10 0 0 {name=l_-560_10 sig_type=std_logic lab=clkb}
N -560 90 -560 110 {lab=0}
C {lab_pin.sym} -560 110 0 0 {name=l_-560_110 sig_type=std_logic lab=0}
C {vsource.sym} -420 60 0 0 {name=Veqb value="pulse(\{vdd\} 0 0 30p 30p \{eqw\} 2n)"}
N -420 30 -420 10 {lab=eqb}
C {lab_pin.sym} -420 10 0 0 {name=l_-420_10 sig_type=std_logic lab=eqb}
N -420 90 -420 110 {lab=0}
C {lab_pin.sym} -420 110 0 0 {name=l_-420_110 sig_type=std_logic lab=0}
T {Bias from 20 uA} -760 200 0 0 0.4 0.4 {}
C {isource.sym} -700 320 0 0 {name=Ibn value="20u"}
N -700 290 -700 270 {lab=vdd}
C {lab_pin.sym} -700 270 0 0 {name=l_-700_270 sig_type=std_logic lab=vdd}
N -700 350 -700 370 {lab=vbn}
C {lab_pin.sym} -700 370 0 0 {name=l_-700_370 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 320 0 0 {name=MBN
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
N -540 290 -540 260 {lab=vbn}
C {lab_pin.sym} -540 260 0 0 {name=l_-540_260 sig_type=std_logic lab=vbn}
N -540 350 -540 380 {lab=0}
C {lab_pin.sym} -540 380 0 0 {name=l_-540_380 sig_type=std_logic lab=0}
N -580 320 -600 320 {lab=vbn}
C {lab_pin.sym} -600 320 0 0 {name=l_-600_320 sig_type=std_logic lab=vbn}
N -540 320 -520 320 {lab=0}
C {lab_pin.sym} -520 320 0 1 {name=l_-520_320 sig_type=std_logic lab=0}
C {isource.sym} -380 320 0 0 {name=Ibp value="20u"}
N -380 290 -380 270 {lab=vbp}
C {lab_pin.sym} -380 270 0 0 {name=l_-380_270 sig_type=std_logic lab=vbp}
N -380 350 -380 370 {lab=0}
C {lab_pin.sym} -380 370 0 0 {name=l_-380_370 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 320 0 0 {name=MBP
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
N -220 350 -220 380 {lab=vbp}
C {lab_pin.sym} -220 380 0 0 {name=l_-220_380 sig_type=std_logic lab=vbp}
N -220 290 -220 260 {lab=vdd}
C {lab_pin.sym} -220 260 0 0 {name=l_-220_260 sig_type=std_logic lab=vdd}
N -260 320 -280 320 {lab=vbp}
C {lab_pin.sym} -280 320 0 0 {name=l_-280_320 sig_type=std_logic lab=vbp}
N -220 320 -200 320 {lab=vdd}
C {lab_pin.sym} -200 320 0 1 {name=l_-200_320 sig_type=std_logic lab=vdd}
T {Loads and inverter replica} 860 -140 0 0 0.4 0.4 {}
C {capa.sym} 900 0 0 0 {name=Cl1
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
N 900 -30 900 -50 {lab=outp}
C {lab_pin.sym} 900 -50 0 0 {name=l_900_-50 sig_type=std_logic lab=outp}
N 900 30 900 50 {lab=0}
C {lab_pin.sym} 900 50 0 0 {name=l_900_50 sig_type=std_logic lab=0}
C {capa.sym} 1000 0 0 0 {name=Cl2
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
N 1000 -30 1000 -50 {lab=outn}
C {lab_pin.sym} 1000 -50 0 0 {name=l_1000_-50 sig_type=std_logic lab=outn}
N 1000 30 1000 50 {lab=0}
C {lab_pin.sym} 1000 50 0 0 {name=l_1000_50 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 120 0 0 {name=MRN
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
N 1180 90 1180 60 {lab=rep}
C {lab_pin.sym} 1180 60 0 0 {name=l_1180_60 sig_type=std_logic lab=rep}
N 1180 150 1180 180 {lab=0}
C {lab_pin.sym} 1180 180 0 0 {name=l_1180_180 sig_type=std_logic lab=0}
N 1140 120 1120 120 {lab=rep}
C {lab_pin.sym} 1120 120 0 0 {name=l_1120_120 sig_type=std_logic lab=rep}
N 1180 120 1200 120 {lab=0}
C {lab_pin.sym} 1200 120 0 1 {name=l_1200_120 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -80 0 0 {name=MRP
W=4
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1180 -50 1180 -20 {lab=rep}
C {lab_pin.sym} 1180 -20 0 0 {name=l_1180_-20 sig_type=std_logic lab=rep}
N 1180 -110 1180 -140 {lab=vdd}
C {lab_pin.sym} 1180 -140 0 0 {name=l_1180_-140 sig_type=std_logic lab=vdd}
N 1140 -80 1120 -80 {lab=rep}
C {lab_pin.sym} 1120 -80 0 0 {name=l_1120_-80 sig_type=std_logic lab=rep}
N 1180 -80 1200 -80 {lab=vdd}
C {lab_pin.sym} 1200 -80 0 1 {name=l_1200_-80 sig_type=std_logic lab=vdd}
C {code_shown.sym} -760 520 0 0 {name=search
only_toplevel=true
value=".param cm_drop=0.34 eqw=300p
.param vcm=\{vdd-cm_drop\}
.control
set num_threads=1

* replica inverter trip point
op
let trip_v = v(rep)
print trip_v
* Keep the trip point as text, because destroy all removes this plot.
set trip = \"$&trip_v\"

* trip search after a low decision
* Each tran opens a new plot, so the search variables live in const.
setplot const
let lo = -0.064
let hi = 0.064
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  let half_in = mid / 2
  alter vdp dc = $&half_in
  let half_in = -mid / 2
  alter vdn dc = $&half_in
  tran 10p 3.9n
  let last = length(time) - 1
  if v(outp)[last] > v(outn)[last]
    setplot const
    let hi = mid
  else
    setplot const
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let offset_mv = (lo + hi) * 500
print offset_mv

* decision 2 mV past the trip
let trial = (lo + hi) / 2 + 0.002
let half_in = trial / 2
alter vdp dc = $&half_in
let half_in = -trial / 2
alter vdn dc = $&half_in
tran 10p 3.9n
let last = length(time) - 1
let mid_rail = v(vdd)[0] / 2
let out_diff = v(outp) - v(outn)
meas tran decision trig v(clk) val=$&mid_rail fall=2 targ out_diff val=$&mid_rail rise=1 td=3n
let decision_ps = decision * 1e12
print decision_ps
let latch_low_v = v(xdut.l2)[last]
if v(xdut.l1)[last] < latch_low_v
  let latch_low_v = v(xdut.l1)[last]
end
print latch_low_v
let low_margin_v = $trip - latch_low_v
print low_margin_v
.endc"}
