* track-phase lag of the latch behind the preamplifier after a small input step, CLK high and EQB idle
xdut inp inn vdd 0 vdd vbn vbp outp outn vdd 0 comparator
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd-0.34}
Vinp inp cm pwl(0 0 1n 0 1.001n 0.5m)
Vinn inn cm pwl(0 0 1n 0 1.001n -0.5m)
Ibn vdd vbn 20u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1 m=1
Ibp vbp 0 20u
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=1
Cl1 outp 0 15f
Cl2 outn 0 15f

.control
set num_threads=1
tran 1p 8n

* each difference normalised to its own step, 7 ns after the input moved
let latch = v(xdut.l1) - v(xdut.l2)
let preamp = v(xdut.p1) - v(xdut.p2)
let last = length(time) - 1
let latch_step = (latch - latch[0]) / (latch[last] - latch[0])
let preamp_step = (preamp - preamp[0]) / (preamp[last] - preamp[0])
meas tran latch_63 when latch_step=0.632 cross=1
meas tran preamp_63 when preamp_step=0.632 cross=1
meas tran latch_95 when latch_step=0.95 cross=1
let latch_lag_ps = (latch_63 - preamp_63) * 1e12
print latch_lag_ps
let latch_settle_ps = (latch_95 - 1n) * 1e12
print latch_settle_ps
.endc
.end
