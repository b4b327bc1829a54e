* interp_chain bench searched at every EQB width from 300 to 900 ps, without the bench's early stop
xdut inp inn refp refn vba outp outn vdda 0 interp_amp
xcomp1 outp outn clk clkb eqb vbn vbp q1p q1n vdd 0 comparator
xcomp2 outp outn clk clkb eqb vbn vbp q2p q2n vdd 0 comparator
Cl1 q1p 0 15f m=1
Cl2 q1n 0 15f m=1
Cl3 q2p 0 15f m=1
Cl4 q2n 0 15f m=1
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vcm cm 0 1.0
Vrefp refp 0 1.025
Vrefn refn 0 0.975
Vd vd 0 pwl(0 {prior} 1n {prior} 1.03n {trial})
Vclk clk 0 pulse({vdd} 0 1n 30p 30p 970p 2n)
Vclkb clkb 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
Veqb eqb 0 pulse({vdd} 0 0 30p 30p {eqw} 2n)
Einp inp cm vd 0 0.5
Einn cm inn vd 0 0.5
Iba vdda vba 24.5u
Ibn vdd vbn 20u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ibp vbp 0 20u
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.param prior=-0.4 trial=0.05 eqw=300p

.control
set num_threads=1

* Each tran opens a new plot, so the search lives in const and each reading returns as text.
setplot const
let full_scale = 0.4
let delay = 100e-12
let rounds = 10
let prior_of = vector(3) * 0
let prior_of[1] = -full_scale
let prior_of[2] = full_scale

foreach width_ps 300 400 500 600 700 800 900
  let width_s = $width_ps * 1e-12
  alterparam eqw = $&width_s

  * thresholds: no step, after -400 mV, after +400 mV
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

  * shifts against the static threshold of the same width; 1000 marks a history without one
  let known = found * found[0]
  let shift = known * (threshold - threshold[0]) * 1e3 + (1 - known) * 1000
  let static_mv = threshold[0] * 1e3
  let after_low_mv = shift[1]
  let after_high_mv = shift[2]
  echo EQB $width_ps ps: static $&static_mv mV, shift after -400 mV $&after_low_mv mV, after +400 mV $&after_high_mv mV
end
.endc
.end
