* cost at flash_core scale: 23 extracted comparators, 1909 devices, two 500 MHz cycles with accounting on
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.include @NETLIST@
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
VEQ EQ 0 PULSE(0 1.5 0 20p 20p 150p 2n)

* input alternating by 50 mV around VDD - 0.34 V, so that the decision toggles every cycle
VINP INP 0 PULSE(1.185 1.135 0 20p 20p 1.98n 4n)
VINN INN 0 PULSE(1.135 1.185 0 20p 20p 1.98n 4n)

XDUT1 INP INN CLK CLKB EQ VBN VBP OUTP1 OUTN1 VDD 0 comparator
XDUT2 INP INN CLK CLKB EQ VBN VBP OUTP2 OUTN2 VDD 0 comparator
XDUT3 INP INN CLK CLKB EQ VBN VBP OUTP3 OUTN3 VDD 0 comparator
XDUT4 INP INN CLK CLKB EQ VBN VBP OUTP4 OUTN4 VDD 0 comparator
XDUT5 INP INN CLK CLKB EQ VBN VBP OUTP5 OUTN5 VDD 0 comparator
XDUT6 INP INN CLK CLKB EQ VBN VBP OUTP6 OUTN6 VDD 0 comparator
XDUT7 INP INN CLK CLKB EQ VBN VBP OUTP7 OUTN7 VDD 0 comparator
XDUT8 INP INN CLK CLKB EQ VBN VBP OUTP8 OUTN8 VDD 0 comparator
XDUT9 INP INN CLK CLKB EQ VBN VBP OUTP9 OUTN9 VDD 0 comparator
XDUT10 INP INN CLK CLKB EQ VBN VBP OUTP10 OUTN10 VDD 0 comparator
XDUT11 INP INN CLK CLKB EQ VBN VBP OUTP11 OUTN11 VDD 0 comparator
XDUT12 INP INN CLK CLKB EQ VBN VBP OUTP12 OUTN12 VDD 0 comparator
XDUT13 INP INN CLK CLKB EQ VBN VBP OUTP13 OUTN13 VDD 0 comparator
XDUT14 INP INN CLK CLKB EQ VBN VBP OUTP14 OUTN14 VDD 0 comparator
XDUT15 INP INN CLK CLKB EQ VBN VBP OUTP15 OUTN15 VDD 0 comparator
XDUT16 INP INN CLK CLKB EQ VBN VBP OUTP16 OUTN16 VDD 0 comparator
XDUT17 INP INN CLK CLKB EQ VBN VBP OUTP17 OUTN17 VDD 0 comparator
XDUT18 INP INN CLK CLKB EQ VBN VBP OUTP18 OUTN18 VDD 0 comparator
XDUT19 INP INN CLK CLKB EQ VBN VBP OUTP19 OUTN19 VDD 0 comparator
XDUT20 INP INN CLK CLKB EQ VBN VBP OUTP20 OUTN20 VDD 0 comparator
XDUT21 INP INN CLK CLKB EQ VBN VBP OUTP21 OUTN21 VDD 0 comparator
XDUT22 INP INN CLK CLKB EQ VBN VBP OUTP22 OUTN22 VDD 0 comparator
XDUT23 INP INN CLK CLKB EQ VBN VBP OUTP23 OUTN23 VDD 0 comparator
.tran 5p 4n
.print tran v(OUTP1) v(OUTN1)
.end
