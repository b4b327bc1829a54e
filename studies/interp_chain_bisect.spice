* chain-settling bench by bisection of full decisions, read 0.9 ns after the latching edge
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

* Each tran opens a new plot, so the search lives in const and each decision returns as text.
setplot const
foreach width_ps 300 600 900
  let width_s = $width_ps * 1e-12
  alterparam eqw = $&width_s

  * no step, after -400 mV and after +400 mV, each by 14 halvings of full scale
  let threshold = vector(3) * 0
  let history = 0
  while history < 3
    let low = -0.4
    let high = 0.4
    let step = 0
    while step < 14
      let middle = (low + high) / 2
      let prior_v = (history - 1.5) * 0.8
      let read_v = 3.9e-9
      if history = 0
        let prior_v = middle
        let read_v = 1.9e-9
      end
      alterparam prior = $&prior_v
      alterparam trial = $&middle
      reset
      let stop_v = read_v + 20e-12
      tran 10p $&stop_v
      let decision = v(q1p) - v(q1n)
      meas tran reading find decision at=$&read_v
      set reading_text = "$&reading"
      setplot const
      destroy all
      if $reading_text > 0
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let threshold[history] = (low + high) / 2
    let history = history + 1
  end

  * a threshold at either end of the range means none inside it
  let static_mv = threshold[0] * 1e3
  let after_low_mv = threshold[1] * 1e3
  let after_high_mv = threshold[2] * 1e3
  echo EQB $width_ps ps: static $&static_mv mV, after -400 mV $&after_low_mv mV, after +400 mV $&after_high_mv mV
end
.endc
.end
