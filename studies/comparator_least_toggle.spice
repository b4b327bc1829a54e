* least held input at which the comparator still toggles, input changing at the start of track
xdut inp inn clk clkb eqb vbn vbp outp outn vdd 0 comparator
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd-0.34}
Vstepp sp cm pulse({amp/2} {-amp/2} 0 30p 30p 1.97n 4n)
Vstepn sn cm pulse({-amp/2} {amp/2} 0 30p 30p 1.97n 4n)
Vdp inp sp 0
Vdn inn sn 0
Vclk clk 0 pulse({vdd} 0 1n 30p 30p 970p 2n)
Vclkb clkb 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
Veqb eqb 0 pulse({vdd} 0 0 30p 30p 300p 2n)
Ibn vdd vbn 20u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1 m=1
Ibp vbp 0 20u
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=1
Cl1 outp 0 15f
Cl2 outn 0 15f
.param amp=0.05

.control
set num_threads=1

* held inputs from 50 mV down; the search stops at the first that does not toggle
set least = 0
set failed = 0
foreach held 0.05 0.035 0.025 0.018 0.012 0.008 0.005
  if $failed = 0
    alterparam amp = $held
    reset
    tran 10p 12n
    let toggled = 1
    let sign = 1
    let k = 1
    while k < 6
      let at_time = 1.9e-9 + 2e-9 * k
      meas tran out_p find v(outp) at=$&at_time
      meas tran out_n find v(outn) at=$&at_time
      if (out_p - out_n) * sign < v(vdd)[0] / 2
        let toggled = 0
      end
      let sign = -sign
      let k = k + 1
    end
    if toggled > 0
      set least = $held
    else
      set failed = 1
    end
  end
end

* no figure when even 50 mV does not toggle
if $least > 0
  let least_toggle_mv = $least * 1000
  print least_toggle_mv
end
.endc
.end
