Comparator
==========

Each of the 15 comparators in flash_core is a preamplifier with active-inductor loads, a
resistor-loaded latch and two inverters on each latch output. The preamplifier is an
nfet_01v8_lvt pair on a 100 uA tail. Its loads are pfets whose gates reach their drains through
a res_high_po resistor, the active inductor of Wang and Liu (section II.2, Fig. 3), and a pfet
bleed source beside each load carries about three quarters of the side current. The load device
then runs close to weak inversion, and the preamplifier output sits only 0.34 to 0.54 V under
VDD, which leaves room for the latch input pair at 1.35 V.

The latch has its own tail for each phase. While CLK is high, the input pair (MLI1, MLI2) draws
60 uA through MTS and MTC and the preamplifier difference builds up across the load resistors.
When CLK falls, MTS opens and MLS connects the cross-coupled pair (MLX1, MLX2) to a 200 uA tail,
which regenerates the difference. An nfet (MEQ) shorts the two latch nodes for the first 200 ps of
each track phase so that the previous decision is cleared. The driver is two inverters on each
latch node, the second half the width of the first (the inverse scaling of Wang and Liu, section
II.1), so both latch nodes see the same load.

The previous decision is still felt by the next one, because MEQ has only VDD on its gate and
stops conducting once the lower latch node rises within a threshold of VDD. We measured the
remaining hysteresis as 5.8 mV at tt, 9.6 mV at ss_1v35_hot and 3.7 mV at ff_1v65_cold, referred
to the comparator input (half the distance between the trip points found after a low and after a
high decision, same deck with the input pre-step reversed, no mismatch). With EQ driven to 2.5 V
in a copy of the deck it fell to 5.3 mV at ss_1v35_hot and 3.8 mV at tt, so the equaliser's gate
drive accounts for about half of it. In the waveforms the rest is kickback into the preamplifier
outputs when the latch input pair turns on next to a latch node that is still low.

Ports
-----

===== ========= ==========================================================================
Port  Direction Use
===== ========= ==========================================================================
INP   in        positive input, common mode near VDD - 0.34 V
INN   in        negative input
CLK   in        high: track (MTS on); falling edge latches
CLKB  in        complement of CLK (MLS on while CLK is low)
EQ    in        equalising pulse at the start of track, 170 ps flat top in the benches
VBN   in        gate voltage of a 4/0.5 um nfet_01v8_lvt unit carrying 5 uA
VBP   in        gate voltage of a 2/0.5 um pfet_01v8_lvt unit carrying 5 uA, source at VDD
OUTP  out       high when INP - INN is above the trip point, valid in the latch phase
OUTN  out       complement of OUTP in the latch phase
VDD   supply    1.35 to 1.65 V
VSS   supply    ground and substrate
===== ========= ==========================================================================

In track both outputs are high. In the latch phase one of them falls. The tails are mirrors of
VBN with unit counts 20 (MPT), 12 (MTC) and 40 (MLC), and the bleeds mirror VBP with 8 units, so
the bias block must make VBN and VBP from diodes built of the same units. In the benches each is a
diode of 4 units fed with an ideal 20 uA. One comparator puts 72 nfet units (144 um2 of gate) on
VBN and 16 pfet units on VBP. MLC's drain jumps each time MLS closes and couples into VBN through
its overlap capacitance, so VBN needs decoupling at the bias block.

Sizes
-----

All transistors have nf=1. A device of m units is one unit width W with mult=m.

======================== ================ ===== ===== == ===========================================
Device                   Model            W um  L um  m  Function
======================== ================ ===== ===== == ===========================================
MPA1, MPA2               nfet_01v8_lvt    2     0.3   4  preamplifier input pair (INP, INN)
MPT                      nfet_01v8_lvt    4     0.5   20 preamplifier tail, 100 uA
MPL1, MPL2               pfet_01v8_lvt    5     0.35  6  active-inductor loads
RPL1, RPL2               res_high_po_0p35 0.35  8     1  load gate resistors, 8.9 kohm at tt
MPB1, MPB2               pfet_01v8_lvt    2     0.5   8  bleed sources, 40 uA
MLI1, MLI2               nfet_01v8_lvt    4     0.3   4  latch input pair
MTS                      nfet_01v8_lvt    5     0.15  2  track tail switch (CLK)
MTC                      nfet_01v8_lvt    4     0.5   12 track tail source, 60 uA
MLX1, MLX2               nfet_01v8_lvt    4     0.38  4  cross-coupled pair (16/0.38 um a side)
MLS                      nfet_01v8_lvt    5     0.15  2  latch tail switch (CLKB)
MLC                      nfet_01v8_lvt    4     0.5   40 latch tail source, 200 uA
MEQ                      nfet_01v8_lvt    5     0.15  1  equaliser across L1 and L2 (EQ)
RL1A, RL1B, RL2A, RL2B   res_high_po_0p69 0.69  6.5   1  latch loads, two in series, 7.2 kohm a side
MD1N1, MD1N2             nfet_01v8_lvt    2     0.15  1  first inverter, pull-down
MD1P1, MD1P2             pfet_01v8_lvt    4     0.35  1  first inverter, pull-up
MD2N1, MD2N2             nfet_01v8_lvt    1     0.15  1  second inverter, pull-down
MD2P1, MD2P2             pfet_01v8_lvt    2     0.35  1  second inverter, pull-up
======================== ================ ===== ===== == ===========================================

Side 1 is INP, P1, L1, D1 and OUTP, side 2 is INN, P2, L2, D2 and OUTN. The cell has 30
instances. The latch_offset bench probes L1 and L2. signoff gives the extracted nets their schematic names, so
this works on the layout without labels, but under a planted layout fault only nets labelled in
the top cell can be probed.

A few sizes differ from the first cut. The input pair is four 2/0.3 um units a side, because the
kit's mismatch model gives 7.7 mV um for an nfet_01v8_lvt pair and a single 2/0.3 um pair would
already have a sigma near 10 mV. The latch tail is 200 uA and the load 7.2 kohm, so that the losing
node runs into the limit of its tail at every corner instead of resting at VDD - IR. With an ideal
20 uA reference the product IR does not follow VDD and moves by 15 % with the resistor corner. With
half the latch tail (MLC at 20 units, same loads) the latch_offset deck gave 630 ps and a margin of
0.09 V at tt, 708 ps at ss_1v35_hot, and no decision at all at ff_1v65_cold, where the low level
(0.86 V) stayed above the trip point. The large swing also keeps the latch nodes low while MEQ is
on, which is what lets the nfet equaliser work at all. The first inverter (nfet 2 um, pfet 4 um
wide) is sized so that its trip point (0.71 to 0.78 V) stays under the winning node's dip when the
latch tail switches on.

Bias and power
--------------

===================================== =========== ==============================================
Figure                                Value       Run
===================================== =========== ==============================================
preamplifier gain, tt                 2.92        comparator_levels, tt
preamplifier gain, ss_1v35_hot        2.86        comparator_levels, ss_1v35_hot
preamplifier gain, ss 1.35 V -40 C    4.03        comparator_levels, ss_1v35_hot at -40 C
preamplifier gain, ff_1v65_cold       2.97        comparator_levels, ff_1v65_cold
load and bleed current, one side      13 / 35 uA  comparator_levels, tt
input capacitance, one input          13.4 fF     AC at 100 MHz in track, tt, scratch deck
supply current                        313 uA      20 ns transient at tt with the decision
                                                  toggling each cycle, bench bias excluded,
                                                  scratch deck
===================================== =========== ==============================================

The supply current splits into 98 uA for the preamplifier, 39 uA for the track tail, 131 uA for
the latch tail and 48 uA for the four inverters (averages over the same run). At 1.5 V that is
0.47 mW a comparator and 7.0 mW for 15, against 4.6 mW for preamplifiers and latches and 0.4 mW
for drivers and NANDs in the power budget of the architecture.

Stack levels
------------

The levels come from the comparator_levels bench: an operating point in track with zero input,
a transient at 20 mV input for the latch low level 0.9 ns after the latching edge, and the trip
point of a replica of the first inverter with its input tied to its output. All values are in
volts.

============================================ ============ ============ =========== ============
Node and requirement                         ss_1v35_hot  ss 1.35 V    tt          ff_1v65_cold
                                                          -40 C
============================================ ============ ============ =========== ============
preamp input drain (P1)                      1.011        0.809        1.151       1.274
gate minus Vth of MPA1                       0.423        0.323        0.530       0.634
margin, drain above gate minus Vth           0.588        0.486        0.621       0.640
latch input pair gate (P1)                   1.011        0.809        1.151       1.274
Vth + Vov + 0.15 of MLI1                     0.781        0.805        0.799       0.820
margin                                       0.230        0.004        0.353       0.454
latch low level                              0.234        0.143        0.369       0.492
first inverter trip point                    0.728        0.713        0.756       0.779
margin, trip point above low level           0.494        0.570        0.387       0.287
============================================ ============ ============ =========== ============

Vov is Vgs minus the model's Vth, so it is slightly negative where the pair runs in weak
inversion. The tightest entry is the latch input pair at ss 1.35 V and -40 C, where the track
tail node sits at 0.154 V. The pfet loads have their highest threshold there and the
preamplifier output drops to 0.81 V.

Simulated figures
-----------------

The latch_offset bench searches the trip point in ten halvings of a window of plus and minus
64 mV. Each step is a 3.9 ns transient of two clock periods. In the first period the input is
40 mV below the trial value, so the latch holds a low decision. The input steps to the trial
value during that latch phase, and the second decision is read 0.9 ns after the second falling
edge. offset_mv is therefore the trip point after a low decision, and its mean carries the
hysteresis given above. decision_ps is taken 2 mV past the found trip point, from CLK falling
through 50 % to OUTP - OUTN reaching VDD/2, which is where the falling output crosses VDD/2.
latch_low_v is the lower latch node at the sampling time, trip_v the replica's trip point and
low_margin_v their difference. The outputs carry 15 fF each, about six NAND inputs and wire.

=================== ===== =========== ============ ============ =====================
Figure              Unit  tt          ss_1v35_hot  ff_1v65_cold Limit
=================== ===== =========== ============ ============ =====================
offset_mv           mV    5.81        9.56         3.69
offset sigma, 40    mV    5.89        6.02                      at most 8.0
offset sigma, 200   mV                5.94
decision_ps         ps    299         436          232          at most 500
decision_ps, worst  ps    317         463                       of the samples
latch_low_v         V     0.369       0.242        0.505
trip_v              V     0.756       0.728        0.779
low_margin_v        V     0.387       0.487        0.274        at least 0.1
=================== ===== =========== ============ ============ =====================

The figures come from ``signoff sim CONFIG latch_offset --schematic``, where CONFIG holds the
three corners of the specification, the comparator cell and the comparator rows. That command
runs the 40 samples at ss_1v35_hot and the three nominal corners. ``--corner tt`` gives the tt
samples and ``--corner ss_1v35_hot --samples 200`` the sigma of 200. The worst decision times are
over those samples. At ss 1.35 V and -40 C (``--corner ss_1v35_hot --at temp=-40``) the bench gives
431 ps and a margin of 0.55 V. The preamplifier pair accounts for about 5.0 mV of the sigma, the
bleed sources for 2.3 mV and the loads for 1.2 mV, from the kit's mismatch coefficients, the device
areas and the small-signal gm ratios at ss_1v35_hot.

The sigma is judged on seeds 1 to 40, so it changes when the extracted netlist draws its
mismatch in another device order. Five disjoint blocks of 40 among the 200 seeds gave 5.68 to
6.38 mV.

After extraction
----------------

``signoff run signoff/frontend.toml`` runs the same deck on the netlist extracted from the layout
(Magic's capacitance extraction, 531 fF of wiring in all). The layout is one column of primitive
rows with a metal3 channel on its right, 45.9 by 179.4 um.

=================== ===== =========== ============ ============ =====================
Figure              Unit  tt          ss_1v35_hot  ff_1v65_cold Limit
=================== ===== =========== ============ ============ =====================
offset sigma, 40    mV                6.59                      at most 8.0, met
decision_ps         ps    517         764          395          at most 500, not met
low_margin_v        V                              0.293        at least 0.1, met
=================== ===== =========== ============ ============ =====================

The low margin row is judged at every corner, and ff_1v65_cold is its smallest. The decision time
is not met. The wiring puts 38 fF on each latch node and 10 fF between them, next to about 50 fF
of device capacitance, and the regeneration time grows with it. A first layout, with all rows
flush left and the two latch nets on neighbouring tracks, had 69 fF a node and 37 fF between
them and gave 797 ps at tt. Right-aligned rows, a supply track between the halves of each
differential net and wider bus spacing brought it to the figures above. The row stays in
signoff/pending. The next steps are shorter latch routes (the latch rows and the first inverters
next to each other, the tails out of the column) and a faster latch within the power budget.

Reproducing the runs
--------------------

The netlists are written from the project root. The testbench netlists carry their own copy of
the comparator, so they are written again after every change to comparator.sch.

.. code-block:: sh

   mkdir -p $HOME/.xschem build/netlist
   RC=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
   xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $RC \
       -o build/netlist -N comparator.spice xschem/comparator.sch
   for tb in tb_latch_offset tb_comparator_levels; do
       xschem -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :xschem' \
           --rcfile $RC -o build/netlist -N $tb.spice xschem/$tb.sch
   done

The schematic figures above came from a scratch configuration with the specification's corners,
the comparator cell (schematic only) and the two benches. signoff/frontend.toml now holds the same
cell and benches, so the runs are repeated with CONFIG = signoff/frontend.toml. The stack table
comes from

.. code-block:: sh

   signoff sim CONFIG comparator_levels --schematic --corner ss_1v35_hot
   signoff sim CONFIG comparator_levels --schematic --corner ss_1v35_hot --at temp=-40
   signoff sim CONFIG comparator_levels --schematic --corner tt
   signoff sim CONFIG comparator_levels --schematic --corner ff_1v65_cold

The levels bench reads device thresholds through @m probes, so it runs on the schematic only.

Run time
--------

A transient step of the search takes 0.10 to 0.19 s of one ngspice thread, and a whole
latch_offset run takes 1.5 to 2.3 s, of which about 0.3 s is netlist setup. The 43 runs of the
bench (40 samples and three corners) took 94 s of CPU, 15 s on 8 cores, so about 50 s on the
2-core CI machine. An earlier version that swept the replica inverter in 1 mV steps spent 9 s on
that sweep alone, which is why the trip point now comes from one operating point.
