Interpolating amplifier array
=============================

interp_array holds the ten interpolating amplifiers of the flash core and the resistor network that
joins their outputs. Amplifier XAi has k = 2i - 9, so XA0 (k = -9) is on the left of the schematic
and XA9 (k = 9) on the right. Each one compares INP and INN with its own pair of ladder taps,
REFP = VCM + k x 25 mV and REFN = VCM - k x 25 mV, and its output crosses zero at k x 50 mV
(Interpolating amplifier). XA1 reads T8 and T1, XA8 reads T1 and T8, and the end dummies XA0 and XA9
read VREFN and VREFP.

On each side, two equal resistors in series join the outputs of every pair of neighbours (RPAi and
RPBi on the P side and RNAi and RNBi on the N side, between amplifiers i and i + 1). Their midpoint
crosses zero halfway between the two amplifiers. The eight inner amplifiers and the seven midpoints
between them give the 15 thresholds at (j - 8) x 50 mV, and comparator j reads OPj and ONj. Odd j are
amplifier outputs (OP01 is OUTP of XA1) and even j are midpoints. The dummy outputs (DLP, DLN, DHP
and DHN) and the midpoints next to them (M00P, M00N, M16P and M16N) stay inside the cell, because
the dummies only load the ends of the network.

Every network resistor is one res_high_po_2p85 unit 12.3 um long (about 1.54 kohm), the same unit as
the amplifier's load, so 2 Ri / R_L = 2 (section Choice of the ratio). The cell has 216 devices in
the schematic, 18 in each amplifier and 36 in the network.

Ports
-----

============== ========= ====================================================================
Port           Direction Use
============== ========= ====================================================================
INP, INN       in        held input, VCM plus and minus vd/2
VREFP          in        VCM + 225 mV (1.225 V), REFN of XA0 and REFP of XA9
T1 to T8       in        ladder taps, VCM + 175 mV down to VCM - 175 mV
VREFN          in        VCM - 225 mV (0.775 V), REFP of XA0 and REFN of XA9
VBA            in        bias of the ten amplifier diodes, 245 uA in all
OP01 to OP15   out       positive input of comparator j, high when vd is above its threshold
ON01 to ON15   out       negative input of comparator j
VDD            supply    1.35 to 1.65 V
VSS            supply    ground and the body of every device
============== ========= ====================================================================

Schematic
---------

``python3 xschem/draw_interp_array.py`` writes interp_array.sch and its symbol. Change the script
and run it again rather than editing the files. The amplifiers sit in one row from k = -9 to 9,
with the P network above them and the N network below. Taps and supplies reach the amplifiers by
labels, and each comparator output is a port on its own network node.

The instance names, device names and nets are exactly those that the interp_array layout recipe
reads. tests/test_draw_interp_array.py netlists the schematic with xschem and compares every device
with the recipe's test netlist. It lets the two ends of a resistor come in either order, because
xschem writes RS1 and RS2 of interp_amp with their ends swapped against that netlist. The cell
netlist step of the Makefile puts xschem/ on the symbol path, so that interp_array finds
interp_amp.sym.

Testbench
---------

The interp_array bench drives the array from a ladder cell with VREFP at 1.225 V and VREFN at
0.775 V around VCM = 1.0 V. Two controlled sources make INP = 1.0 + vd/2 and INN = 1.0 - vd/2 from
one source vd. VBA takes 245 uA from VDD, which is 24.5 uA for each of the ten bias diodes in
parallel. The comparators are left off, because their gates draw no current at DC.

A quasi-static ramp of vd from -450 to 450 mV in 1 ms, 5 mV a time step, gives the zero crossing
of every OPj - ONj, interpolated between the two nearest points (Testbenches, section
Quasi-static sweeps). The crossings sit on nearly straight stretches, and on the schematic at tt a
1 mV step of the earlier DC sweep gave the same figures to 2 uV. The bench prints:

================ ===========================================================================
Figure           Meaning
================ ===========================================================================
cross_jJJ_mv     crossing of comparator JJ minus (JJ - 8) x 50 mV, one figure for each of 15
end_pull_mv      the larger of the errors of comparator 1 and of comparator 15 with its sign
                 turned, so that a positive value is a pull toward the centre
inner_error_mv   largest error magnitude over comparators 2 to 14
out_drop_min_v   least of VDD minus the level of OPj (equal to ONj) at comparator j's own
                 crossing, over the fifteen comparators
out_drop_max_v   the largest of the same
tail_headroom_v  lowest voltage of SA1 to SA4, the pair tail drains, of all ten amplifiers over
                 the whole ramp, which takes the input to the lowest tap at each end
================ ===========================================================================

The tail drains are probed by their schematic names (v(xdut.xa3.sa1) and so on). Signoff maps a
literal inner-net name onto the extracted netlist, where the node is xa3_sa1, but not a name that a
control loop builds, so the deck writes the forty probes out.

The rows hold the array without mismatch at every corner:

===================== =============== ================ ======================================
Row                   Figure          Limit            From
===================== =============== ================ ======================================
interp_end_pull       end_pull_mv     at most 10 mV    DNL yield budget of the front-end plan
interp_inner_error    inner_error_mv  at most 5 mV     DNL yield budget of the front-end plan
interp_tail_headroom  tail_headroom_v at least 0.15 V  stack budget of the front-end plan
interp_out_level_low  out_drop_min_v  at least 0.20 V  comparator_decision_cm and _memory_cm
interp_out_level_high out_drop_max_v  at most 0.42 V   comparator_decision_cm and _memory_cm
===================== =============== ================ ======================================

The end pull was first held to 15 mV, the network model's 9.8 mV at 2 Ri / R_L = 2 plus about
0.1 LSB for the spread of the amplifiers' gain. The DNL yield budget needs 10 mV. The comparator
rows run with their input 0.34 V under VDD, and comparator_decision_cm and comparator_memory_cm run
them again at 0.20 and 0.42 V under VDD, so the two output-level rows keep the amplifiers inside the
range over which the comparator's rows run.

Results
-------

The schematic figures come from ``signoff sim build/crossings/crossings.toml interp_array --schematic``
at each corner, the extracted ones from ``signoff run signoff/frontend.toml``, both with the sizes
above. The table gives
each crossing minus its ideal, in mV (schematic / layout). Comparators 9 to 15 mirror 7 to 1 with the
sign turned.

========== ======== =============== =============== ===============
Comparator Ideal    tt              ss_1v35_hot     ff_1v65_cold
========== ======== =============== =============== ===============
1          -350     7.178 / 6.991   7.448 / 7.290   6.742 / 6.515
2          -300     4.012 / 3.839   4.286 / 4.141   3.637 / 3.427
3          -250     1.318 / 1.166   1.470 / 1.341   1.140 / 0.956
4          -200     0.597 / 0.477   0.707 / 0.605   0.510 / 0.366
5          -150     0.080 / -0.009  0.134 / 0.057   0.062 / -0.043
6          -100     -0.113 / -0.170 -0.059 / -0.109 -0.127 / -0.194
7          -50      -0.084 / -0.112 -0.058 / -0.083 -0.097 / -0.129
========== ======== =============== =============== ===============

=============== ===== =============== =============== =============== ===================
Figure          Unit  tt              ss_1v35_hot     ff_1v65_cold    Limit
=============== ===== =============== =============== =============== ===================
end_pull_mv     mV    7.18 / 6.99     7.45 / 7.29     6.74 / 6.51     at most 10, met
inner_error_mv  mV    4.01 / 3.84     4.29 / 4.14     3.64 / 3.43     at most 5, met
tail_headroom_v V     0.161 / 0.161   0.157 / 0.156   0.158 / 0.159   at least 0.15, met
out_drop_min_v  V     0.302 / 0.302   0.354 / 0.354   0.248 / 0.248   at least 0.20, met
out_drop_max_v  V     0.303 / 0.303   0.356 / 0.356   0.249 / 0.249   at most 0.42, met
=============== ===== =============== =============== =============== ===================

Without mismatch the array and the bench are symmetric, so comparator 16 - j has the error of
comparator j with its sign turned, and comparator 8 sits at 0. The pull is largest at the ends and
has nearly died out by comparator 5. The network model gives 9.8 mV at comparator 1 and 6.2 mV at
comparator 2 for 2 Ri / R_L = 2 (Interpolation network model), and the simulated errors are about
0.74 and 0.67 of that, because the amplifier's own output resistance raises the effective ratio
and the amplifiers limit. The output level is the same at every comparator to a few mV, because
every tail is in saturation.

Before the input common mode moved to 1.0 V, the same array gave 5.8 to 7.5 mV of end pull and 4.2
to 7.0 mV of inner error over the corners and crossings, and its tails sat at 6 to 61 mV. The tails
of the amplifiers on the low taps had left saturation, and their gain fell toward the ends
(Interpolating amplifier, section The input common mode).

Choice of the ratio
-------------------

The repair first set 2 Ri / R_L = 3, because at an input common mode of 0.8 V the inner error
missed its 5 mV at ratio 2. Once the common mode moved to 1.0 V, the starved tails that caused most
of that error were gone, and the review of the repair showed that ratio 3 would let the
end_dummy_removed fault pass (design review, finding V1). We ran the schematic array at ratios of
2, 2.5 and 3 at the three CI corners and the six crossings (scratch copies of the project with only
the network resistors changed, ``signoff sim`` with the study's configuration). The worst of the
nine corners was always ss_1v35_hot or fs 1.35 V 85 C:

========================= ======= ======= =======
Figure, worst corner      2       2.5     3
========================= ======= ======= =======
inner error, mV           4.29    3.06    2.31
end pull, mV              7.47    5.46    4.19
averaging factor, worst   0.642   0.671   0.695
missing-dummy pull, mV    32.6    27.3    23.5
code 0 without a dummy    +0.65   +0.55   +0.47
========================= ======= ======= =======

The last line is code 0's DNL in LSB with XA0 removed. Every ratio meets the interpolation rows,
and a threshold Monte Carlo over the network model (200000 samples of the sign-off offset sigmas at
ss_1v35_hot and the simulated errors of each ratio, scratch) gave a DNL yield above 99.99 % at
every ratio. Ratio 2 averages the amplifier offsets best and is the only one at which the missing
dummy clearly fails dnl_nominal, so we took it. It is also the plan's value, and the network
resistors are then the same unit as the loads.

Missing end dummy
-----------------

The end_dummy_removed fault of flash_core deletes one end dummy. We removed XA0 from the schematic
netlist of a signoff run folder and ran the same deck with ngspice and signoff's .spiceinit (scratch,
not committed). Comparator 1 moved to 32.5 mV from its ideal at tt, 32.6 mV at ss_1v35_hot and
32.0 mV at ff_1v65_cold, against 7.2, 7.4 and 6.7 mV with the dummy, and comparator 2 to about
19.6 mV. The network model gives 36.6 mV at 2 Ri / R_L = 2 (``python3 -m citadel_flash.network``),
so the simulated pull is 0.89 of the model. The end codes are measured from the 0.8 Vpp edges, so
code 0 then spans 400 - 350 + 32.5 = 82.5 mV, a DNL of +0.65 LSB against about +0.14 LSB with the
dummy. The fault is therefore predicted to fail dnl_nominal, by 0.15 LSB, and the fault entry will
carry this prediction.

Layout
------

The array is laid out whole from the same primitives as interp_amp (``interp_array`` in
``citadel_flash/blocks/cells.py``). The netlist reader flattens the ten amplifier instances, so
device MA1 of XA3 becomes A3_MA1 and its net SA1 becomes A3_SA1. Each amplifier is one column of
ring groups, as in interp_amp, with the network resistors to its next neighbour in the chain (RPAi,
RPBi and RNAi, RNBi, each pair in one row between dummies) on top of it. The ten columns are folded
in two rows: XA0 to XA4 (k = -9 to -1) from left to right below, and XA9 to XA5 (k = 9 to 1) from
left to right above. Amplifiers k and -k then sit above each other and read the same two taps, and
the network runs along the bottom row, up at the right end and back along the top row, so that
every network resistor joins two neighbouring columns.

The cell is 291.7 um by 171.5 um (50025 um2 in the sign-off's area figure) and extracts to 832
devices, because every finger of MA is a device of its own. It was 229.6 um by 167.4 um and 652
devices with one-finger MA. The two-finger quads are wider, and each column is wider with them. DRC, LVS, extraction and the
matching-intent check (88 primitives) pass in ``signoff run signoff/frontend.toml`` and ``make
intent``.

Crossings
---------

``make crossings`` runs interp_array at the six crossings of the crossing study on the extracted
netlists. The table is from its run on the repaired array at 2 Ri / R_L = 2:

=========================== ============ =============== ============== ============= ===============
Crossing                    end pull, mV inner error, mV lowest tail, V least drop, V largest drop, V
=========================== ============ =============== ============== ============= ===============
ss 1.35 V -40 C, R/C high   6.67         3.63            0.107 (miss)   0.316         0.319
ff 1.35 V 85 C, R/C high    7.12         4.05            0.204          0.367         0.368
ss 1.5 V, R/C low           7.06         3.86            0.138 (miss)   0.253         0.254
ff 1.5 V, R/C high          6.92         3.82            0.184          0.350         0.351
fs 1.35 V 85 C              7.29         4.12            0.147 (miss)   0.310         0.312
sf 1.35 V 85 C              7.20         4.05            0.215          0.324         0.325
=========================== ============ =============== ============== ============= ===============

The interpolation figures hold at every crossing. The tails fall short of the stack budget's 0.15 V
at three crossings, because MA needs 0.675 V of gate-source voltage at ss and -40 C. A VCM of 1.05 V
would give 0.145 V at ss 1.35 V -40 C (section The input common mode of the amplifier note), and
the review of the repair found that at 1.06 V the top-tap pair of the amplifiers at k = plus and
minus 7 leaves saturation at mid-scale at ff 1.35 V 85 C (design review, finding V2). These three
crossings are listed as misses.
