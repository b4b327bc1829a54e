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

Every network resistor is one res_high_po_2p85 unit 12 um long, the same unit as the amplifier's
load, so 2 Ri / R_L = 2. The cell has 216 devices, 18 in each amplifier and 36 in the network.

Ports
-----

============== ========= ====================================================================
Port           Direction Use
============== ========= ====================================================================
INP, INN       in        held input, VCM plus and minus vd/2
VREFP          in        VCM + 225 mV, REFN of XA0 and REFP of XA9
T1 to T8       in        ladder taps, VCM + 175 mV down to VCM - 175 mV
VREFN          in        VCM - 225 mV, REFP of XA0 and REFN of XA9
VBA            in        bias of the ten amplifier diodes, 250 uA in all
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

The interp_array bench drives the array from a ladder cell with VREFP at 1.025 V and VREFN at
0.575 V around VCM = 0.8 V. Two controlled sources make INP = 0.8 + vd/2 and INN = 0.8 - vd/2 from
one source vd. VBA takes 250 uA from VDD, which is 25 uA for each of the ten bias diodes in
parallel. The comparators are left off, because their gates draw no current at DC.

A quasi-static ramp of vd from -450 to 450 mV in 1 ms, 5 mV a time step, gives the zero crossing
of every OPj - ONj, interpolated between the two nearest points (doc/benches.rst, section
Quasi-static sweeps). The crossings sit on nearly straight stretches, and on the schematic at tt a
1 mV step of the earlier DC sweep gave the same figures to 2 uV. The bench prints:

================ ===========================================================================
Figure           Meaning
================ ===========================================================================
cross_jJJ_mv     crossing of comparator JJ minus (JJ - 8) x 50 mV, one figure for each of 15
end_pull_mv      the larger of the errors of comparator 1 and of comparator 15 with its sign
                 turned, so that a positive value is a pull toward the centre
inner_error_mv   largest error magnitude over comparators 2 to 14
================ ===========================================================================

The rows hold the array without mismatch at every corner:

================== ============== ============
Row                Figure         Limit
================== ============== ============
interp_end_pull    end_pull_mv    at most 15 mV
interp_inner_error inner_error_mv at most 5 mV
================== ============== ============

The end-pull limit is the model's 9.8 mV at 2 Ri / R_L = 2 plus about 0.1 LSB for the spread of the
amplifiers' gain.

Results on the schematic
------------------------

These come from ``signoff sim signoff/frontend.toml interp_array --schematic -j 2``, which ran all
three corners with the 1 mV sweep. The table gives each crossing minus its ideal, in mV.

========== ======== ========== ============ ==============
Comparator Ideal    tt         ss_1v35_hot  ff_1v65_cold
========== ======== ========== ============ ==============
1          -350     8.086      8.796        7.289
2          -300     5.162      5.941        4.414
3          -250     1.903      2.379        1.511
4          -200     1.136      1.524        0.892
5          -150     0.345      0.517        0.265
6          -100     0.114      0.239        0.069
7          -50      0.002      0.047        -0.017
8          0        0.000      0.000        0.000
9          50       -0.002     -0.047       0.017
10         100      -0.114     -0.239       -0.069
11         150      -0.345     -0.517       -0.265
12         200      -1.136     -1.524       -0.892
13         250      -1.903     -2.379       -1.511
14         300      -5.162     -5.941       -4.414
15         350      -8.086     -8.796       -7.289
========== ======== ========== ============ ==============

=============== ===== ======= ============ ============ ==========================
Figure          Unit  tt      ss_1v35_hot  ff_1v65_cold Limit
=============== ===== ======= ============ ============ ==========================
end_pull_mv     mV    8.09    8.80         7.29         at most 15, met
inner_error_mv  mV    5.16    5.94         4.41         at most 5, missed by 0.94
=============== ===== ======= ============ ============ ==========================

Without mismatch the array and the bench are symmetric, so comparator 16 - j has the error of
comparator j with its sign turned, and comparator 8 sits at 0. Every error larger than 0.05 mV
points toward the centre. The pull is largest at the ends and has nearly died out by comparator 5.

interp_inner_error is missed at tt and at ss_1v35_hot, and only because of comparators 2 and 14,
which carry the tail of the end pull. Comparators 3 to 13 stay within 2.4 mV at every corner. The
network model leaves 6.2 mV at comparator 2 at 2 Ri / R_L = 2, so a 5 mV limit over comparators 2 to
14 cannot be met by this network with one dummy on each side. A larger ratio would meet it (3.3 mV
at comparator 2 at a ratio of 3, with the worst averaging factor going from 0.642 to 0.695), and so
would a second dummy on each side (1.7 mV in the model, for two more amplifiers). The row stands in
the pending list with these figures.

The comparison with the network model is in Interpolation network model (section Comparison with
simulation). The simulated pull is smaller than the model's, because the amplifier's own output
resistance raises the effective ratio and because the amplifiers limit. The corners follow the
amplifiers' output swing.

Headroom at the end amplifiers
------------------------------

The tails on the low tap starve toward the ends of the array, as Interpolating amplifier (section
Headroom at the low taps) warned. We ran the ten amplifiers on the ladder without the network in a
scratch deck (not committed), with signoff's models and settings. At each amplifier's own crossing,
the source node of its low-tap pair sat at 138, 98, 62 and 35 mV for k = -3, -5, -7 and -9 at tt, and
within 5 mV of that at ss_1v35_hot. The gain at the crossing fell toward the ends:

============= ====== ====== ====== ====== ======
Corner        k = 1  k = 3  k = 5  k = 7  k = 9
============= ====== ====== ====== ====== ======
tt            2.08   2.08   2.06   1.96   1.76
ss_1v35_hot   2.13   2.13   2.09   1.97   1.77
ff_1v65_cold  2.04   2.05   2.02   1.94   1.73
============= ====== ====== ====== ====== ======

Amplifier -k has the same gain as amplifier k. At their own crossings, the amplifiers from k = plus
and minus 3 outward have less than the 0.15 V across the tail that the stack budget asks for. The
thresholds are still within the end-pull row, but the settling of the end amplifiers has not been
simulated.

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

The cell is 229.6 um by 167.4 um (39259 um2 in the sign-off's area figure) and extracts to 652
devices and 3.3 pF of wiring. DRC, LVS, extraction and the matching-intent check (88 primitives)
pass in ``signoff run signoff/frontend.toml`` and ``make intent``. Building it takes about 30 s, most
of it in the router.

Results after extraction
------------------------

From ``signoff run signoff/frontend.toml``, crossing minus ideal in mV (comparators 9 to 15 mirror
7 to 1 with the sign turned):

========== ======== ========== ============ ==============
Comparator Ideal    tt         ss_1v35_hot  ff_1v65_cold
========== ======== ========== ============ ==============
1          -350     7.871      8.610        7.031
2          -300     4.969      5.774        4.181
3          -250     1.734      2.232        1.310
4          -200     1.005      1.408        0.736
5          -150     0.248      0.432        0.151
6          -100     0.051      0.183        -0.004
7          -50      -0.029     0.020        -0.052
========== ======== ========== ============ ==============

The end pull is 7.87, 8.61 and 7.03 mV (row interp_end_pull, at most 15 mV, met). The inner error
is 4.97 mV at tt and 4.18 mV at ff_1v65_cold, but 5.77 mV at ss_1v35_hot, at comparators 2 and 14,
against the 5 mV of interp_inner_error. The resistor model of the network leaves 6.2 mV at
comparator 2 for 2 Ri / R_L = 2 (Interpolation network model), so with one dummy a side the row
needs a ratio near 3 or a second dummy on each side. It stands in the pending list.

Not run
-------

No mismatch run was made on the array, and the settling of the end amplifiers has not been
simulated.
