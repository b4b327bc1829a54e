* cost of the extracted comparator times @COUNT@, clocked at 500 MHz, accounting on
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.include @COMPARATOR@
.options acct

* supplies and bias
VDD VDD 0 1.5
IBN VDD VBN 20u
XBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1 m=1
IBP VBP 0 20u
XBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=1

* clocks: track while CLK is high, equalise at the start of track
VCLK CLK 0 PULSE(0 1.5 0 20p 20p 980p 2n)
VCLKB CLKB 0 PULSE(1.5 0 0 20p 20p 980p 2n)
VEQB EQB 0 PULSE(1.5 0 0 20p 20p 300p 2n)

* input alternating by 50 mV around VDD - 0.34 V, so that the decision toggles every cycle
VINP INP 0 PULSE(1.185 1.135 0 20p 20p 1.98n 4n)
VINN INN 0 PULSE(1.135 1.185 0 20p 20p 1.98n 4n)

* comparators, all on the same inputs
XDUT@INDEX@ INP INN CLK CLKB EQB VBN VBP OUTP@INDEX@ OUTN@INDEX@ VDD 0 comparator

* two cycles at the 20 ps maximum step of the flash_core transients
.tran 20p 4n 0 20p
.print tran v(OUTP1) v(OUTN1)
.end
