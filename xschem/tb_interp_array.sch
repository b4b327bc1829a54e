v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Array under test} 880 -140 0 0 0.4 0.4 {}
C {interp_array.sym} 1000 0 0 0 {name=xdut}
N 860 0 820 0 {lab=inp}
C {lab_pin.sym} 820 0 0 0 {name=l_820_0 sig_type=std_logic lab=inp}
N 860 20 820 20 {lab=inn}
C {lab_pin.sym} 820 20 0 0 {name=l_820_20 sig_type=std_logic lab=inn}
N 860 60 820 60 {lab=vrefp}
C {lab_pin.sym} 820 60 0 0 {name=l_820_60 sig_type=std_logic lab=vrefp}
N 860 80 820 80 {lab=t1}
C {lab_pin.sym} 820 80 0 0 {name=l_820_80 sig_type=std_logic lab=t1}
N 860 100 820 100 {lab=t2}
C {lab_pin.sym} 820 100 0 0 {name=l_820_100 sig_type=std_logic lab=t2}
N 860 120 820 120 {lab=t3}
C {lab_pin.sym} 820 120 0 0 {name=l_820_120 sig_type=std_logic lab=t3}
N 860 140 820 140 {lab=t4}
C {lab_pin.sym} 820 140 0 0 {name=l_820_140 sig_type=std_logic lab=t4}
N 860 160 820 160 {lab=t5}
C {lab_pin.sym} 820 160 0 0 {name=l_820_160 sig_type=std_logic lab=t5}
N 860 180 820 180 {lab=t6}
C {lab_pin.sym} 820 180 0 0 {name=l_820_180 sig_type=std_logic lab=t6}
N 860 200 820 200 {lab=t7}
C {lab_pin.sym} 820 200 0 0 {name=l_820_200 sig_type=std_logic lab=t7}
N 860 220 820 220 {lab=t8}
C {lab_pin.sym} 820 220 0 0 {name=l_820_220 sig_type=std_logic lab=t8}
N 860 240 820 240 {lab=vrefn}
C {lab_pin.sym} 820 240 0 0 {name=l_820_240 sig_type=std_logic lab=vrefn}
N 860 280 820 280 {lab=vba}
C {lab_pin.sym} 820 280 0 0 {name=l_820_280 sig_type=std_logic lab=vba}
N 860 540 820 540 {lab=vdd}
C {lab_pin.sym} 820 540 0 0 {name=l_820_540 sig_type=std_logic lab=vdd}
N 860 580 820 580 {lab=0}
C {lab_pin.sym} 820 580 0 0 {name=l_820_580 sig_type=std_logic lab=0}
N 1140 0 1180 0 {lab=op01}
C {lab_pin.sym} 1180 0 0 1 {name=l_1180_0 sig_type=std_logic lab=op01}
N 1140 20 1180 20 {lab=op02}
C {lab_pin.sym} 1180 20 0 1 {name=l_1180_20 sig_type=std_logic lab=op02}
N 1140 40 1180 40 {lab=op03}
C {lab_pin.sym} 1180 40 0 1 {name=l_1180_40 sig_type=std_logic lab=op03}
N 1140 60 1180 60 {lab=op04}
C {lab_pin.sym} 1180 60 0 1 {name=l_1180_60 sig_type=std_logic lab=op04}
N 1140 80 1180 80 {lab=op05}
C {lab_pin.sym} 1180 80 0 1 {name=l_1180_80 sig_type=std_logic lab=op05}
N 1140 100 1180 100 {lab=op06}
C {lab_pin.sym} 1180 100 0 1 {name=l_1180_100 sig_type=std_logic lab=op06}
N 1140 120 1180 120 {lab=op07}
C {lab_pin.sym} 1180 120 0 1 {name=l_1180_120 sig_type=std_logic lab=op07}
N 1140 140 1180 140 {lab=op08}
C {lab_pin.sym} 1180 140 0 1 {name=l_1180_140 sig_type=std_logic lab=op08}
N 1140 160 1180 160 {lab=op09}
C {lab_pin.sym} 1180 160 0 1 {name=l_1180_160 sig_type=std_logic lab=op09}
N 1140 180 1180 180 {lab=op10}
C {lab_pin.sym} 1180 180 0 1 {name=l_1180_180 sig_type=std_logic lab=op10}
N 1140 200 1180 200 {lab=op11}
C {lab_pin.sym} 1180 200 0 1 {name=l_1180_200 sig_type=std_logic lab=op11}
N 1140 220 1180 220 {lab=op12}
C {lab_pin.sym} 1180 220 0 1 {name=l_1180_220 sig_type=std_logic lab=op12}
N 1140 240 1180 240 {lab=op13}
C {lab_pin.sym} 1180 240 0 1 {name=l_1180_240 sig_type=std_logic lab=op13}
N 1140 260 1180 260 {lab=op14}
C {lab_pin.sym} 1180 260 0 1 {name=l_1180_260 sig_type=std_logic lab=op14}
N 1140 280 1180 280 {lab=op15}
C {lab_pin.sym} 1180 280 0 1 {name=l_1180_280 sig_type=std_logic lab=op15}
N 1140 300 1180 300 {lab=on01}
C {lab_pin.sym} 1180 300 0 1 {name=l_1180_300 sig_type=std_logic lab=on01}
N 1140 320 1180 320 {lab=on02}
C {lab_pin.sym} 1180 320 0 1 {name=l_1180_320 sig_type=std_logic lab=on02}
N 1140 340 1180 340 {lab=on03}
C {lab_pin.sym} 1180 340 0 1 {name=l_1180_340 sig_type=std_logic lab=on03}
N 1140 360 1180 360 {lab=on04}
C {lab_pin.sym} 1180 360 0 1 {name=l_1180_360 sig_type=std_logic lab=on04}
N 1140 380 1180 380 {lab=on05}
C {lab_pin.sym} 1180 380 0 1 {name=l_1180_380 sig_type=std_logic lab=on05}
N 1140 400 1180 400 {lab=on06}
C {lab_pin.sym} 1180 400 0 1 {name=l_1180_400 sig_type=std_logic lab=on06}
N 1140 420 1180 420 {lab=on07}
C {lab_pin.sym} 1180 420 0 1 {name=l_1180_420 sig_type=std_logic lab=on07}
N 1140 440 1180 440 {lab=on08}
C {lab_pin.sym} 1180 440 0 1 {name=l_1180_440 sig_type=std_logic lab=on08}
N 1140 460 1180 460 {lab=on09}
C {lab_pin.sym} 1180 460 0 1 {name=l_1180_460 sig_type=std_logic lab=on09}
N 1140 480 1180 480 {lab=on10}
C {lab_pin.sym} 1180 480 0 1 {name=l_1180_480 sig_type=std_logic lab=on10}
N 1140 500 1180 500 {lab=on11}
C {lab_pin.sym} 1180 500 0 1 {name=l_1180_500 sig_type=std_logic lab=on11}
N 1140 520 1180 520 {lab=on12}
C {lab_pin.sym} 1180 520 0 1 {name=l_1180_520 sig_type=std_logic lab=on12}
N 1140 540 1180 540 {lab=on13}
C {lab_pin.sym} 1180 540 0 1 {name=l_1180_540 sig_type=std_logic lab=on13}
N 1140 560 1180 560 {lab=on14}
C {lab_pin.sym} 1180 560 0 1 {name=l_1180_560 sig_type=std_logic lab=on14}
N 1140 580 1180 580 {lab=on15}
C {lab_pin.sym} 1180 580 0 1 {name=l_1180_580 sig_type=std_logic lab=on15}
T {Reference ladder} 420 -140 0 0 0.4 0.4 {}
C {ladder.sym} 500 100 0 0 {name=xladder}
N 420 0 380 0 {lab=vrefp}
C {lab_pin.sym} 380 0 0 0 {name=l_380_0 sig_type=std_logic lab=vrefp}
N 420 180 380 180 {lab=vrefn}
C {lab_pin.sym} 380 180 0 0 {name=l_380_180 sig_type=std_logic lab=vrefn}
N 420 220 380 220 {lab=0}
C {lab_pin.sym} 380 220 0 0 {name=l_380_220 sig_type=std_logic lab=0}
N 580 20 620 20 {lab=t1}
C {lab_pin.sym} 620 20 0 1 {name=l_620_20 sig_type=std_logic lab=t1}
N 580 40 620 40 {lab=t2}
C {lab_pin.sym} 620 40 0 1 {name=l_620_40 sig_type=std_logic lab=t2}
N 580 60 620 60 {lab=t3}
C {lab_pin.sym} 620 60 0 1 {name=l_620_60 sig_type=std_logic lab=t3}
N 580 80 620 80 {lab=t4}
C {lab_pin.sym} 620 80 0 1 {name=l_620_80 sig_type=std_logic lab=t4}
N 580 100 620 100 {lab=t5}
C {lab_pin.sym} 620 100 0 1 {name=l_620_100 sig_type=std_logic lab=t5}
N 580 120 620 120 {lab=t6}
C {lab_pin.sym} 620 120 0 1 {name=l_620_120 sig_type=std_logic lab=t6}
N 580 140 620 140 {lab=t7}
C {lab_pin.sym} 620 140 0 1 {name=l_620_140 sig_type=std_logic lab=t7}
N 580 160 620 160 {lab=t8}
C {lab_pin.sym} 620 160 0 1 {name=l_620_160 sig_type=std_logic lab=t8}
T {Supply, references and input} -760 -420 0 0 0.4 0.4 {}
C {vsource.sym} -700 -300 0 0 {name=Vdd value="\{vdd\}"}
N -700 -330 -700 -350 {lab=vdd}
C {lab_pin.sym} -700 -350 0 0 {name=l_-700_-350 sig_type=std_logic lab=vdd}
N -700 -270 -700 -250 {lab=0}
C {lab_pin.sym} -700 -250 0 0 {name=l_-700_-250 sig_type=std_logic lab=0}
C {vsource.sym} -560 -300 0 0 {name=Vcm value=1.0}
N -560 -330 -560 -350 {lab=cm}
C {lab_pin.sym} -560 -350 0 0 {name=l_-560_-350 sig_type=std_logic lab=cm}
N -560 -270 -560 -250 {lab=0}
C {lab_pin.sym} -560 -250 0 0 {name=l_-560_-250 sig_type=std_logic lab=0}
C {vsource.sym} -420 -300 0 0 {name=Vrefp value=1.225}
N -420 -330 -420 -350 {lab=vrefp}
C {lab_pin.sym} -420 -350 0 0 {name=l_-420_-350 sig_type=std_logic lab=vrefp}
N -420 -270 -420 -250 {lab=0}
C {lab_pin.sym} -420 -250 0 0 {name=l_-420_-250 sig_type=std_logic lab=0}
C {vsource.sym} -280 -300 0 0 {name=Vrefn value=0.775}
N -280 -330 -280 -350 {lab=vrefn}
C {lab_pin.sym} -280 -350 0 0 {name=l_-280_-350 sig_type=std_logic lab=vrefn}
N -280 -270 -280 -250 {lab=0}
C {lab_pin.sym} -280 -250 0 0 {name=l_-280_-250 sig_type=std_logic lab=0}
C {vsource.sym} -700 -100 0 0 {name=Vd value="pwl(0 0 50u -0.45 1.05m 0.45)"}
N -700 -130 -700 -150 {lab=vd}
C {lab_pin.sym} -700 -150 0 0 {name=l_-700_-150 sig_type=std_logic lab=vd}
N -700 -70 -700 -50 {lab=0}
C {lab_pin.sym} -700 -50 0 0 {name=l_-700_-50 sig_type=std_logic lab=0}
C {vcvs.sym} -520 -100 0 0 {name=Einp value=0.5}
N -520 -130 -520 -150 {lab=inp}
C {lab_pin.sym} -520 -150 0 0 {name=l_-520_-150 sig_type=std_logic lab=inp}
N -520 -70 -520 -50 {lab=cm}
C {lab_pin.sym} -520 -50 0 0 {name=l_-520_-50 sig_type=std_logic lab=cm}
N -560 -120 -600 -120 {lab=vd}
C {lab_pin.sym} -600 -120 0 0 {name=l_-600_-120 sig_type=std_logic lab=vd}
N -560 -80 -600 -80 {lab=0}
C {lab_pin.sym} -600 -80 0 0 {name=l_-600_-80 sig_type=std_logic lab=0}
C {vcvs.sym} -340 -100 0 0 {name=Einn value=0.5}
N -340 -130 -340 -150 {lab=cm}
C {lab_pin.sym} -340 -150 0 0 {name=l_-340_-150 sig_type=std_logic lab=cm}
N -340 -70 -340 -50 {lab=inn}
C {lab_pin.sym} -340 -50 0 0 {name=l_-340_-50 sig_type=std_logic lab=inn}
N -380 -120 -420 -120 {lab=vd}
C {lab_pin.sym} -420 -120 0 0 {name=l_-420_-120 sig_type=std_logic lab=vd}
N -380 -80 -420 -80 {lab=0}
C {lab_pin.sym} -420 -80 0 0 {name=l_-420_-80 sig_type=std_logic lab=0}
T {Bias of the ten amplifier diodes} -760 200 0 0 0.4 0.4 {}
C {isource.sym} -700 320 0 0 {name=Iba value=245u}
N -700 290 -700 270 {lab=vdd}
C {lab_pin.sym} -700 270 0 0 {name=l_-700_270 sig_type=std_logic lab=vdd}
N -700 350 -700 370 {lab=vba}
C {lab_pin.sym} -700 370 0 0 {name=l_-700_370 sig_type=std_logic lab=vba}
C {code_shown.sym} -760 520 0 0 {name=sweep
only_toplevel=true
value="* Under the sign-off's ngspice behaviour (hs) every point of a dc sweep starts from a cold
* operating point and falls back to gmin stepping. The input is swept instead by a transient ramp
* so slow (0.9 V in 1 ms) that each time point is a DC point that starts from the one before.
* The ramp starts at the balanced input, where the first operating point converges directly, and
* only the slow part from -450 mV is saved. Each point takes two or three Newton steps, so the
* tolerances are tightened to keep the crossings converged to 1 uV.
.nodeset v(vba)=0.55
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1

* comparator j reads OPj - ONj, ideal crossing at (j - 8) x 50 mV, found on 5 mV steps
tran 0.5u 1.05m 50u 5.556u
let ideal_mv = -350
foreach j 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let out_diff = v(op$j) - v(on$j)
  meas tran vd_$j find v(vd) when out_diff=0 cross=1
  let cross_j\{$j\}_mv = vd_$j * 1e3 - ideal_mv
  print cross_j\{$j\}_mv
  let ideal_mv = ideal_mv + 50
  meas tran level_$j find v(op$j) when out_diff=0 cross=1
end

* common mode at each comparator's own crossing, as a drop from VDD
let out_drop_min_v = 10
let out_drop_max_v = -10
foreach j 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let drop = v(vdd)[0] - level_$j
  if drop < out_drop_min_v
    let out_drop_min_v = drop
  end
  if drop > out_drop_max_v
    let out_drop_max_v = drop
  end
end
print out_drop_min_v out_drop_max_v

* lowest tail drain of the ten amplifiers, dummies included, over the whole sweep; the
* probes are written out because signoff maps only literal inner-net names onto the layout
let lows = vector(40)
let lows[0] = vecmin(v(xdut.xa0.sa1))
let lows[1] = vecmin(v(xdut.xa0.sa2))
let lows[2] = vecmin(v(xdut.xa0.sa3))
let lows[3] = vecmin(v(xdut.xa0.sa4))
let lows[4] = vecmin(v(xdut.xa1.sa1))
let lows[5] = vecmin(v(xdut.xa1.sa2))
let lows[6] = vecmin(v(xdut.xa1.sa3))
let lows[7] = vecmin(v(xdut.xa1.sa4))
let lows[8] = vecmin(v(xdut.xa2.sa1))
let lows[9] = vecmin(v(xdut.xa2.sa2))
let lows[10] = vecmin(v(xdut.xa2.sa3))
let lows[11] = vecmin(v(xdut.xa2.sa4))
let lows[12] = vecmin(v(xdut.xa3.sa1))
let lows[13] = vecmin(v(xdut.xa3.sa2))
let lows[14] = vecmin(v(xdut.xa3.sa3))
let lows[15] = vecmin(v(xdut.xa3.sa4))
let lows[16] = vecmin(v(xdut.xa4.sa1))
let lows[17] = vecmin(v(xdut.xa4.sa2))
let lows[18] = vecmin(v(xdut.xa4.sa3))
let lows[19] = vecmin(v(xdut.xa4.sa4))
let lows[20] = vecmin(v(xdut.xa5.sa1))
let lows[21] = vecmin(v(xdut.xa5.sa2))
let lows[22] = vecmin(v(xdut.xa5.sa3))
let lows[23] = vecmin(v(xdut.xa5.sa4))
let lows[24] = vecmin(v(xdut.xa6.sa1))
let lows[25] = vecmin(v(xdut.xa6.sa2))
let lows[26] = vecmin(v(xdut.xa6.sa3))
let lows[27] = vecmin(v(xdut.xa6.sa4))
let lows[28] = vecmin(v(xdut.xa7.sa1))
let lows[29] = vecmin(v(xdut.xa7.sa2))
let lows[30] = vecmin(v(xdut.xa7.sa3))
let lows[31] = vecmin(v(xdut.xa7.sa4))
let lows[32] = vecmin(v(xdut.xa8.sa1))
let lows[33] = vecmin(v(xdut.xa8.sa2))
let lows[34] = vecmin(v(xdut.xa8.sa3))
let lows[35] = vecmin(v(xdut.xa8.sa4))
let lows[36] = vecmin(v(xdut.xa9.sa1))
let lows[37] = vecmin(v(xdut.xa9.sa2))
let lows[38] = vecmin(v(xdut.xa9.sa3))
let lows[39] = vecmin(v(xdut.xa9.sa4))
let tail_headroom_v = vecmin(lows)
print tail_headroom_v

* end pull, positive toward the centre
let end_pull_mv = cross_j01_mv
if -cross_j15_mv > end_pull_mv
  let end_pull_mv = -cross_j15_mv
end
print end_pull_mv

let inner_error_mv = 0
foreach j 02 03 04 05 06 07 08 09 10 11 12 13 14
  let error_mv = abs(cross_j\{$j\}_mv)
  if error_mv > inner_error_mv
    let inner_error_mv = error_mv
  end
end
print inner_error_mv
.endc
"}
