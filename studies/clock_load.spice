* gate charge of the clocked switches and the bubble logic devices at tt, 1.5 V, 27 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.temp 27

.param vdd=1.5
.subckt nfet d g s b width=1 length=0.15 units=1
XM d g s b sky130_fd_pr__nfet_01v8_lvt L={length} W={width} nf=1 ad={width*0.29} as={width*0.29}
+ pd={2*(width+0.29)} ps={2*(width+0.29)} nrd={0.29/width} nrs={0.29/width} sa=0 sb=0 sd=0 mult={units} m={units}
.ends
.subckt pfet d g s b width=1 length=0.35 units=1
XM d g s b sky130_fd_pr__pfet_01v8_lvt L={length} W={width} nf=1 ad={width*0.29} as={width*0.29}
+ pd={2*(width+0.29)} ps={2*(width+0.29)} nrd={0.29/width} nrs={0.29/width} sa=0 sb=0 sd=0 mult={units} m={units}
.ends

* rails and held source and drain levels
VDD VDD 0 {vdd}
VTAIL TAIL 0 0.3
VLATCH LATCH 0 1.2
VCM CM 0 1.0

* gate drives, 500 MHz with 30 ps edges
* Each gate has a source of its own, so its charge is read from that source's current.
VMTS GMTS 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VMLS GMLS 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VMEQ GMEQ 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VSWITCHN GSWITCHN 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VSWITCHP GSWITCHP 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VDUMMYN GDUMMYN 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VDUMMYP GDUMMYP 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VGATEN GGATEN 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VGATEP GGATEP 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)

* comparator switches, as drawn in one comparator
XMTS TAIL GMTS 0 0 nfet width=5 length=0.15 units=2
XMLS TAIL GMLS 0 0 nfet width=5 length=0.15 units=2
* equaliser and precharge pfets on EQB, latch nodes near their track level
XMEQ LATCH GMEQ LATCH VDD pfet width=5 length=0.35 units=2
XMPR LATCH GMEQ VDD VDD pfet width=3 length=0.35 units=2

* track-and-hold switches of one input, at the input common mode
XSWITCHN CM GSWITCHN CM 0 nfet width=20 length=0.15
XSWITCHP CM GSWITCHP CM VDD pfet width=30 length=0.35
XDUMMYN CM GDUMMYN CM 0 nfet width=10 length=0.15 units=2
XDUMMYP CM GDUMMYP CM VDD pfet width=15 length=0.35 units=2

* minimum logic devices with source and drain on their own rail
XGATEN 0 GGATEN 0 0 nfet width=0.42 length=0.15
XGATEP VDD GGATEP VDD VDD pfet width=0.42 length=0.35

* output node of the logic: drain of an off device swung 0 to 1.5 V
VDRAINN DRAINN 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
VDRAINP DRAINP 0 PULSE(0 {vdd} 100p 30p 30p 970p 2n)
XDRAINN DRAINN 0 0 0 nfet width=0.42 length=0.15
XDRAINP DRAINP VDD VDD VDD pfet width=0.42 length=0.35

* one bit of bubble correction, minimum devices
.subckt nand2 a b y vdd
XPA y a vdd vdd pfet width=0.42
XPB y b vdd vdd pfet width=0.42
XNA y a stack 0 nfet width=0.42
XNB stack b 0 0 nfet width=0.42
.ends
.subckt nand3 a b c y vdd
XPA y a vdd vdd pfet width=0.42
XPB y b vdd vdd pfet width=0.42
XPC y c vdd vdd pfet width=0.42
XNA y a upper 0 nfet width=0.42
XNB upper b lower 0 nfet width=0.42
XNC lower c 0 0 nfet width=0.42
.ends
VLOGIC LOGIC 0 {vdd}

* comparator outputs high in track and low in latch, every cycle
* The three decisions are staggered by 20 ps so that the NANDs also see unequal input timing.
VT0 T0 0 PULSE({vdd} 0 1.30n 60p 60p 940p 2n)
VT1 T1 0 PULSE({vdd} 0 1.32n 60p 60p 940p 2n)
VT2 T2 0 PULSE({vdd} 0 1.34n 60p 60p 940p 2n)
XLOW T0 T1 PAIRLOW LOGIC nand2
XHIGH T1 T2 PAIRHIGH LOGIC nand2
XOUTER T0 T2 PAIROUTER LOGIC nand2
XMAJORITY PAIRLOW PAIRHIGH PAIROUTER D LOGIC nand3

* assumed wire on each NAND output and load on the decision
CLOW PAIRLOW 0 1f
CHIGH PAIRHIGH 0 1f
COUTER PAIROUTER 0 1f
CD D 0 5f

.control
set num_threads=1
tran 1p 6n 0 1p

* charge into each gate over the second rising and falling edges
let swing = 1.5
let frequency = 500e6
foreach device vmts vmls vmeq vswitchn vswitchp vdummyn vdummyp vgaten vgatep vdrainn vdrainp
  meas tran q_{$device} integ {$device}#branch from=2.09n to=2.40n
  meas tran r_{$device} integ {$device}#branch from=3.09n to=3.40n
end

* charge, capacitance and driver power of each device
echo
foreach device vmts vmls vmeq vswitchn vswitchp vdummyn vdummyp vgaten vgatep vdrainn vdrainp
  let charge_fc = -q_{$device} * 1e15
  let falling_fc = r_{$device} * 1e15
  let capacitance_ff = charge_fc / swing
  let power_uw = charge_fc * 1e-15 * swing * frequency * 1e6
  echo "$device rising $&charge_fc fC, falling $&falling_fc fC, $&capacitance_ff fF, $&power_uw uW"
end

* gate load of each clock net
let clk_ff = -(15 * q_vmts + 2 * q_vswitchp + 2 * q_vdummyn) * 1e15 / swing
let clkb_ff = -(15 * q_vmls + 2 * q_vswitchn + 2 * q_vdummyp) * 1e15 / swing
let eq_ff = -15 * q_vmeq * 1e15 / swing
let gates_ff = clk_ff + clkb_ff + eq_ff
let gates_mw = gates_ff * 1e-15 * swing * swing * frequency * 1e3
echo
echo "CLK $&clk_ff fF, CLKB $&clkb_ff fF, EQB $&eq_ff fF"
echo "clock gate load $&gates_ff fF, $&gates_mw mW"

* one bubble bit over a whole period
meas tran q_bit integ vlogic#branch from=4n to=6n
let bit_fc = -q_bit * 1e15
let bubble_mw = 15 * bit_fc * 1e-15 * swing * frequency * 1e3
echo "bubble bit $&bit_fc fC a period, 15 bits $&bubble_mw mW"
.endc
.end
