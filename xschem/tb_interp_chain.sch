v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Settling of amplifier k = 1 into two clocked comparators after held full-scale steps} -760 -600 0 0 0.6 0.6 {}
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
T {Comparators on OUTP and OUTN, clocked as in the comparator benches} 960 -140 0 0 0.4 0.4 {}
T {L1 and L2 of xcomp1 are read. xcomp2 is load only.} 960 -100 0 0 0.3 0.3 {}
C {comparator.sym} 1160 0 0 0 {name=xcomp1}
N 1040 0 1000 0 {lab=outp}
C {lab_pin.sym} 1000 0 0 0 {name=l_1000_0 sig_type=std_logic lab=outp}
N 1040 20 1000 20 {lab=outn}
C {lab_pin.sym} 1000 20 0 0 {name=l_1000_20 sig_type=std_logic lab=outn}
N 1040 40 1000 40 {lab=clk}
C {lab_pin.sym} 1000 40 0 0 {name=l_1000_40 sig_type=std_logic lab=clk}
N 1040 60 1000 60 {lab=clkb}
C {lab_pin.sym} 1000 60 0 0 {name=l_1000_60 sig_type=std_logic lab=clkb}
N 1040 80 1000 80 {lab=eqb}
C {lab_pin.sym} 1000 80 0 0 {name=l_1000_80 sig_type=std_logic lab=eqb}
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
C {comparator.sym} 1160 240 0 0 {name=xcomp2}
N 1040 240 1000 240 {lab=outp}
C {lab_pin.sym} 1000 240 0 0 {name=l_1000_240 sig_type=std_logic lab=outp}
N 1040 260 1000 260 {lab=outn}
C {lab_pin.sym} 1000 260 0 0 {name=l_1000_260 sig_type=std_logic lab=outn}
N 1040 280 1000 280 {lab=clk}
C {lab_pin.sym} 1000 280 0 0 {name=l_1000_280 sig_type=std_logic lab=clk}
N 1040 300 1000 300 {lab=clkb}
C {lab_pin.sym} 1000 300 0 0 {name=l_1000_300 sig_type=std_logic lab=clkb}
N 1040 320 1000 320 {lab=eqb}
C {lab_pin.sym} 1000 320 0 0 {name=l_1000_320 sig_type=std_logic lab=eqb}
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
T {Output loads of 15 fF} 1440 -140 0 0 0.4 0.4 {}
C {capa.sym} 1480 0 0 0 {name=Cl1
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
N 1480 -30 1480 -50 {lab=q1p}
C {lab_pin.sym} 1480 -50 0 0 {name=l_1480_-50 sig_type=std_logic lab=q1p}
N 1480 30 1480 50 {lab=0}
C {lab_pin.sym} 1480 50 0 0 {name=l_1480_50 sig_type=std_logic lab=0}
C {capa.sym} 1580 0 0 0 {name=Cl2
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
N 1580 -30 1580 -50 {lab=q1n}
C {lab_pin.sym} 1580 -50 0 0 {name=l_1580_-50 sig_type=std_logic lab=q1n}
N 1580 30 1580 50 {lab=0}
C {lab_pin.sym} 1580 50 0 0 {name=l_1580_50 sig_type=std_logic lab=0}
C {capa.sym} 1680 0 0 0 {name=Cl3
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
N 1680 -30 1680 -50 {lab=q2p}
C {lab_pin.sym} 1680 -50 0 0 {name=l_1680_-50 sig_type=std_logic lab=q2p}
N 1680 30 1680 50 {lab=0}
C {lab_pin.sym} 1680 50 0 0 {name=l_1680_50 sig_type=std_logic lab=0}
C {capa.sym} 1780 0 0 0 {name=Cl4
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
N 1780 -30 1780 -50 {lab=q2n}
C {lab_pin.sym} 1780 -50 0 0 {name=l_1780_-50 sig_type=std_logic lab=q2n}
N 1780 30 1780 50 {lab=0}
C {lab_pin.sym} 1780 50 0 0 {name=l_1780_50 sig_type=std_logic lab=0}
T {Supplies, references, held input and clocks} -760 -420 0 0 0.4 0.4 {}
T {vd holds prior through the first period and steps to trial as CLK rises at 2 ns. The amplifier and its bias current are fed from Vdda alone.} -760 -470 0 0 0.3 0.3 {}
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
C {vsource.sym} -700 -100 0 0 {name=Vd value="pwl(0 \{prior\} 1n \{prior\} 1.03n \{trial\})"}
N -700 -130 -700 -150 {lab=vd}
C {lab_pin.sym} -700 -150 0 0 {name=l_-700_-150 sig_type=std_logic lab=vd}
N -700 -70 -700 -50 {lab=0}
C {lab_pin.sym} -700 -50 0 0 {name=l_-700_-50 sig_type=std_logic lab=0}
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
C {code_shown.sym} -760 520 0 0 {name=search
only_toplevel=true
value=".param prior=-0.4 trial=0.05 eqw=300p
.control
set num_threads=1

* Each tran opens a new plot, so the search lives in const and each reading returns as text.
setplot const
let full_scale = 0.4
let limit = 0.0125
let delay = 100e-12
let rounds = 10
let prior_of = vector(3) * 0
let prior_of[1] = -full_scale
let prior_of[2] = full_scale

* thresholds at EQB 300 ps: no step, after -400 mV, after +400 mV
* L1 - L2 is read 100 ps after CLK starts to fall, because after a full-scale step the
* preamplifier still steers the latch while CLK falls. Ten halvings of full scale leave 0.8 mV.
let low = vector(3) * 0 - full_scale
let high = low + 2 * full_scale
let at_low = vector(3) * 0
let at_high = at_low
let round = 0
while round < rounds
  let trial_of = (low + high) / 2
  let h = 0
  while h < 3
    let trial_v = trial_of[h]
    let prior_v = prior_of[h]
    let read_v = 3e-9 + delay
    if h = 0
      let prior_v = trial_v
      let read_v = 1e-9 + delay
    end
    let stop_v = read_v + 20e-12
    alterparam prior = $&prior_v
    alterparam trial = $&trial_v
    reset
    tran 10p $&stop_v
    let latch = v(xcomp1.l1) - v(xcomp1.l2)
    meas tran reading find latch at=$&read_v
    set reading_text = $&reading
    setplot const
    destroy all
    if $reading_text > 0
      let high[h] = trial_v
      let at_high[h] = $reading_text
    else
      let low[h] = trial_v
      let at_low[h] = $reading_text
    end
    let h = h + 1
  end
  let round = round + 1
end

* threshold inside the last bracket
* A bracket that still reaches an end of full scale holds none.
let threshold = vector(3) * 0
let found = threshold
let h = 0
while h < 3
  if (low[h] + full_scale) * (full_scale - high[h]) > 0
    let found[h] = 1
    let threshold[h] = low[h] + (high[h] - low[h]) * at_low[h] / (at_low[h] - at_high[h])
  end
  let h = h + 1
end

* figures at EQB 300 ps
* A history without a threshold prints no figure, so its row fails with no value.
let shift = (threshold - threshold[0]) * 1e3
if found[0]
  let static_offset_mv = (threshold[0] - 0.05) * 1e3
  print static_offset_mv
else
  echo no static threshold: L1 - L2 keeps one sign across the full-scale range
end
if found[0] * found[1]
  let shift_after_low_mv = shift[1]
  print shift_after_low_mv
end
if found[1] = 0
  echo no threshold after the -400 mV step: L1 - L2 keeps one sign across the full-scale range
end
if found[0] * found[2]
  let shift_after_high_mv = shift[2]
  print shift_after_high_mv
end
if found[2] = 0
  echo no threshold after the +400 mV step: L1 - L2 keeps one sign across the full-scale range
end
let holds = 0
if found[0] * found[1] * found[2]
  let chain_error_mv = abs(shift[1])
  if abs(shift[2]) > chain_error_mv
    let chain_error_mv = abs(shift[2])
  end
  print chain_error_mv
  let holds = chain_error_mv <= limit * 1e3
end

* wider EQB pulses, 100 ps apart, until one keeps a step within the limit
* A width holds when L1 - L2 is at or under zero at the static threshold less 12.5 mV and at or
* over zero 12.5 mV above it, after a step of either sign. The static threshold of 300 ps is used.
if found[0] * found[1] * found[2]
  let width = 400
  while (holds = 0) * (width < 901)
    let width_s = width * 1e-12
    alterparam eqw = $&width_s
    let holds = 1
    let edge = -1
    while edge < 2
      let trial_v = threshold[0] + edge * limit
      let h = 1
      while h < 3
        let prior_v = prior_of[h]
        let read_v = 3e-9 + delay
        let stop_v = read_v + 20e-12
        alterparam prior = $&prior_v
        alterparam trial = $&trial_v
        reset
        tran 10p $&stop_v
        let latch = v(xcomp1.l1) - v(xcomp1.l2)
        meas tran reading find latch at=$&read_v
        set reading_text = $&reading
        setplot const
        destroy all
        if $reading_text * edge < 0
          let holds = 0
        end
        let h = h + 1
      end
      let edge = edge + 2
    end
    if holds
      let eq_min_ps = width
    end
    let width = width + 100
  end
  if holds
    if chain_error_mv <= limit * 1e3
      let eq_min_ps = 300
    end
    print eq_min_ps
  else
    echo no EQB width from 300 to 900 ps keeps the chain within 12.5 mV
  end
end
.endc
"}
