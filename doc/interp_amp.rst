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
MA1, MA2                   nfet_01v8_lvt    12    0.15  4   INP against REFP (drains OUTN, OUTP)
MA3, MA4                   nfet_01v8_lvt    12    0.15  4   INN against REFN (drains OUTP, OUTN)
RS1, RS2                   res_high_po_5p73 5.73  0.5   1   degeneration between the sources
MT1A, MT1B, MT2A, MT2B     nfet_01v8_lvt    18    0.5   4   pair tails, one on each source
MB1 to MB4                 nfet_01v8_lvt    1     0.5   2   negative-gm stage
MTB                        nfet_01v8_lvt    18    0.5   1   negative-gm tail (TB)
MTR                        nfet_01v8_lvt    18    0.5   1   bias diode on VBA
RLP, RLN                   res_high_po_2p85 2.85  14.45 1   loads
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

A DC sweep of vd from 0 to 100 mV in 0.5 mV steps finds the crossing of OUTP and OUTN, and a second
sweep of plus and minus 1 mV around it in 10 uV steps refines it. The bench prints:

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

Results on the schematic
------------------------

These come from ``signoff sim signoff/frontend.toml interp_amp --schematic --corner CORNER`` at each
corner. The offset spread is from ``--samples 40 --corner ss_1v35_hot``, and the same 40 seeds at tt
and ff_1v65_cold gave 4.94 and 4.95 mV.

=================== ===== ======== ============ ============ ===================================
Figure              Unit  tt       ss_1v35_hot  ff_1v65_cold Limit
=================== ===== ======== ============ ============ ===================================
gain                      2.06     2.18         1.84         at least 1.7, and 2.0 at tt, met
bw_ghz              GHz   1.10     0.817        1.66         at least 1.6 at tt, missed by 0.50
bw_ghz              GHz   1.10     0.817        1.66         at least 0.8, met
offset sigma, 40    mV             4.91                      at most 4.6, missed by 0.31
current_ua          uA    404.6    403.2        405.7        at most 420 at tt, met
=================== ===== ======== ============ ============ ===================================

Without mismatch the crossing is exactly 50 mV, because the circuit is symmetric there. The gain is
highest at ss_1v35_hot, where the load resistors are at their high corner, and lowest at
ff_1v65_cold, where they are low. With mismatch the current at tt spreads from 385 to 443 uA
(sigma 14 uA). Every tail mirrors one MTR unit, which probably carries most of that spread, but we
have not separated it. The row itself is judged without mismatch.

The layout of interp_amp is not drawn yet, so DRC, LVS, extraction and the bench on the extracted
netlist have not been run. ``signoff run`` fails every interp row until the layout exists, and
interp_bandwidth and interp_offset stand in the pending list with their schematic figures.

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
12/0.15, nf 1, 14.45 um (drawn)   2.06    1.10      2.18    0.817     4.91         404.6
12/0.15, nf 2, 14.45 um           2.10    1.24      2.19    0.965     4.91         404.0
12/0.2, nf 1, 14.45 um            2.41    0.881     2.47    0.708     4.29         400.0
12/0.2, nf 2, 14.45 um            2.41    1.01      2.47    0.831     4.31         399.6
12/0.2, nf 2, 12 um               2.08    1.20      2.13    0.986     4.33         399.8
================================= ======= ========= ======= ========= ============ ========

The last line (MA at 12/0.2 um in two fingers, loads shortened to 12 um) meets every row except
interp_bandwidth, and it gave a gain of 2.04 and 1.50 GHz at ff_1v65_cold. The bandwidth row stays
about 25 % short with it. Closing that takes a smaller comparator input or a change to the row. The
comparator's input grew from 13.4 to 20.2 fF with its wider input pair (Comparator, section Bias
and power).

Headroom at the low taps
------------------------

The stack budget asks for 0.15 V across the amplifier tail with the input at the lowest tap. At
k = 1 the INN pair's sources sit at 0.175 V at ss_1v35_hot. We moved the bench to k = -7 (REFP at
0.625 V, REFN at 0.975 V) in a scratch run, and there SA1 and SA2 fell to 63 mV at ss_1v35_hot
(82 mV at tt). The gain held at 2.04, but the supply current dropped to 368 uA and the bandwidth to
0.80 GHz, right at the settling row. The end dummies at k = plus and minus 9 sit lower still. No
row covers this yet, and the linearity study should look at it.
