Comparator
==========

Each of the 15 comparators in flash_core is a preamplifier with active-inductor loads, a
resistor-loaded latch and two inverters on each latch output. The preamplifier is an
nfet_01v8_lvt pair on a 40 uA tail. Its loads are pfets whose gates reach their drains through
a res_high_po resistor, the active inductor of Wang and Liu (section II.2, Fig. 3), and a pfet
bleed source beside each load carries three quarters of the side current. The load device then
runs in weak inversion, and the preamplifier output sits only 0.30 to 0.50 V under VDD, which
leaves room for the latch input pair at 1.35 V.

The latch has its own tail for each phase. While CLK is high, the input pair (MLI1, MLI2) draws
60 uA through MTS and MTC and the preamplifier difference builds up across the load resistors.
When CLK falls, MTS opens and MLS connects the cross-coupled pair (MLX1, MLX2) to a 160 uA tail,
which regenerates the difference. Two nfets (MEQ1, MEQ2) short the latch nodes for the first
200 ps of each track phase so that the previous decision is cleared. The driver is two inverters
on each latch node. The first is skewed towards its pfet, which pulls D up as soon as its latch
node falls, and the second towards its nfet, which then pulls the output down against 15 fF.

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
VBN   in        gate voltage of a 16/0.5 um nfet_01v8_lvt finger carrying 20 uA
VBP   in        gate voltage of an 8/0.5 um pfet_01v8_lvt carrying 20 uA, source at VDD
OUTP  out       high when INP - INN is above the trip point, valid in the latch phase
OUTN  out       complement of OUTP in the latch phase
VDD   supply    1.35 to 1.65 V
VSS   supply    ground and substrate
===== ========= ==========================================================================

In track both outputs are high. In the latch phase one of them falls. The tails mirror VBN with
fingers of 16/0.5 um at 20 uA (MTC three, MLC eight) and of 8/0.5 um at 10 uA (MPTA and MPTB two
each), and the bleeds mirror VBP at 2.5 uA a um of width. In the benches VBN and VBP come from one
16/0.5 um nfet and one 8/0.5 um pfet diode, each fed with an ideal 20 uA, so the bias block must
build its diodes from the same units. One comparator puts 208 um of nfet gate width on VBN.

Sizes
-----

A device of m units is m separate devices of width W. A device of nf fingers is one
multi-finger device of total width W on shared diffusion.

======================== ================ ===== ===== ====== ===========================================
Device                   Model            W um  L um  m / nf Function
======================== ================ ===== ===== ====== ===========================================
MPA1, MPA2               nfet_01v8_lvt    6     0.3   m 2    preamplifier input pair (INP, INN)
MPTA, MPTB               nfet_01v8_lvt    16    0.5   nf 2   preamplifier tail, 20 uA each
MPL1, MPL2               pfet_01v8_lvt    12    0.35  m 2    active-inductor loads
RPL1, RPL2               res_high_po_0p35 0.35  8     1      load gate resistors, 9.4 kohm
MPB1, MPB2               pfet_01v8_lvt    3     0.5   m 2    bleed sources, 15 uA
MLI1, MLI2               nfet_01v8_lvt    4     0.3   m 2    latch input pair
MTS                      nfet_01v8_lvt    5     0.15  m 2    track tail switch (CLK)
MTC                      nfet_01v8_lvt    48    0.5   nf 3   track tail source, 60 uA
MLX1, MLX2               nfet_01v8_lvt    5     0.3   m 2    cross-coupled pair (10/0.3 um a side)
MLS                      nfet_01v8_lvt    5     0.15  m 2    latch tail switch (CLKB)
MLC                      nfet_01v8_lvt    128   0.5   nf 8   latch tail source, 160 uA
MEQ1, MEQ2               nfet_01v8_lvt    2.5   0.15  m 2    equaliser across L1 and L2 (EQ)
RL1A, RL1B, RL2A, RL2B   res_high_po_0p35 0.35  3.45  1      latch loads, two in series, 8.8 kohm a side
MD1N1, MD1N2             nfet_01v8_lvt    1     0.15  1      first inverter, pull-down
MD1P1, MD1P2             pfet_01v8_lvt    4     0.35  nf 4   first inverter, pull-up
MD2N1, MD2N2             nfet_01v8_lvt    1     0.15  m 2    second inverter, pull-down
MD2P1, MD2P2             pfet_01v8_lvt    1     0.35  1      second inverter, pull-up
======================== ================ ===== ===== ====== ===========================================

Side 1 is INP, P1, G1, L1, Q1, D1 and OUTP, side 2 is INN, P2, G2, L2, Q2, D2 and OUTN. The cell
has 32 instances and extracts to 83 devices, 18 of them dummies. The latch_offset bench probes L1
and L2. signoff gives the extracted nets their schematic names, so this works on the layout
without labels, but under a planted layout fault only nets labelled in the top cell can be probed.

The schematic (xschem/comparator.sch) draws the preamplifier, the latch and the drivers side by
side, each stage mirrored about its own centre line with side 1 on the left.

From the first comparator to this one
-------------------------------------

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
this comparator (preamplifier loads 12 um wide, see Stack levels)     446 ps
===================================================================== ==========

The cross-coupled pair at 10/0.3 um a side is smaller than the 16/0.38 um of the first cut, so
it regenerates with more current density on less capacitance. Its offset share is inside the
comparator_offset row below.

Layout
------

The block composer draws the comparator from the floorplan in its recipe
(citadel_flash/blocks/cells.py), bottom to top:

==== ========================================================================================
Tier Groups, left to right (one guard ring each, or shared where listed together)
==== ========================================================================================
1    tails MTC and MLC, with the switches MTS and MLS in the same ring
2    latch input pair MLI
3    side 1 drivers (nfets below pfets), cross-coupled pair MLX, side 2 drivers, mirrored
4    latch loads of side 1, equaliser MEQ1 and MEQ2, latch loads of side 2, in one ring
5    preamplifier tail MPTA, input pair MPA, preamplifier tail MPTB, mirrored
6    gate resistor RPL1, loads MPL, gate resistor RPL2, mirrored
7    bleed sources MPB
==== ========================================================================================

Every group that holds a differential net is either centred on the cell's axis or has a mirrored
twin on the other side, so each net of side 1 has a twin of side 2 routed as its mirror image.
Inside a common-centroid row the two nets cannot be mirrors (ABBA maps A onto A), so each group is
tapped from both ends, and both buses of a side span the whole row. The composer refuses a cell
whose twin nets differ by more than 2 um on any routing layer, and the comparator's differ by
1.5 um of metal3, which is one bus pitch on each of three risers. L1, L2, D1, D2, OUTP and OUTN
are routed first, and every other net keeps 2.5 um clear of them where it can. VDD, VSS, VBN,
VBP, CLK, CLKB and EQ run on spines beside the cell, one on each side, so that the supplies and
the bias pass both halves alike.

The cell is 29.9 by 95.6 um. The extracted wiring on the latch nodes is 19.5 fF on L1 and 20.1 fF
on L2 (of which 4.2 fF between them, 7.8 and 7.4 fF to VSS and about 2.4 and 3.4 fF to the latch
tail TL), 5.5 fF on D1 and D2 and 3.1 fF on OUTP and OUTN. About a third of the latch-node figure
comes from the devices' own contact stripes and buses (an extracted cross-coupled pair alone of
5/0.38 um units carries 7.4 fF on each drain). P1 carries 33.1 fF and P2 29.2 fF. The two routes
have the same length, and the 3.9 fF difference is coupling to the supply and bias jogs near the
preamplifier, which is not mirrored yet.

Bias and power
--------------

=================================== ============ ============================================
Figure                              Value        Run
=================================== ============ ============================================
preamplifier gain, tt               3.68         comparator_levels, tt
preamplifier gain, ss_1v35_hot      3.33         comparator_levels, ss_1v35_hot
preamplifier gain, ss 1.35 V -40 C  5.81         comparator_levels, ss_1v35_hot at -40 C
preamplifier gain, ff_1v65_cold     4.06         comparator_levels, ff_1v65_cold
load and bleed current, one side    4.9 / 14.7   comparator_levels, tt (uA)
input capacitance, one input        20.2 fF      AC at 100 MHz in track, tt, scratch deck
supply current, schematic           231.9 uA     comparator_supply, tt, schematic
supply current, extracted           245.3 uA     comparator_supply row, signoff run
=================================== ============ ============================================

On the schematic the supply current splits into 39.6 uA for the preamplifier, 37.0 uA for the
track tail, 101.5 uA for the latch tail and 53.5 uA for the four inverters, of which about 11 uA
charges the 15 fF on the output that falls each period (averages over the comparator_supply run
with device current probes, scratch deck). The input capacitance grew from 13.4 to 20.2 fF with
the wider input pair, which the amplifier outputs and the hold capacitance must carry. The power
of 15 comparators is in the power note.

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
preamp input drain (P1)                      1.050        0.850        1.193       1.313
gate minus Vth of MPA1                       0.418        0.323        0.527       0.632
margin, drain above gate minus Vth           0.632        0.527        0.665       0.681
latch input pair gate (P1)                   1.050        0.850        1.193       1.313
Vth + Vov + 0.15 of MLI1                     0.824        0.839        0.837       0.854
margin                                       0.226        0.011        0.355       0.459
latch low level                              0.254        0.149        0.384       0.503
first inverter trip point                    0.788        0.750        0.820       0.854
margin, trip point above low level           0.534        0.601        0.436       0.351
============================================ ============ ============ =========== ============

Vov is Vgs minus the model's Vth, so it is slightly negative where the pair runs in weak
inversion. The tightest entry is still the latch input pair at ss 1.35 V and -40 C. With the
loads at 7.5 um it was 7 mV short there, and the 12 um loads lower their gate voltage enough to
give 11 mV.

Simulated figures
-----------------

The latch_offset bench searches the trip point in ten halvings of a window of plus and minus
64 mV. Each step is a 3.9 ns transient of two clock periods. In the first period the input is
40 mV below the trial value, so the latch holds a low decision. The input steps to the trial
value during that latch phase, and the second decision is read 0.9 ns after the second falling
edge. offset_mv is therefore the trip point after a low decision, and its mean carries the
hysteresis. decision_ps is taken 2 mV past the found trip point, from CLK falling through 50 % to
OUTP - OUTN reaching VDD/2. latch_low_v is the lower latch node at the sampling time, trip_v the
replica's trip point and low_margin_v their difference. The outputs carry 15 fF each, about six
NAND inputs and wire.

The comparator_supply bench clocks the comparator at 500 MHz for 20 ns with a held input of
plus and minus 50 mV that changes sign at the start of every track phase, checks that the
decision alternates in all nine latch phases after the first, and only then prints the average
current from the comparator's own VDD source over the last eight periods. The bias diodes sit on
a source of their own.

On the schematic (``signoff sim signoff/frontend.toml latch_offset --schematic``):

=================== ===== =========== ============ ============ =====================
Figure              Unit  tt          ss_1v35_hot  ff_1v65_cold Limit
=================== ===== =========== ============ ============ =====================
offset_mv           mV    4.56        6.56         3.31
offset sigma, 40    mV                5.94                      at most 8.0
decision_ps         ps    202         288          159          at most 500
decision_ps, worst  ps                306                       of the 40 samples
latch_low_v         V     0.397       0.262        0.525
trip_v              V     0.820       0.788        0.854
low_margin_v        V     0.423       0.526        0.329        at least 0.1
=================== ===== =========== ============ ============ =====================

After extraction
----------------

``signoff run signoff/frontend.toml`` runs the benches on the netlist extracted from the layout
(286 fF of wiring in all).

=================== ===== =========== ============ ============ =====================
Figure              Unit  tt          ss_1v35_hot  ff_1v65_cold Limit
=================== ===== =========== ============ ============ =====================
offset sigma, 40    mV                5.29                      at most 8.0, met
offset_mv           mV    8.06        11.44        6.44
decision_ps         ps    302         446          224          at most 500, met
low_margin_v        V     0.417       0.511        0.325        at least 0.1, met
supply current      uA    245.3                                 at most 250, met
area                um2   2896                                  at most 3000, met
=================== ===== =========== ============ ============ =====================

The decision time rises by 100 ps at tt and 158 ps at ss_1v35_hot from the schematic, and the
hysteresis by about 4 mV, because the latch nodes reset more slowly with their wiring. The
decision row holds 54 ps of margin at ss_1v35_hot and the supply row 4.7 uA.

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
