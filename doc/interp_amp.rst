Interpolating amplifier
=======================

Each of the ten amplifiers of interp_array compares the held input with one pair of ladder taps.
Amplifier k reads REFP = VCM + k x 25 mV and REFN = VCM - k x 25 mV, so OUTP - OUTN crosses zero
where the differential input is k x 50 mV. It is the two-pair amplifier of Wang and Liu. One nfet
pair compares INP with REFP, a second compares INN with REFN, and their drains are crossed so that
both pairs pull the same way. Each pair has a tail on each source and a short res_high_po resistor
(RS) between the two sources as its degeneration. A low negative-gm stage of four small nfets on one
tail is wired to the same inputs with its drains the other way round. Its gm is subtracted from that
of the pairs (the paper's equation 6), and its zero crossing is the amplifier's own, so it changes
the gain and not the threshold. The loads are two res_high_po resistors to VDD. The outputs sit
0.34 V under VDD at tt and 0.40 V under it at ss_1v35_hot, where the comparator preamplifiers want
them.

Every tail mirrors VBA, the gate and drain of the diode MTR. The bias block feeds VBA with 25 uA.
A pair tail is four MTR units, but its drain sits at only 0.2 to 0.25 V against the 0.55 V of the
diode, so it carries about 89 uA at tt instead of 100 uA. The negative-gm tail carries 22 uA (device
current probes, scratch deck).

Ports
-----

===== ========= ==============================================================
Port  Direction Use
===== ========= ==============================================================
INP   in        positive input, VCM + vd/2
INN   in        negative input, VCM - vd/2
REFP  in        upper tap of the pair, VCM + k x 25 mV
REFN  in        lower tap of the pair, VCM - k x 25 mV
VBA   in        gate and drain of MTR, fed 25 uA from outside
OUTP  out       high when vd is above k x 50 mV
OUTN  out       complement of OUTP
VDD   supply    1.35 to 1.65 V
VSS   supply    ground and the body of every device
===== ========= ==============================================================

Sizes
-----

A device of m units is m separate devices of width W. Every transistor is nfet_01v8_lvt.

========================== ================ ===== ===== === ===================================
Device                     Model            W um  L um  m   Function
========================== ================ ===== ===== === ===================================
MA1, MA2                   nfet_01v8_lvt    12    0.2   4   INP against REFP (drains OUTN, OUTP)
MA3, MA4                   nfet_01v8_lvt    12    0.2   4   INN against REFN (drains OUTP, OUTN)
RS1, RS2                   res_high_po_5p73 5.73  0.55  1   degeneration between the sources
MT1A, MT1B, MT2A, MT2B     nfet_01v8_lvt    18    0.5   4   pair tails, one on each source
MB1 to MB4                 nfet_01v8_lvt    1     0.5   2   negative-gm stage
MTB                        nfet_01v8_lvt    18    0.5   1   negative-gm tail (TB)
MTR                        nfet_01v8_lvt    18    0.5   1   bias diode on VBA
RLP, RLN                   res_high_po_2p85 2.85  12.0  1   loads
========================== ================ ===== ===== === ===================================

MB1 and MB4 drain to OUTP, MB2 and MB3 to OUTN, which is opposite to the positive pair on the same
gate. The source nodes are SA1 to SA4 in the order of MA1 to MA4.

The schematic is written by ``python3 xschem/draw_interp_amp.py``. Change the script and run it
again rather than editing interp_amp.sch, because the script overwrites the file. It draws the
loads at the top, the INP pair on the left, the INN pair mirrored on the right, the negative-gm
stage between them and the tails along the bottom, with the inputs entering from the left.

Testbench
---------

The interp_amp bench puts amplifier k = 1 (REFP at 0.825 V, REFN at 0.775 V) on VCM = 0.8 V, and
two comparators in track (CLK at VDD, CLKB and EQ at 0) on its outputs as the load. Their VBN and
VBP come from the 20 uA diodes of the comparator benches. The input is vd from one source, split
into INP and INN by two controlled sources. The amplifier and its 25 uA bias current hang from a
supply of their own (Vdda), so ``current_ua`` counts the amplifier with its bias diode and nothing
else.

A quasi-static ramp of vd from 0 to 100 mV in 1 ms, 1 mV a time step, finds the crossing of OUTP
and OUTN with the gain and the supply current there (doc/benches.rst, section Quasi-static sweeps).
The bench prints:

============== ===================================================================
Figure         Meaning
============== ===================================================================
offset_mv      crossing minus the ideal 50 mV
gain           d(OUTP - OUTN)/d(vd) at the crossing
current_ua     current from Vdda at the crossing
bw_ghz         -3 dB frequency of (OUTP - OUTN)/vd, AC with vd held at the crossing
============== ===================================================================

The rows and what they come from:

================= ================ ================================== ========================
Row               Figure           Limit                              Corners
================= ================ ================================== ========================
interp_gain       gain             at least 1.7                       every corner
interp_gain_tt    gain             at least 2.0                       tt
interp_bandwidth  bw_ghz           at least 1.6 GHz (100 ps)          tt
interp_settling   bw_ghz           at least 0.8 GHz (5 tau in 1 ns)   every corner
interp_offset     offset_mv        sigma of 40 samples at most 4.6 mV ss_1v35_hot
interp_current    current_ua       at most 420 uA                     tt
================= ================ ================================== ========================

The offset limit is the 3 mV share of the offset budget divided by the averaging factor of the worst
comparator, 0.642 for 2 Ri = 2 R_L (``python3 -m citadel_flash.network``).

Results
-------

The schematic figures come from ``signoff sim signoff/frontend.toml interp_amp --schematic -j 2``
(three corners, and 40 mismatch samples at ss_1v35_hot), the extracted ones from
``signoff run signoff/frontend.toml``, both with the sizes above. The bandwidth figures are from the
runs with the comparator of the crossing repair on the outputs (``signoff sim
build/crossings/crossings.toml interp_amp --schematic --samples 0`` at each corner, and the sign-off
run), and the others from the runs before it.

=================== ===== ====================== ====================== ====================== =====================================
Figure              Unit  tt                     ss_1v35_hot            ff_1v65_cold           Limit
                          (schematic / layout)   (schematic / layout)   (schematic / layout)
=================== ===== ====================== ====================== ====================== =====================================
gain                      2.080 / 2.084          2.129 / 2.133          2.043 / 2.048          at least 1.7, and 2.0 at tt, met
bw_ghz                GHz 1.053 / 0.790                                                        at least 1.6 at tt, missed
bw_ghz                GHz 1.053 / 0.790          0.843 / 0.643          1.348 / 0.998          at least 0.8, missed at tt and ss
offset sigma, 40    mV                           4.31 / 4.02                                   at most 4.6, met
current_ua          uA    400.3 / 400.3                                                        at most 420 at tt, met
=================== ===== ====================== ====================== ====================== =====================================

Without mismatch the crossing is exactly 50 mV, because the circuit is symmetric there. The gain is
highest at ss_1v35_hot, where the load resistors are at their high corner. The outputs sit about
0.28 V under VDD at tt (187 uA a side in 1.51 kohm), 60 mV higher than the comparator's benches put
its input. The comparator has not been run at this common mode yet.

Extraction costs a quarter of the bandwidth. Magic finds 33 fF of wiring on OUTP and 36 fF on OUTN:
the 12 um drain stripes of the eight MA units on each output, the output buses that span both
quads, and the riser to the loads. The two comparator inputs of the load bring their own extracted
wiring too. With 0.643 GHz at ss_1v35_hot, five time constants take 1.25 ns, longer than the 1 ns of
a half period, so interp_bandwidth and interp_settling stand in the pending list.

Bandwidth and offset
--------------------

Without the comparators the bandwidth at tt is 2.08 GHz, so each output carries about 45 fF of its
own (the drains of 96 um of MA, the MB drains and the load resistor) next to the 40 fF of two
comparator inputs. The product of gain and bandwidth is about 2.3 GHz at tt, and the 1.6 GHz row at
a gain of 2 needs 3.2 GHz. MA already runs in weak inversion (gm of 1.96 mS at 90 uA) and the
current is close to its 420 uA, so gm cannot grow much. The capacitance on each output would have to
fall from about 85 fF to under 60 fF.

The offset comes mostly from MA1 to MA4. The kit's Vth mismatch of 5.46 mV um over the root of the
area gives 2.9 mV for each pair of 12/0.15 um x 4, and the two pairs add to 4.1 mV at the input.
The tails, the loads and the negative-gm stage add the rest. Lengthening MA from 0.15 to 0.2 um cut
the sigma from 4.91 to 4.29 mV in the table below, close to the root of the area ratio (0.87).

We tried a few sizes on the same decks and seeds as the signoff runs (scratch runs with ngspice and
signoff's own .spiceinit, not committed). The .spiceinit matters, because without its
ngbehavior=hsa the same seeds gave a sigma of 3.5 mV instead of 4.91 mV. Two fingers on each MA
unit share the drain and cut its junction, and a longer MA lowers the offset and raises the output
resistance.

================================= ======= ========= ======= ========= ============ ========
MA unit, loads                    gain tt bw tt GHz gain ss bw ss GHz sigma ss mV  I tt uA
================================= ======= ========= ======= ========= ============ ========
12/0.15, nf 1, 14.45 um (first)   2.06    1.10      2.18    0.817     4.91         404.6
12/0.15, nf 2, 14.45 um           2.10    1.24      2.19    0.965     4.91         404.0
12/0.2, nf 1, 14.45 um            2.41    0.881     2.47    0.708     4.29         400.0
12/0.2, nf 2, 14.45 um            2.41    1.01      2.47    0.831     4.31         399.6
12/0.2, nf 2, 12 um               2.08    1.20      2.13    0.986     4.33         399.8
================================= ======= ========= ======= ========= ============ ========

The device probe refuses nfet_01v8_lvt of two fingers below L = 0.3 um, because the generator then
places the gate pads beside the contact stripes (Primitive library). The two-finger lines can
therefore not be drawn, and we took MA at 12/0.2 um in one finger with the loads shortened to 12 um,
which keeps the gain at 2.08 and meets the offset row. The bandwidth row stays short on every line of
the table. Closing it takes a smaller comparator input, less wiring on the outputs, or a change to
the row.

Layout
------

The layout is drawn from four ring groups stacked bottom to top (``citadel_flash/blocks/cells.py``):

- the tails, one common-centroid CurrentMirror row of MT1A, MT1B, MT2A and MT2B (four units each,
  a dummy at each end), with MTR and MTB beside it in the same ring;
- the positive stage, a DiffQuad row that holds MA1 to MA4 on one centroid (16 units and two
  dummies), between the two loads, each a single res_high_po unit between dummies and mirrored;
- the degeneration resistors RS1 and RS2 in one row with their dummies;
- the negative stage, a DiffQuad row of MB1 to MB4.

Every bus of a DiffQuad row spans the row, so INP and INN, REFP and REFN, and OUTP and OUTN route
as mirror images (the composer refuses a cell whose twins differ by more than 2 um on a layer, and
these differ by 1.5 um). VDD, VSS and VBA run beside the cell, and the loads' VDD ends, which share
no bus across the axis, are joined by a metal4 trunk. The cell is 47.4 um by 62.4 um (3001 um2 in the
sign-off's area figure) and extracts to 58 devices. DRC, LVS, extraction and the matching-intent check
pass (``signoff run signoff/frontend.toml``, ``make intent``).

Headroom at the low taps
------------------------

The stack budget asks for 0.15 V across the amplifier tail with the input at the lowest tap. At
k = 1 the INN pair's sources sit at 0.175 V at ss_1v35_hot. We moved the bench to k = -7 (REFP at
0.625 V, REFN at 0.975 V) in a scratch run with the first sizes (MA at 12/0.15 um), and there SA1 and SA2 fell to 63 mV at ss_1v35_hot
(82 mV at tt). The gain held at 2.04, but the supply current dropped to 368 uA and the bandwidth to
0.80 GHz, right at the settling row. The end dummies at k = plus and minus 9 sit lower still. No
row covers this yet, and the linearity study should look at it.
