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
N 720 40 760 40 {lab=vddc}
C {lab_pin.sym} 760 40 0 1 {name=l_760_40 sig_type=std_logic lab=vddc}
N 720 60 760 60 {lab=0}
C {lab_pin.sym} 760 60 0 1 {name=l_760_60 sig_type=std_logic lab=0}
T {Supplies, input and clocks} -760 -420 0 0 0.4 0.4 {}
C {vsource.sym} -140 -300 0 0 {name=Vddc value="\{vdd\}"}
N -140 -330 -140 -350 {lab=vddc}
C {lab_pin.sym} -140 -350 0 0 {name=l_-140_-350 sig_type=std_logic lab=vddc}
N -140 -270 -140 -250 {lab=0}
C {lab_pin.sym} -140 -250 0 0 {name=l_-140_-250 sig_type=std_logic lab=0}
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
T {The held input of amp changes sign at the start of every track phase, so the decision toggles every cycle. The comparator alone draws from Vddc.} -760 -470 0 0 0.3 0.3 {}
C {vsource.sym} -420 -300 0 0 {name=Vstepp value="pulse(\{amp/2\} \{-amp/2\} 0 30p 30p 1.97n 4n)"}
N -420 -330 -420 -350 {lab=sp}
C {lab_pin.sym} -420 -350 0 0 {name=l_-420_-350 sig_type=std_logic lab=sp}
N -420 -270 -420 -250 {lab=cm}
C {lab_pin.sym} -420 -250 0 0 {name=l_-420_-250 sig_type=std_logic lab=cm}
C {vsource.sym} -280 -300 0 0 {name=Vstepn value="pulse(\{-amp/2\} \{amp/2\} 0 30p 30p 1.97n 4n)"}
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
T {Loads and bubble gate replica} 860 -140 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -80 0 0 {name=MRPA
W=1
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1180 -110 1180 -140 {lab=vdd}
C {lab_pin.sym} 1180 -140 0 0 {name=l_1180_-140 sig_type=std_logic lab=vdd}
N 1180 -50 1180 -20 {lab=nand}
C {lab_pin.sym} 1180 -20 0 0 {name=l_1180_-20 sig_type=std_logic lab=nand}
N 1140 -80 1120 -80 {lab=nand}
C {lab_pin.sym} 1120 -80 0 0 {name=l_1120_-80 sig_type=std_logic lab=nand}
N 1180 -80 1200 -80 {lab=vdd}
C {lab_pin.sym} 1200 -80 0 1 {name=l_1200_-80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -80 0 0 {name=MRPB
W=1
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1340 -110 1340 -140 {lab=vdd}
C {lab_pin.sym} 1340 -140 0 0 {name=l_1340_-140 sig_type=std_logic lab=vdd}
N 1340 -50 1340 -20 {lab=nand}
C {lab_pin.sym} 1340 -20 0 0 {name=l_1340_-20 sig_type=std_logic lab=nand}
N 1300 -80 1280 -80 {lab=nand}
C {lab_pin.sym} 1280 -80 0 0 {name=l_1280_-80 sig_type=std_logic lab=nand}
N 1340 -80 1360 -80 {lab=vdd}
C {lab_pin.sym} 1360 -80 0 1 {name=l_1360_-80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 60 0 0 {name=MRNA
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1180 30 1180 10 {lab=nand}
C {lab_pin.sym} 1180 10 0 0 {name=l_1180_10 sig_type=std_logic lab=nand}
N 1180 90 1180 110 {lab=mid}
C {lab_pin.sym} 1180 110 0 0 {name=l_1180_110 sig_type=std_logic lab=mid}
N 1140 60 1120 60 {lab=nand}
C {lab_pin.sym} 1120 60 0 0 {name=l_1120_60 sig_type=std_logic lab=nand}
N 1180 60 1200 60 {lab=0}
C {lab_pin.sym} 1200 60 0 1 {name=l_1200_60 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 180 0 0 {name=MRNB
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1180 150 1180 130 {lab=mid}
C {lab_pin.sym} 1180 130 0 0 {name=l_1180_130 sig_type=std_logic lab=mid}
N 1180 210 1180 230 {lab=0}
C {lab_pin.sym} 1180 230 0 0 {name=l_1180_230 sig_type=std_logic lab=0}
N 1140 180 1120 180 {lab=nand}
C {lab_pin.sym} 1120 180 0 0 {name=l_1120_180 sig_type=std_logic lab=nand}
N 1180 180 1200 180 {lab=0}
C {lab_pin.sym} 1200 180 0 1 {name=l_1200_180 sig_type=std_logic lab=0}
C {code_shown.sym} -760 520 0 0 {name=supply
only_toplevel=true
value=".param cm_drop=0.34 eqw=300p
.param vcm=\{vdd-cm_drop\}
.param amp=0.05
.control
set num_threads=1

* trip point of a bubble gate replica, both inputs on its output
op
let nand_trip_v = v(nand)
print nand_trip_v
set nand_trip = \"$&nand_trip_v\"

* a held input of 400 mV, then 50 mV, whose run gives the current
* Each tran opens a new plot, so the results carry over as text.
set toggled = 1
set track_low = 10
foreach held 0.4 0.05
  alterparam amp = $held
  reset
  tran 10p 20n
  let k = 1
  let sign = 1
  while k < 10
    * the decision alternates, read 0.9 ns after each falling edge
    let at_time = 1.9e-9 + 2e-9 * k
    meas tran out_p find v(outp) at=$&at_time
    meas tran out_n find v(outn) at=$&at_time
    if (out_p - out_n) * sign < v(vdd)[0] / 2
      set toggled = 0
    end
    * both outputs at the end of the track phase before it
    let at_time = 0.95e-9 + 2e-9 * k
    meas tran high_p find v(outp) at=$&at_time
    meas tran high_n find v(outn) at=$&at_time
    let lowest = $track_low
    if high_p < lowest
      let lowest = high_p
    end
    if high_n < lowest
      let lowest = high_n
    end
    set track_low = \"$&lowest\"
    let sign = -sign
    let k = k + 1
  end
end
let toggles = $toggled
print toggles
let track_margin_v = $track_low - $nand_trip
print track_margin_v

* average over eight whole periods of the 50 mV run; no figure unless every run toggled
let comparator_current = -i(vddc)
meas tran supply avg comparator_current from=4n to=20n
if toggles > 0
  let supply_ua = supply * 1e6
  print supply_ua
end
.endc
"}
