Power
=====

The front end draws most of its power as steady current. The ten interpolating amplifiers and the
preamplifier and latch tails of the 15 comparators run from VDD all the time, and the bias block and
the ladder add a little more. The rest is switching power. Every period the clock buffers swing the
gates of the comparator switches (MTS, MLS, and the MEQ and MPR pfets on EQB) and of the track-and-hold switches and their
dummies, and the bubble NANDs switch because the comparator outputs return high in every track
phase. The specification's power row allows 15 mW at tt (1.5 V, 27 C), and the front-end plan
(section Budgets) closes its table at 14.5 mW or less to keep some margin.

The table below is the budget at tt, line by line. The comparators are measured, the ladder follows
from its resistance, and the clock and NAND lines are summed from gate loads that we measured in
ngspice. The amplifiers were sized for what was left and are now measured.

.. list-table::
   :header-rows: 1

   * - line
     - current at 1.5 V
     - power
     - from
     - kind
   * - 15 comparators, 238.4 uA each
     - 3.58 mA
     - 5.36 mW
     - comparator_supply row of ``signoff run signoff/frontend.toml``
     - measured
   * - clock buffers, EQB pulse generator and switch gates, 2.12 pF at 500 MHz
     - 1.59 mA
     - 2.38 mW
     - studies/clock_load.spice, ngspice at tt, plus wiring and buffer load
     - gates measured, wiring and buffer load estimated
   * - bubble NANDs, 15 bits switching every period
     - 0.21 mA
     - 0.32 mW
     - one-bit slice in studies/clock_load.spice, ngspice at tt
     - estimate
   * - bias and ladder
     - 0.30 mA
     - 0.45 mW
     - ladder resistance, bias as budgeted in the front-end plan
     - computed and budgeted
   * - 10 interpolating amplifiers, 0.417 mA each with the 24.5 uA that each feeds its bias diode
     - 4.17 mA
     - 6.25 mW
     - interp_current row of the interp_amp bench after extraction, 416.6 uA at tt
     - measured
   * - total
     - 9.85 mA
     - 14.77 mW
     -
     -

The amplifiers were sized for 0.42 mA each, the current of the front-end plan. The 0.48 mA of
finding O5 in the design review of the front-end plan does not fit, because it would bring the
total above the specification. At 14.77 mW the front end is 0.23 mW (1.5 %) under the 15 mW power
row, but 0.27 mW over the plan's 14.5 mW. The clock line breaks it: the pfet equaliser and
precharge that the comparator's crossing repair brought put 27.7 fF of gate on EQB in each
comparator instead of 8.6 fF, and their EQB wiring is 9.9 fF instead of 5.5 fF, which together add
0.51 mW. The amplifier repair added 0.25 mW more, because with the input common mode at 1.0 V the
amplifier tails carry their full current (section Interpolating amplifiers). The fft bench reads that
row with a sine that toggles about half of the bubble logic, so it should read a little less than
this table.

Comparators
-----------

Each comparator draws 238.4 uA at tt, the comparator_supply row of ``signoff run
signoff/frontend.toml`` on the extracted comparator. That figure is the average supply current over
eight 500 MHz periods with the decision toggling every cycle and 15 fF on each output. It leaves out
the bias diodes and the clock and EQB drive, which come from ideal sources in that bench and are
counted in the lines below. Fifteen comparators draw 3.58 mA, or 5.36 mW. The preamplifier input
pair of the amplifier repair (2 x 5 um instead of 2 x 6 um) took 3.6 uA off each comparator.

Clocking
--------

CLK, CLKB and EQB each make one full swing a period, so each net costs C V^2 f. The T/H
tracks while CLK is low, so its nfets are driven from CLKB and its pfets from CLK, and each dummy
from the opposite phase of its switch. We measured the effective gate capacitance of every switch
type with studies/clock_load.spice in ngspice at tt. Each gate is driven 0 to 1.5 V at 500 MHz with
30 ps edges, source and drain are held at a DC level near the one they see in the circuit, and the
gate current is integrated over a rising edge. The charge Q is what an ideal driver draws from its
supply each period, C is Q / 1.5 V, and the power is Q V f. The falling edge returns the same charge
within 0.3 %. The bodies are at ground for the nfets and at VDD for the pfets.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um) and units
     - gate
     - source and drain
     - charge a period (fC)
     - capacitance (fF)
     - power at 500 MHz (uW)
   * - MTS, nfet_01v8_lvt
     - 5/0.15, 2
     - CLK
     - drain 0.3 V, source 0 V
     - 17.43
     - 11.62
     - 13.1
   * - MLS, nfet_01v8_lvt
     - 5/0.15, 2
     - CLKB
     - drain 0.3 V, source 0 V
     - 17.43
     - 11.62
     - 13.1
   * - MEQ and MPR, pfet_01v8_lvt
     - 5/0.35, 2 and 3/0.35, 2
     - EQB
     - 1.2 V (MPR source at VDD)
     - 41.54
     - 27.69
     - 31.2
   * - T/H switch, nfet_01v8_lvt
     - 20/0.15, 1
     - CLKB
     - 1.0 V
     - 22.87
     - 15.25
     - 17.2
   * - T/H switch, pfet_01v8_lvt
     - 30/0.35, 1
     - CLK
     - 1.0 V
     - 55.47
     - 36.98
     - 41.6
   * - T/H nfet dummies, one each side
     - 10/0.15, 2
     - CLK
     - 1.0 V
     - 22.81
     - 15.21
     - 17.1
   * - T/H pfet dummies, one each side
     - 15/0.35, 2
     - CLKB
     - 1.0 V
     - 55.46
     - 36.97
     - 41.6

The gate loads add up by net as follows. Both T/H inputs (INP and INN) are counted.

.. list-table::
   :header-rows: 1

   * - net
     - gates
     - gate load (fF)
   * - CLK
     - 15 MTS, 2 T/H pfets, 4 T/H nfet dummies
     - 278.7
   * - CLKB
     - 15 MLS, 2 T/H nfets, 4 T/H pfet dummies
     - 278.8
   * - EQB
     - 15 MEQ and MPR pairs
     - 415.4
   * - total
     -
     - 972.8 (1.09 mW)

The design review of the front-end plan (section "Review of the compact-comparator change", finding
C4) counted 0.66 pF for the comparator switches and 0.37 pF for the T/H. With the nfet equaliser
of that time we measured 0.48 and 0.17 pF, and the comparator switches are now 0.77 pF. The difference is that the review took the full oxide capacitance. A switch whose source
and drain sit at a fixed level is inverted only over the part of the swing beyond that level and a
threshold, so its effective capacitance over a 0 to 1.5 V swing is well below Cox W L. This shows
most in the T/H switches at 1.0 V. At the 0.8 V of the first port table the T/H gates were
33.8 fF lighter in all. With source and drain at 1.0 V the pfet channels invert over more of the 0
to 1.5 V gate swing, and the nfet channels over less. For comparison, MTS has 10 um by 0.15 um of gate, and the
oxide of 4.15 nm gives 8.3 fF/um2, so Cox W L is 12.5 fF against the 11.6 fF measured. The held levels matter less for the comparator switches, and MTS
draws 7 % more with both its drain and source at ground.

The wiring and the buffers' own load are estimates, not measurements, until the clock tree is drawn.
Only the wiring inside the comparator is taken from a layout, the extracted netlist that
``signoff run signoff/frontend.toml`` writes for the comparator (every capacitor on CLK, CLKB and EQB
summed). We assume the
comparators sit side by side at a pitch of 30 um (the cell is 29.0 um wide), with CLK, CLKB and EQB
running along the row on met4 at 0.25 fF per um. The buffer chains and the EQB pulse generator add
their own input and output capacitance, which we take as 30 % of the load they drive.

.. list-table::
   :header-rows: 1

   * - item
     - capacitance (fF)
     - basis
   * - switch gates
     - 973
     - measured, table above
   * - clock wiring inside 15 comparators (CLK 2.35, CLKB 2.42, EQB 9.86 fF each)
     - 219
     - extracted comparator of the sign-off run
   * - three nets along the row, 30 um a comparator at 0.25 fF/um
     - 338
     - assumed, 22.5 fF a comparator pitch
   * - runs from the buffers to the T/H and to the row, 400 um at 0.25 fF/um
     - 100
     - assumed
   * - buffers and EQB pulse generator, 30 % of the 1630 fF they drive
     - 489
     - assumed
   * - total
     - 2119 (2.38 mW)
     -

This comes to 2.12 pF and 2.38 mW, above the 1.6 pF and 1.8 mW of the front-end plan, because of
the EQB line. Every 0.1 pF on the clock nets costs 0.11 mW, or 7.5 uA an amplifier.

Bubble NANDs
------------

Each of the 15 bits has three 2-input NANDs and one 3-input NAND, all of minimum-size lvt devices
(nfet 0.42/0.15 um and pfet 0.42/0.35 um, the shortest pfet_01v8_lvt the kit models). In track
every comparator output is high, so every 2-input NAND output is low and every decision is high. In
the worst case (input below the lowest threshold) every comparator output falls in the latch phase,
so every 2-input NAND output and every decision makes one full swing a period. The same deck
measures the minimum devices. An input presents 1.42 fF (0.46 fF nfet with its source and drain at
ground, 0.96 fF pfet with its source and drain at VDD), and an off drain swung 0 to 1.5 V presents
0.28 fF (nfet) or 0.23 fF (pfet).

.. list-table::
   :header-rows: 1

   * - node
     - a bit
     - load
     - capacitance (fF)
   * - 2-input NAND output
     - 3
     - one 3-input NAND input, two pfet drains and one nfet drain, 1 fF of wire (assumed)
     - 3.16
   * - decision (D01 to D15)
     - 1
     - three pfet drains and one nfet drain, 5 fF of wire and load (assumed)
     - 5.97
   * - one bit
     -
     -
     - 15.5 (23.2 fC a period)

From the summed loads, 15 bits take 0.26 mW. The deck also simulates one bit with its three
comparator outputs falling 20 ps apart with 60 ps edges and the loads above. It draws 28.6 fC a
period from VDD, 23 % more than the summed loads, because it includes the crowbar current, the
stack nodes and the gate-drain overlaps, which see the input and the output swing in opposite
directions. Edges from 30 to 100 ps, with and without the stagger, changed it by less than 5 % in
copies of the deck. We carry the slice, 15 x 28.6 fC at 1.5 V and 500 MHz, so 0.32 mW. This is
0.07 mW above the plan's 0.25 mW. It is still an estimate, because the NANDs are not drawn and their
wire and the load on the decisions are assumed.

The 2-input NAND inputs hang on the comparator outputs, at most six a net (8.5 fF). The comparator
drivers charge them, and the 15 fF on each output in the comparator_supply bench covers them, so
they are in the comparator line and not here.

Bias and ladder
---------------

The ladder has 9 segments of 500 ohm between VREFP and VREFN, 0.45 V apart, so it carries
0.45 V / 4.5 kohm = 0.1 mA. The built ladder draws 96.1 uA at tt after extraction (signoff run of
the ladder bench). We count 0.1 mA at 1.5 V as the plan does (0.15 mW). This is more than the
0.045 mW the ladder dissipates and the 0.10 mW that VREFP delivers. The bias block (IBIAS of 20 uA
into the front end and the mirrors that make VBN and VBP) is not drawn, so it keeps the plan's
0.2 mA (0.30 mW). The line is 0.3 mA and 0.45 mW, which the plan rounds to 0.5 mW.

Interpolating amplifiers
------------------------

When the amplifiers were sized, the other lines added up to 8.12 mW, which left 6.38 mW under
14.5 mW, or 0.425 mA an amplifier, so the amplifiers were sized for 0.42 mA at tt. The first drawn
amplifier drew only 400.3 uA, because with the input common mode at 0.8 V its pair tails sat near
0.2 V against the 0.55 V of the bias diode and carried about 90 uA each rather than 100 uA. At
1.0 V the tails are in saturation and carry their full current, so the bias diode's feed went from
25 to 24.5 uA to keep the amplifier under 420 uA. It now draws 416.6 uA at tt after extraction, its
VBA feed included (``signoff run signoff/frontend.toml``, row interp_current).

Rerunning the study
-------------------

The sign-off does not run studies/clock_load.spice, so its figures are kept here. The deck uses
``@PDK_ROOT@`` for the kit path like the cost deck, and one command from the top of the repository
runs it on one thread in about a second:

.. code-block:: sh

   sed "s|@PDK_ROOT@|${PDK_ROOT:-/opt/pdk}|" studies/clock_load.spice | ngspice -b

It prints the rising and falling charge, capacitance and driver power of each device, the gate load
of CLK, CLKB and EQB, and the charge of one bubble bit a period with its power for 15 bits.
