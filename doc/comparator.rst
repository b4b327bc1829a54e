Comparator
==========

Each of the 15 comparators in flash_core is a preamplifier with active-inductor loads, a
resistor-loaded latch and two inverters on each latch output. The preamplifier is an
nfet_01v8_lvt pair on a 40 uA tail. Its loads are pfets whose gates reach their drains through
a res_high_po resistor, the active inductor of Wang and Liu (section II.2, Fig. 3), and a pfet
bleed source beside each load carries half of the side current. The load device then runs in
weak inversion, and the preamplifier output sits only 0.34 to 0.55 V under VDD, which leaves room
for the latch input pair at 1.35 V.

The latch has its own tail for each phase. While CLK is high, the input pair (MLI1, MLI2) draws
40 uA through MTS and MTC and the preamplifier difference builds up across the load resistors.
When CLK falls, MTS opens and MLS connects the cross-coupled pair (MLX1, MLX2) to a 200 uA tail,
which regenerates the difference. For the first 300 ps of each track phase EQB is low. Two pfets
(MEQ1, MEQ2) then short the latch nodes and two more (MPR1, MPR2) pull both to VDD, so the latch
nodes start every track phase from the same state. The preamplifier is not reset and keeps part of
the previous decision (section Memory and the crossings). Two nfets (MN1, MN2) with their gates on
the opposite preamplifier output cancel the charge that the latch input pair kicks back into the
preamplifier when its latch node jumps. The driver is two inverters on each latch node. The first
is skewed towards its pfet, which pulls D up as soon as its latch node falls, and the second
towards its nfet, which then pulls the output down against 15 fF.

Ports
-----

===== ========= ==========================================================================
Port  Direction Use
===== ========= ==========================================================================
INP   in        positive input, common mode near VDD - 0.34 V
INN   in        negative input
CLK   in        high: track (MTS on); falling edge latches
CLKB  in        complement of CLK (MLS on while CLK is low)
EQB   in        equalising pulse at the start of track, active low. It must reach every comparator
                pin with a flat top of at least 300 ps at every corner, the pulse of every bench
                and figure in this note.
VBN   in        gate voltage of a 16/0.5 um nfet_01v8_lvt finger carrying 20 uA
VBP   in        gate voltage of an 8/0.5 um pfet_01v8_lvt carrying 20 uA, source at VDD
OUTP  out       high when INP - INN is above the trip point. The bubble logic must read it at the
                end of the latch phase, 0.9 ns after the CLK fall as the benches do, and not
                earlier.
OUTN  out       complement of OUTP in the latch phase, read at the same time as OUTP
VDD   supply    1.35 to 1.65 V
VSS   supply    ground and substrate
===== ========= ==========================================================================

In track both outputs are high. In the latch phase one of them falls. The tails mirror VBN with
fingers of 16/0.5 um at 20 uA (MTC two, MLC ten) and of 8/0.5 um at 10 uA (MPTA and MPTB two
each), and the bleeds mirror VBP at 2.5 uA a um of width. In the benches VBN and VBP come from one
16/0.5 um nfet and one 8/0.5 um pfet diode, each fed with an ideal 20 uA, so the bias block must
build its diodes from the same units. One comparator puts 224 um of nfet gate width on VBN.

Sizes
-----

A device of m units is m separate devices of width W. A device of nf fingers is one
multi-finger device of total width W on shared diffusion.

======================== ================ ===== ===== ====== ===========================================
Device                   Model            W um  L um  m / nf Function
======================== ================ ===== ===== ====== ===========================================
MPA1, MPA2               nfet_01v8_lvt    5     0.3   m 2    preamplifier input pair (INP, INN)
MPTA, MPTB               nfet_01v8_lvt    16    0.5   nf 2   preamplifier tail, 20 uA each
MPL1, MPL2               pfet_01v8_lvt    12    0.35  m 2    active-inductor loads
RPL1, RPL2               res_high_po_0p35 0.35  8     1      load gate resistors, 9.4 kohm
MPB1, MPB2               pfet_01v8_lvt    2     0.5   m 2    bleed sources, 10 uA
MLI1, MLI2               nfet_01v8_lvt    6     0.3   m 2    latch input pair
MN1, MN2                 nfet_01v8_lvt    5     0.3   1      kickback cancellation, gate on P2 (P1), source and drain on L1 (L2)
MTS                      nfet_01v8_lvt    5     0.15  m 2    track tail switch (CLK)
MTC                      nfet_01v8_lvt    32    0.5   nf 2   track tail source, 40 uA
MLX1, MLX2               nfet_01v8_lvt    5     0.15  m 2    cross-coupled pair (10/0.15 um a side)
MLS                      nfet_01v8_lvt    5     0.15  m 2    latch tail switch (CLKB)
MLC                      nfet_01v8_lvt    160   0.5   nf 10  latch tail source, 200 uA
MEQ1, MEQ2               pfet_01v8_lvt    5     0.35  1      equaliser across L1 and L2 (EQB)
MPR1, MPR2               pfet_01v8_lvt    3     0.35  1      latch node precharge to VDD (EQB)
RL1A, RL1B, RL2A, RL2B   res_high_po_0p35 0.35  2.95  1      latch loads, two in series, 7.5 kohm a side
MD1N1, MD1N2             nfet_01v8_lvt    1     0.15  1      first inverter, pull-down
MD1P1, MD1P2             pfet_01v8_lvt    4     0.35  nf 4   first inverter, pull-up
MD2N1, MD2N2             nfet_01v8_lvt    1     0.15  m 2    second inverter, pull-down
MD2P1, MD2P2             pfet_01v8_lvt    1     0.35  1      second inverter, pull-up
======================== ================ ===== ===== ====== ===========================================

Side 1 is INP, P1, G1, L1, Q1, D1 and OUTP, side 2 is INN, P2, G2, L2, Q2, D2 and OUTN. The cell
has 36 instances and extracts to 86 devices, 18 of them dummies. The latch_offset bench probes L1
and L2. signoff gives the extracted nets their schematic names, so this works on the layout
without labels, but under a planted layout fault only nets labelled in the top cell can be probed.

The schematic (xschem/comparator.sch) draws the preamplifier, the latch and the drivers side by
side, each stage mirrored about its own centre line with side 1 on the left. The precharge pair
sits between the latch loads and the kickback cancellation beside the latch input pair, joined by
net labels.

The input pair shrank from 2 x 6 um to 2 x 5 um a side in the amplifier repair, because two
comparator inputs are about a third of each amplifier output's load (Interpolating amplifier,
section Bandwidth and offset). An AC run of the schematic comparator in track at tt, with its inputs
0.30 V under VDD and driven in antiphase (scratch deck, not committed), gives 24.5 fF an input at
100 MHz and 19.5 fF at 1 GHz, against 29.5 and 23.2 fF with the 6 um units. The Miller part falls
with frequency as the preamplifier's gain does. The offset sigma after extraction rose from 5.42 to
5.77 mV and the decision at ss_1v35_hot from 485 to 493 ps. The comparator's rows and its crossing
study were run again (sections After extraction and Memory and the crossings).

From the first comparator to the compact one
--------------------------------------------

The first signed-off comparator drew 313 uA at tt, extracted to 177 devices on 8283 um2, and its
decision took 764 ps at ss_1v35_hot after extraction. Its supply current split into 98 uA for the
preamplifier, 39 uA for the track tail, 131 uA for the latch tail and 48 uA for the four inverters.

We looked at the inverters first. With the first inverter shrunk to 0.5/2 um and the second to
1/1 um, the schematic drew 298 uA and decided in 394 ps at ss_1v35_hot. The waveforms show where
the inverter current goes. A latch node rests between the rails twice each period, after the
equaliser lets go in track (the former loser climbs through the trip point over about 300 ps) and
in the latch phase (the winner dips when the latch tail switches on and recovers through its load
resistor). That current is set by the latch's own time constants, so the inverters can only be
made smaller, and smaller inverters made the decision at ss_1v35_hot very sensitive to the
capacitance on D1 and D2. After extraction the decision there moved by about 27 ps for each fF on
D, against about 7 ps for each fF on L1 and L2 (an earlier extraction of this layout, simulated
again with each class of wiring capacitance removed in turn). The first inverter's pfet therefore grew back to 4 um, and
the drivers now draw 54 uA in the schematic.

The current came from elsewhere. The latch tail went from 200 to 160 uA with the load resistors
raised from 7.2 to 8.8 kohm, so the swing IR stays at 1.4 V and the low level stays under the
trip point at ff_1v65_cold. The preamplifier went from 100 to 40 uA with its input pair
widened from four 2/0.3 um units a side to two 6/0.3 um units, which keeps its share of the
offset, and with the tails in fingers of 16/0.5 um on shared diffusion the tail nodes carry less
junction capacitance to charge each period. Cutting the track tail to 40 uA instead gave 227 uA
but raised the hysteresis at ss_1v35_hot from 11 to 19 mV, so it stayed at 60 uA.

The decision time took five attempts, each after extraction at ss_1v35_hot:

===================================================================== ==========
Layout and sizes                                                      Decision
===================================================================== ==========
first comparator, one column of rows with a metal3 channel            764 ps
two-dimensional floorplan, latch devices beside each other            579 ps
first inverter pfet 3 to 4 um, other nets kept clear of L, D and OUT  498 ps
cross-coupled pair at 0.3 um instead of 0.38 um                       451 ps
compact comparator, preamplifier loads 12 um wide                     446 ps
===================================================================== ==========

The cross-coupled pair at 10/0.3 um a side is smaller than the 16/0.38 um of the first cut, so
it regenerates with more current density on less capacitance. The repair for the crossings
(section Memory and the crossings) changed the bleeds, both latch tails, the latch input pair,
the cross pair and the equaliser again.

Layout
------

The block composer draws the comparator from the floorplan in its recipe
(citadel_flash/blocks/cells.py), bottom to top:

==== ========================================================================================
Tier Groups, left to right (one guard ring each, or shared where listed together)
==== ========================================================================================
1    tails MTC and MLC, with the switches MTS and MLS in the same ring
2    kickback cancellation MN1, latch input pair MLI and MN2, in one ring
3    side 1 drivers (pfets below nfets), cross-coupled pair MLX, side 2 drivers, mirrored
4    latch loads of side 1, precharge MPR1 with the equaliser MEQ1 and MEQ2 and precharge MPR2 in
     one n-well ring, latch loads of side 2
5    preamplifier tail MPTA, input pair MPA, preamplifier tail MPTB, mirrored
6    gate resistor RPL1, loads MPL, gate resistor RPL2, mirrored
7    bleed sources MPB
==== ========================================================================================

Every group that holds a differential net is either centred on the cell's axis or has a mirrored
twin on the other side, so each net of side 1 has a twin of side 2 routed as its mirror image.
Inside a common-centroid row the two nets cannot be mirrors (ABBA maps A onto A), so each group is
tapped from both ends, and both buses of a side span the whole row. The composer refuses a cell
whose twin nets differ by more than 2 um on any routing layer, and the comparator's differ by
1.7 um of metal3. L1, L2, D1, D2, OUTP and OUTN are routed first, and every other net keeps 2.5 um
clear of them where it can. VDD, VSS, VBN, VBP, CLK, CLKB and EQB run on spines beside the cell,
one on each side, so that the supplies, the bias and the clocks pass both halves alike.

The driver stacks put their pfets at the bottom of tier 3. With the pfets on top, their n-wells
met the equaliser's n-well corner to corner 1.0 um apart, under the 1.27 um well spacing, with a
p-tap ring in the corner between them. The composer bridges two n-wells that come that close
corner to corner, and it refuses the bridge where a p-tap ring group lies within 0.3 um of it.

The cell is 29.0 by 97.3 um (2823 um2). The extracted wiring on the latch nodes is 25.3 fF on L1
and 25.2 fF on L2, 5.6 fF on D1 and D2, 36.2 fF on P1 and 33.9 fF on P2, and 327 fF in the whole
cell. The precharge and kickback devices added about 6 fF to each latch node. Magic reports each
kickback device, whose source and drain are both on its latch node, with a source area of
8.7 um2, which is the whole diffusion area of that node counted a second time (the drains of the
latch input and cross-coupled units on the node are listed with their own areas as well). The
extracted netlist therefore carries about 7.5 um2 of extra junction on each latch node, and the
decision times after extraction below include it.

Bias and power
--------------

=================================== ============ ============================================
Figure                              Value        Run
=================================== ============ ============================================
preamplifier gain, tt               2.47         comparator_levels, tt
preamplifier gain, ss_1v35_hot      2.28         comparator_levels, ss_1v35_hot
preamplifier gain, ss 1.35 V -40 C  2.92         comparator_levels, ss_1v35_hot at -40 C
preamplifier gain, ff_1v65_cold     2.64         comparator_levels, ff_1v65_cold
load and bleed current, one side    8.7 / 10.9   comparator_levels, tt (uA)
load current at ss 1.35 V -40 C     6.7 uA       comparator_levels, ss_1v35_hot at -40 C
supply current, schematic           220.5 uA     comparator_supply, tt, schematic
supply current, extracted           238.4 uA     comparator_supply row, signoff run
=================================== ============ ============================================

The track tail draws its 40 uA only while CLK is high and the latch tail its 200 uA only while CLK
is low, so together they cost 120 uA on average. The input capacitance is given in section Sizes.
The power of 15 comparators is in the power note.

Stack levels
------------

The levels come from the comparator_levels bench on the schematic, with the 2 x 5 um input pair
and the input 0.34 V under VDD: an operating point in track with zero input, a transient at 20 mV input for the latch low level 0.9 ns after the latching
edge, and the trip point of a replica of the first inverter with its input tied to its output.
All values are in volts.

============================================ ============ ============ =========== ============
Node and requirement                         ss_1v35_hot  ss 1.35 V    tt          ff_1v65_cold
                                                          -40 C
============================================ ============ ============ =========== ============
preamp input drain (P1)                      1.014        0.806        1.159       1.284
gate minus Vth of MPA1                       0.415        0.323        0.525       0.633
margin, drain above gate minus Vth           0.600        0.482        0.634       0.651
latch input pair gate (P1)                   1.014        0.806        1.159       1.284
Vth + Vov + 0.15 of MLI1                     0.770        0.796        0.790       0.814
margin                                       0.244        0.010        0.369       0.470
latch low level                              0.260        0.108        0.381       0.470
first inverter trip point                    0.788        0.750        0.820       0.854
margin, trip point above low level           0.528        0.642        0.439       0.384
============================================ ============ ============ =========== ============

Vov is Vgs minus the model's Vth, so it is slightly negative where the pair runs in weak
inversion. The tightest entry is still the latch input pair at ss 1.35 V and -40 C, met by 10 mV.
The bleeds now carry 10 uA instead of 15 uA, which doubles the load current at ss 1.35 V -40 C
(6.7 against 2.8 uA) and lowers P1 by 45 mV there. The latch input pair grew from 4 to 6 um
units and its tail fell from 60 to 40 uA, which lowers its gate-source voltage by about as much.

Simulated figures
-----------------

The latch_offset bench searches the trip point in ten halvings of a window of plus and minus
64 mV. Each step is a 3.9 ns transient of two clock periods. In the first period the input is
40 mV below the trial value, so the latch holds a low decision. The input steps to the trial
value during that latch phase, and the second decision is read 0.9 ns after the second falling
edge. offset_mv is therefore the trip point after a low decision. decision_ps is taken 2 mV past
the found trip point, from CLK falling through 50 % to OUTP - OUTN reaching VDD/2. latch_low_v is
the lower latch node at the sampling time, trip_v the replica's trip point and low_margin_v their
difference. The outputs carry 15 fF each, about six NAND inputs and wire.

The comparator_memory bench runs the same search twice, once after a low decision and once after a
high one (the input 40 mV above the trial value in the first period). memory_mv is half the
difference of the two trip points, positive when the trip point moves toward the previous
decision. The mismatch offset cancels in it. Its search after a low decision is the latch_offset search, and in
the sign-off run its after_low_mv equals latch_offset's offset_mv at all three corners (-3.06,
0.94 and -2.06 mV), which checks that the two benches step the input the same way.

The comparator_supply bench clocks the comparator at 500 MHz for 20 ns with a held input of 400 mV
and then of 50 mV that changes sign at the start of every track phase. toggles is 1 only when the
decision alternates in all nine latch phases after the first in both runs. track_margin_v is the
lower of OUTP and OUTN 50 ps before each latching edge, less the trip point of a bubble NAND
replica (two nfets of 1/0.15 um in series, two pfets of 1/0.35 um in parallel, both inputs on the
output). The bubble cell must keep its own trip point at or under the replica's. The average
current from the comparator's own VDD source over the last eight periods of the 50 mV run is
printed only when the decision toggled. The bias diodes sit on a source of their own.

On the schematic (``signoff sim build/crossings/crossings.toml BENCH --schematic``, the study's
configuration, which holds the project's benches and corners):

=================== ===== =========== ============ ============ =====================
Figure              Unit  tt          ss_1v35_hot  ff_1v65_cold Limit
=================== ===== =========== ============ ============ =====================
offset_mv           mV    -1.69       -2.56        -0.81
offset sigma, 40    mV                5.96                      at most 8.0
decision_ps         ps    193         283          137          at most 500
decision_ps, worst  ps                292                       of the 40 samples
latch_low_v         V     0.394       0.242        0.497
trip_v              V     0.820       0.788        0.854
low_margin_v        V     0.426       0.546        0.357        at least 0.1
memory_mv           mV    -1.69       -2.56        -0.81        -5 to 5
track_margin_v      V     0.657       0.491        0.778        at least 0.1
supply current      uA    220.5                                 at most 250
=================== ===== =========== ============ ============ =====================

After extraction
----------------

``signoff run signoff/frontend.toml`` runs the benches on the netlist extracted from the layout.
The rows ending in _1v35 run each corner's process and passives again at 1.35 V, at -40 and at
85 C.

==================== ===== =========== ============ ============ =====================
Figure               Unit  tt          ss_1v35_hot  ff_1v65_cold Limit
==================== ===== =========== ============ ============ =====================
offset sigma, 40     mV                5.77                      at most 8.0, met
offset_mv            mV    -2.94       0.69         -2.06
decision_ps          ps    342         493          257          at most 500, met
low_margin_v         V     0.471       0.554        0.375        at least 0.1, met
memory_mv            mV    -2.50       1.25         -1.75        -5 to 5, met
toggles                    1           1            1            at least 1, met
track_margin_v       V     0.647       0.385        0.778        at least 0.1, met
supply current       uA    238.4                                 at most 250, met
area                 um2   2823                                  at most 3000, met
decision_ps, -40 C   ps    377         470          316          at most 500, met
decision_ps, 85 C    ps    402         493          351          at most 500, met
memory_mv, -40 C     mV    0.75        2.69         -0.44        -5 to 5, met
memory_mv, 85 C      mV    -1.00       1.25         -1.00        -5 to 5, met
track margin, -40 C  V     0.561       0.492        0.582        at least 0.1, met
track margin, 85 C   V     0.492       0.385        0.541        at least 0.1, met
decision_ps, 0.20 V  ps    344         494          257          at most 500, met
decision_ps, 0.42 V  ps    344         492          256          at most 500, met
memory_mv, 0.20 V    mV    -2.63       1.00         -1.69        -5 to 5, met
memory_mv, 0.42 V    mV    -2.50       1.50         -1.75        -5 to 5, met
==================== ===== =========== ============ ============ =====================

The six lines after the area are at 1.35 V, and the toggle row holds there too. The last four run
the comparator with its input common mode 0.20 and 0.42 V under VDD instead of 0.34 V (rows
comparator_decision_cm and comparator_memory_cm), the range inside which the amplifier rows hold
the amplifiers' output level. The comparator barely notices its input common mode over this range,
because its preamplifier has a tail current source. The memory rows run without
mismatch. Over the 40 mismatch samples at ss_1v35_hot (``signoff sim build/crossings/crossings.toml
comparator_memory --corner ss_1v35_hot --samples 40``) the memory lies between 0.50 and 2.75 mV. The decision row holds 15 ps
of margin at ss_1v35_hot, the tightest of all the comparator's rows, and the supply row 8.0 uA.
The decision time rises by about 150 ps at tt and 200 ps at ss_1v35_hot from the schematic, because
of the wiring on the latch nodes and the junction that Magic counts twice (section Layout).

Memory and the crossings
------------------------

The previous comparator was signed off at the three CI corners but stopped toggling at
ss 1.35 V -40 C and at ss with low passives, decided in 629 and 835 ps at ff and fs 1.35 V 85 C,
and held its previous decision by 20 mV at ss 1.35 V -40 C and 8.8 mV at tt. We traced this on
its extracted netlist with scratch decks that added the candidate devices as ideal elements.
Four things kept the previous decision.

1. The nfet equaliser barely conducted. Its gate at VDD sees a latch common mode near VDD - 0.3 V,
   so at 1.35 V it turned off once the low node had risen to about VDD - Vth, and 0.2 to 0.35 V of
   the previous decision was left when EQ fell.
2. In track the cross-coupled pair sat on a floating tail node that the latch phase had left at
   0.15 V. The pair kept drawing current from the latch nodes until that node had charged up, and
   so kept regenerating the old decision through most of the track phase.
3. With the bleeds at 15 uA the load device carried 2.8 uA at ss 1.35 V -40 C. A 40 mV input then
   cut one load off, the preamplifier output swung by 390 mV and recovered with a time constant
   of about 2 ns.
4. When the equaliser lifted the low latch node, the latch input pair on that side, deep in
   triode, coupled the jump into its preamplifier output. That kick has the sign of the previous
   decision and decays with the preamplifier.

The repair answers each of them. The equaliser is made of pfets on EQB, which conduct best near
VDD, and the precharge pfets pull both latch nodes to VDD, so the cross pair sees both gates high
and charges its own tail symmetrically during EQB. The bleeds carry 10 uA, so the load carries
6.7 uA at ss 1.35 V -40 C. MN1 and MN2 couple each latch node into the opposite preamplifier
output as the input pair couples it into its own. EQB is 300 ps wide. With the kickback devices at 4 um on
the scratch decks, widening it from 250 to 300 ps took the memory at ss_1v35_hot from 6.0 to
2.9 mV. A precharge of the cross
pair's tail to VDD for the whole track phase also removed the memory, but cost 150 to 190 ps of
decision, and a resistor between P1 and P2 sped up the preamplifier but lowered its gain and
cost 50 to 110 ps, so neither was kept. The decision time came back from the cross pair at
0.15 um and the latch tail at 200 uA, paid for by the track tail at 40 uA, so the supply current
fell from 245.3 to 242.0 uA.

The new devices put capacitance on the latch nodes, and the latch's track pole must not slow
down, because the amplifier repair budgets the settling of the chain through it. The loads went
from 8.8 to 7.5 kohm to pay for it. We measured the pole in two ways on the extracted netlists of
the previous comparator and of this one: the time constant of the latch-node impedance, with a
differential current driven into L1 and L2 in a scratch copy of each netlist, and the lag of the
latch behind the preamplifier after a 1 mV input step in track (studies/comparator_latch_lag.spice,
63 % points of L1 - L2 and P1 - P2). In ps, at tt, ss_1v35_hot and ff_1v65_cold:

============================================ ================== ================== ==================
Figure                                       previous           this comparator    this comparator,
                                                                                   junction once
============================================ ================== ================== ==================
latch-node time constant                     586 / 681 / 495    611 / 727 / 501    551 / 646 / 459
latch lag behind the preamplifier            612 / 719 / 510    685 / 806 / 566    623 / 724 / 523
latch 95 % after the input step              3205 / 3544 / 2810 2635 / 3001 / 2238
============================================ ================== ================== ==================

The last column corrects the double-counted junction of the kickback devices (section Layout) to
the area Magic gives one device. Counted once, the latch-node time constant is 6 to 7 % shorter
than before and the lag within 2.5 % of it. In the netlist that the sign-off simulates, the time
constant is 1 to 7 % and the lag 10 to 12 % longer than before, which stays a listed miss against
the pole. The latch as a whole settles earlier after an input step, because the preamplifier is
faster. Loads of 7.2 kohm gave a time constant shorter than before even in the sign-off netlist,
but raised the offset sigma of the comparator_offset row from 5.42 to 6.57 mV (3.3 mV at the flash
input, beyond the 3 mV that the offset budget leaves the comparator beside the amplifiers), so the
loads stayed at 7.5 kohm.

``make crossings`` runs the benches of the comparator and of the amplifier array at the crossings
that CI does not reach, on the extracted netlists, and writes build/crossings/table.rst. The table
below is the comparator's part of that file from the run of the amplifier repair, with the 2 x 5 um
input pair. The amplifier's and the array's parts are in their own notes. The memory rows and this
study run without mismatch. Each figure is judged against the project's own rows that hold it at
every corner (signoff/frontend.toml), so a row and the study cannot drift apart. The least toggling
input comes from a study deck that lowers the held input from 50 mV in steps while the decision
still alternates. 5 mV is the smallest it tries.

====================================================== ============= ==================== =================== ============= ============== ============= ===========
figure                                                 limit         ss_1v35_cold_rc_high ff_1v35_hot_rc_high ss_1v5_rc_low ff_1v5_rc_high fs_1v35_hot   sf_1v35_hot
====================================================== ============= ==================== =================== ============= ============== ============= ===========
decision alternates every cycle (400 and 50 mV)        at least 1    1                    1                   1             1              1             1
least held input that toggles, mV                                    5                    5                   5             5              5             5
decision, ps                                           at most 500   469.7                328.4               427.3         282.9          413.5         402.3
low margin, V                                          at least 0.1  0.5986               0.3495              0.5066        0.3493         0.486         0.4522
memory, mV                                             -5 to 5       2.688                -1.688              -0.25         -3.188         0             -0.6875
outputs in track above the bubble gate's trip point, V at least 0.1  0.4921               0.5383              0.6187        0.6652         0.4172        0.543
supply current, uA                                                   193.3                245.1               232.5         253.5          240.4         218.6
latch behind the preamplifier after a step, 63 %, ps                 767                  751.6               611.7         729.8          721.8         686.2
====================================================== ============= ==================== =================== ============= ============== ============= ===========

Every crossing meets every limit. The same study deck run at the CI corners on the 2 x 5 um pair
gives a least toggling input of 5 mV at tt and ff_1v65_cold and 12 mV at ss_1v35_hot, as it did with
the 6 um pair (``signoff sim build/crossings/crossings.toml least_toggle --corner ss_1v35_hot
--samples 0``). A held input of 10 mV that changes sign at the start of track is therefore not
decided every cycle at ss_1v35_hot. That case is the settling of the preamplifier from the previous
sample, which the chain bench of the amplifier measures for the whole chain, and it stays a listed
miss here.

The chain bench (Testbenches, section Settling of the amplifier into its comparators) drives this
comparator from an amplifier whose held input moves from full scale to near the threshold. After
extraction the threshold moves by 15.2 to 26.2 mV at the CI corners, against 12.5 mV, and most of it
is kept in this comparator's preamplifier, which recovers slowly from its own decision. A reset of
the preamplifier during EQB cleared it but raised the offset sigma and the memory past their rows,
so the comparator was left as it is and the chain row stands in the pending list. The EQB pulse of
the benches is the parameter ``eqw`` (300 ps) of the latch_offset, comparator_memory and
comparator_supply decks.

On the schematic, the comparator_supply bench does not toggle at ff 1.35 V 85 C with R/C high
(``signoff sim build/crossings/crossings.toml comparator_supply --schematic``). In the first latch
phases of both runs the rising output reaches only 0.64 to 0.75 V at the sampling time, under the
VDD/2 of 0.675 V, and it climbs over about ten periods to 1.25 V. The 6 um pair passed there by
10 mV (0.685 V in the first phase). The extracted comparator, which the sign-off and the crossing
study simulate, reaches 1.37 V in every phase at the same crossing. We have not found why the
schematic is slower here than the layout, and the case is a listed miss.

Reproducing the runs
--------------------

The netlists are written from the project root with ``make netlists``. The testbench netlists
carry their own copy of the comparator, so they are written again after every change to
comparator.sch. The stack table comes from

.. code-block:: sh

   signoff sim signoff/frontend.toml comparator_levels --schematic --corner ss_1v35_hot
   signoff sim signoff/frontend.toml comparator_levels --schematic --corner ss_1v35_hot --at temp=-40
   signoff sim signoff/frontend.toml comparator_levels --schematic --corner tt
   signoff sim signoff/frontend.toml comparator_levels --schematic --corner ff_1v65_cold

The levels bench reads device thresholds through @m probes, so it runs on the schematic only.

Run time
--------

The cost note gives the time of a comparator run on one ngspice thread and of the whole CI held
to two cores.
