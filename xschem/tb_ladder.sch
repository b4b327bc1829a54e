v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ladder under test} 520 -180 0 0 0.4 0.4 {}
C {ladder.sym} 600 0 0 0 {name=xdut}
N 520 -100 480 -100 {lab=vrefp}
C {lab_pin.sym} 480 -100 0 0 {name=l_480_-100 sig_type=std_logic lab=vrefp}
N 520 80 480 80 {lab=vrefn}
C {lab_pin.sym} 480 80 0 0 {name=l_480_80 sig_type=std_logic lab=vrefn}
N 520 120 480 120 {lab=0}
C {lab_pin.sym} 480 120 0 0 {name=l_480_120 sig_type=std_logic lab=0}
N 680 -80 720 -80 {lab=t1}
C {lab_pin.sym} 720 -80 0 1 {name=l_720_-80 sig_type=std_logic lab=t1}
N 680 -60 720 -60 {lab=t2}
C {lab_pin.sym} 720 -60 0 1 {name=l_720_-60 sig_type=std_logic lab=t2}
N 680 -40 720 -40 {lab=t3}
C {lab_pin.sym} 720 -40 0 1 {name=l_720_-40 sig_type=std_logic lab=t3}
N 680 -20 720 -20 {lab=t4}
C {lab_pin.sym} 720 -20 0 1 {name=l_720_-20 sig_type=std_logic lab=t4}
N 680 0 720 0 {lab=t5}
C {lab_pin.sym} 720 0 0 1 {name=l_720_0 sig_type=std_logic lab=t5}
N 680 20 720 20 {lab=t6}
C {lab_pin.sym} 720 20 0 1 {name=l_720_20 sig_type=std_logic lab=t6}
N 680 40 720 40 {lab=t7}
C {lab_pin.sym} 720 40 0 1 {name=l_720_40 sig_type=std_logic lab=t7}
N 680 60 720 60 {lab=t8}
C {lab_pin.sym} 720 60 0 1 {name=l_720_60 sig_type=std_logic lab=t8}
T {References} 80 -180 0 0 0.4 0.4 {}
C {vsource.sym} 140 -40 0 0 {name=Vrefp value=1.225}
N 140 -70 140 -90 {lab=vrefp}
C {lab_pin.sym} 140 -90 0 0 {name=l_140_-90 sig_type=std_logic lab=vrefp}
N 140 -10 140 10 {lab=0}
C {lab_pin.sym} 140 10 0 0 {name=l_140_10 sig_type=std_logic lab=0}
C {vsource.sym} 280 -40 0 0 {name=Vrefn value=0.775}
N 280 -70 280 -90 {lab=vrefn}
C {lab_pin.sym} 280 -90 0 0 {name=l_280_-90 sig_type=std_logic lab=vrefn}
N 280 -10 280 10 {lab=0}
C {lab_pin.sym} 280 10 0 0 {name=l_280_10 sig_type=std_logic lab=0}
C {code_shown.sym} 80 240 0 0 {name=ladder_dc
only_toplevel=true
value=".control
set num_threads=1
op

* ideal taps from vcm + 175 mV down to vcm - 175 mV in 50 mV steps
let vcm = 1.0
let worst = 0
let k = 1
foreach tap t1 t2 t3 t4 t5 t6 t7 t8
  let error = abs(v($tap) - vcm - 0.025 * (9 - 2 * k))
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_mv = worst * 1e3
print tap_error_mv

let current_ua = -i(vrefp) * 1e6
print current_ua
.endc
"}
