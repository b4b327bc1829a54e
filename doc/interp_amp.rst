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
0.30 V under VDD at tt, 0.36 V under it at ss_1v35_hot and 0.25 V under it at ff_1v65_cold.

The input common mode VCM is 1.0 V, not the 0.8 V of the front-end plan's first port table (section
The input common mode below). Every tail mirrors VBA, the gate and drain of the diode MTR, which the
bias block feeds with 24.5 uA. A pair tail is four MTR units and carries about 98 uA.

Ports
-----

===== ========= ==============================================================
Port  Direction Use
===== ========= ==============================================================
INP   in        positive input, VCM + vd/2
INN   in        negative input, VCM - vd/2
REFP  in        upper tap of the pair, VCM + k x 25 mV
REFN  in        lower tap of the pair, VCM - k x 25 mV
VBA   in        gate and drain of MTR, fed 24.5 uA from outside
OUTP  out       high when vd is above k x 50 mV
OUTN  out       complement of OUTP
VDD   supply    1.35 to 1.65 V
VSS   supply    ground and the body of every device
===== ========= ==============================================================

Sizes
-----

A device of m units is m separate devices of width W, each of nf fingers. Every transistor is
nfet_01v8_lvt.

========================== ================ ===== ===== === == ===================================
Device                     Model            W um  L um  m   nf Function
========================== ================ ===== ===== === == ===================================
MA1, MA2                   nfet_01v8_lvt    8     0.3   4   2  INP against REFP (drains OUTN, OUTP)
MA3, MA4                   nfet_01v8_lvt    8     0.3   4   2  INN against REFN (drains OUTP, OUTN)
RS1, RS2                   res_high_po_5p73 5.73  0.55  1      degeneration between the sources
MT1A, MT1B, MT2A, MT2B     nfet_01v8_lvt    18    0.5   4   1  pair tails, one on each source
MB1 to MB4                 nfet_01v8_lvt    1     0.5   2   1  negative-gm stage
MTB                        nfet_01v8_lvt    18    0.5   1   1  negative-gm tail (TB)
MTR                        nfet_01v8_lvt    18    0.5   1   1  bias diode on VBA
RLP, RLN                   res_high_po_2p85 2.85  12.3  1      loads, about 1.54 kohm
========================== ================ ===== ===== === == ===================================

MB1 and MB4 drain to OUTP, MB2 and MB3 to OUTN, which is opposite to the positive pair on the same
gate. The source nodes are SA1 to SA4 in the order of MA1 to MA4. Each MA unit has its drain between
its two sources, so it puts half the drain junction of a one-finger unit of the same width on the
output.

The schematic is written by ``python3 xschem/draw_interp_amp.py``. Change the script and run it
again rather than editing interp_amp.sch, because the script overwrites the file. It draws the
loads at the top, the INP pair on the left, the INN pair mirrored on the right, the negative-gm
stage between them and the tails along the bottom, with the inputs entering from the left.

Testbench
---------

The interp_amp bench puts amplifier k = 1 (REFP at 1.025 V, REFN at 0.975 V) on VCM = 1.0 V, and
two comparators in track (CLK and EQB at VDD, CLKB at 0) on its outputs as the load. Their VBN and
VBP come from the 20 uA diodes of the comparator benches. The input is vd from one source, split
into INP and INN by two controlled sources. The amplifier and its 24.5 uA bias current hang from a
supply of their own (Vdda), so ``current_ua`` counts the amplifier with its bias diode and nothing
else.

A quasi-static ramp of vd from 0 to 100 mV in 1 ms, 1 mV a time step, finds the crossing of OUTP
and OUTN with the gain and the supply current there (Testbenches, section Quasi-static sweeps).
The bench prints:

============== ===================================================================
Figure         Meaning
============== ===================================================================
offset_mv      crossing minus the ideal 50 mV
gain           d(OUTP - OUTN)/d(vd) at the crossing
current_ua     current from Vdda at the crossing
out_drop_v     VDD minus OUTP at the crossing, where OUTP equals OUTN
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

The offset limit is the 3 mV share of the offset budget over the averaging factor of the worst
comparator, 0.642 at 2 Ri = 2 R_L (``python3 -m citadel_flash.network``).
The chain bench holds the settling of the amplifier together with its comparators (section
Settling of the chain), and the interp_array bench holds the output level against the range at
which the comparator rows run.

Results
-------

The schematic figures come from ``signoff sim signoff/frontend.toml interp_amp --schematic`` (three
corners, and 40 mismatch samples at ss_1v35_hot), the extracted ones from ``signoff run
signoff/frontend.toml``, both with the sizes above and VCM = 1.0 V.

=================== ===== ====================== ====================== ====================== =====================================
Figure              Unit  tt                     ss_1v35_hot            ff_1v65_cold           Limit
                          (schematic / layout)   (schematic / layout)   (schematic / layout)
=================== ===== ====================== ====================== ====================== =====================================
gain                      2.049 / 2.057          2.103 / 2.110          1.969 / 1.978          at least 1.7, and 2.0 at tt, met
bw_ghz              GHz   1.475 / 1.001          1.229 / 0.845          1.803 / 1.214          at least 0.8, met; 1.6 at tt, missed
offset sigma, 40    mV                           4.42 / 3.90                                   at most 4.6, met
current_ua          uA    416.6 / 416.6          418.8 / 418.7          410.7 / 410.8          at most 420 at tt, met
out_drop_v          V     0.303 / 0.303          0.356 / 0.356          0.249 / 0.249
=================== ===== ====================== ====================== ====================== =====================================

Without mismatch the crossing is exactly 50 mV, because the circuit is symmetric there. The gain is
highest at ss_1v35_hot, where the load resistors are at their high corner.

Extraction costs a third of the bandwidth. Magic puts about 29 fF of wiring and coupling on each
output. About 14 fF of it is coupling from the drain stripes of the MA units to their own source
stripes, 7 fF goes to VSS, 3.4 fF couples OUTP to OUTN, and the rest reaches the negative-gm tail and
the inputs. The two comparator inputs of the load bring their own extracted wiring too. The
bandwidth row of 1.6 GHz at tt stays in the pending list with 1.0 GHz, and interp_settling is met at
every corner with 0.845 GHz at ss_1v35_hot.

The extracted offset sigma is lower than the schematic one (3.90 against 4.42 mV on the same seeds).
Extraction splits each two-finger MA unit into two devices of 4 um, and each gets its own mismatch
draw, while the schematic draws once for the two fingers of a unit. We take the schematic figure for
the offset budget (section Bandwidth and offset).

The input common mode
---------------------

The stack budget of the front-end plan asks for 0.15 V across the amplifier tail with the input at
the lowest tap. The lowest tap is VREFN = VCM - 0.225 V, where the end dummy's pair balances, and
the tail drain then sits at VREFN minus the gate-source voltage of MA. That voltage is about 0.60 V
at tt and at ss_1v35_hot, 0.61 V at ff_1v65_cold and 0.675 V at ss 1.35 V -40 C (MA at 90 uA, scratch
ngspice runs with the kit's models). With VCM at 0.8 V the lowest tap is 0.575 V, and the tails of
every amplifier below k = 1 left saturation. The extracted array gave a lowest tail drain of 6 to
61 mV over the corners and crossings, and the amplifiers at the low taps lost gain unevenly. That
raised the inner error to 7.0 mV at ss 1.35 V -40 C with R/C high and 5.4 mV at ss 1.5 V with R/C
low, against the 5 mV of the DNL yield budget. No sizing of MA fixes this, because four times the
width buys only 60 to 75 mV of gate-source voltage and adds its drain capacitance to the outputs.

We therefore moved VCM. The extracted array, with its network at 2 Ri / R_L = 3 at the time, was run
with only VCM, VREFP and VREFN moved (a scratch copy of the interp_array bench, run by ``signoff
sim`` at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - VCM 0.8 V
     - 0.9 V
     - 1.0 V
     - 1.05 V
   * - tt
     - 4.21 / 5.79 / 0.026
     - 2.23 / 4.08 / 0.080
     - 2.00 / 3.85 / 0.158
     - 1.97 / 3.82 / 0.199
   * - ss_1v35_hot
     - 4.67 / 6.07 / 0.028
     - 2.52 / 4.37 / 0.078
     - 2.19 / 4.01 / 0.153
     - 2.16 / 3.97 / 0.194
   * - ss 1.35 V -40 C, R/C high
     - 7.03 / 7.48 / 0.006
     - 2.67 / 4.49 / 0.036
     - 1.93 / 3.69 / 0.105
     - 1.87 / 3.63 / 0.145
   * - ss 1.5 V, R/C low
     - 5.40 / 6.58 / 0.017
     - 2.45 / 4.34 / 0.061
     - 2.01 / 3.89 / 0.135
     - 1.97 / 3.85 / 0.176

Each cell gives the inner error and the end pull in mV and the lowest tail drain in V. At 1.0 V the
interpolation errors have fallen to what the network itself leaves, and the tails meet the stack
budget at the three CI corners, by 6 to 11 mV. The network then went back to ratio 2 (interpolating
amplifier array note, section Choice of the ratio). The tails still fall short at three crossings (section Crossings). The review
of the move is in the design review record, section Review of the amplifier repair. With the tails in
saturation the amplifier draws its full current, so the bias moved from 25 to 24.5 uA to keep
interp_current under 420 uA.

Bandwidth and offset
--------------------

The settling row needs 0.8 GHz at the gain that the gain rows ask for, so the product of gain and
bandwidth is what counts. At ss_1v35_hot the first extracted design had 2.13 x 0.643 = 1.37 GHz
against 1.7 GHz needed. Each output carried about 135 fF: the MA drains and the loads (about 45 fF),
the extracted wiring (about 33 fF) and two comparator inputs (about 56 fF). We tried the levers on a
scratch deck of the schematic with the extracted wiring added as 32 to 35 fF on each output
(scratch ngspice runs with signoff's .spiceinit, not committed):

.. list-table::
   :header-rows: 1

   * - Change from the first design
     - gain x bw, ss_1v35_hot
     - gain x bw, tt
   * - none
     - 1.39 GHz
     - 1.66 GHz
   * - no degeneration
     - 1.55
     - 1.86
   * - MA 12/0.15 um
     - 1.41
     - 1.76
   * - MA 8/0.3 um, one finger
     - 1.43
     - 1.66
   * - MA 8/0.3 um, two fingers
     - 1.56
     - 1.79
   * - comparator input pair 2 x 4 um instead of 2 x 6 um
     - 1.58
     - 1.92
   * - MA 8/0.3 um of two fingers, pair 2 x 5 um, loads 12.5 um long, 26 uA of bias
     - 1.75
     - 2.01

The customer asks for the paper's degenerated pairs, so RS stays. Two fingers share the drain, and
MA of the same gate area in two fingers gave 12 % more. The biggest single lever is the comparator's
input pair, which is a third of the load. Its 2 x 5 um pair raises the comparator's offset sigma
from 5.42 to 5.77 mV after extraction (comparator note, section Sizes). A current above 0.42 mA only
moves gain, not bandwidth, at a fixed gain, and the budget has no more.

The offset at the flash input is the comparator's sigma over the amplifier's gain, added in
quadrature to the amplifier's sigma times the averaging factor. At ss_1v35_hot that is 5.77 / 2.11
= 2.73 mV for the comparator and 3.90 x 0.642 = 2.50 mV (sign-off figure) or 4.42 x 0.642 = 2.84 mV
(schematic figure) for the amplifiers, together 3.70 or 3.94 mV, against the 4 mV of the DNL yield
budget of the front-end plan. A 40-sample sigma has a standard error of about 11 %, so the margin
is within the scatter of the estimate, and the dnl_yield row of the static bench and the 500-seed
yield run will decide it.

Settling of the chain
---------------------

The interp_chain bench clocks the amplifier into its two comparators at 500 MHz and finds the
comparator's threshold after the held input has moved from full scale, -400 or +400 mV, to the trial
during the track phase before (Testbenches, section Settling of the amplifier into its comparators).
The row interp_settling_chain holds the shift to LSB/4, 12.5 mV at the flash input, at every corner.

=============== ====== ====================== ====================== ======================
Figure          Unit   tt                     ss_1v35_hot            ff_1v65_cold
                       (schematic / layout)   (schematic / layout)   (schematic / layout)
=============== ====== ====================== ====================== ======================
chain_error_mv  mV     2.46 / 15.15           5.82 / 26.22           0.76 / 10.68
=============== ====== ====================== ====================== ======================

The amplifier is not what holds the previous sample. On the schematic the chain is within LSB/4 at
every corner, and with the extracted amplifier on schematic comparators it gives 9.3 mV at
ss_1v35_hot. With the extracted comparators it gives 20.6 to 26.2 mV. The preamplifier of the
comparator recovers slowly from the swing of its own decision, and extraction slows it and the latch
further. A reset of the preamplifier during EQB cleared the chain but cost the comparator's offset
and memory rows. A reset held through the latch phase by CLK cleared it on the schematic without
that cost, but its first layout was over the comparator's area and left an offset of its own after
extraction (Testbenches, same section). The row stands in the pending list with the figures above,
and the repair belongs to the comparator.

Layout
------

The layout is drawn from four ring groups stacked bottom to top (``citadel_flash/blocks/cells.py``):

- the tails, one common-centroid CurrentMirror row of MT1A, MT1B, MT2A and MT2B (four units each,
  a dummy at each end), with MTR and MTB beside it in the same ring;
- the degeneration resistors RS1 and RS2 in one row with their dummies, next to the sources;
- the positive stage, a DiffQuad row that holds MA1 to MA4 on one centroid (16 units of two fingers
  and two dummies), between the two loads, each a single res_high_po unit between dummies and
  mirrored;
- the negative stage, a DiffQuad row of MB1 to MB4, right above the output buses.

The degeneration row sat between the two quads before. Moving it under the positive stage shortened
the output risers to the negative stage and raised the extracted bandwidth at ss_1v35_hot from 0.742
to 0.750 GHz in the same scratch comparison. Every bus of a DiffQuad row spans the row, so INP and
INN, REFP and REFN, and OUTP and OUTN route as mirror images. VDD, VSS and VBA run beside the cell,
and the loads' VDD ends are joined by a metal4 trunk. The cell is 59.8 um by 63.3 um (3784 um2 in the
sign-off's area figure) and extracts to 76 devices, because every finger of MA is a device of its
own. DRC, LVS, extraction and the matching-intent check pass (``signoff run signoff/frontend.toml``,
``make intent``).

Crossings
---------

``make crossings`` runs interp_amp and interp_chain at the six crossings of the crossing study on the
extracted netlists. The table is from its run on the repaired amplifier with the chain bench in its
present form:

=========================== ====== ========= =========== ============ ============
Crossing                    gain   bw, GHz   current, uA chain, mV    eq_min_ps
=========================== ====== ========= =========== ============ ============
ss 1.35 V -40 C, R/C high   2.391  0.886     398.0       50.6 (miss)  none
ff 1.35 V 85 C, R/C high    2.180  0.868     429.1       4.5          300
ss 1.5 V, R/C low           1.761  1.167     411.3       26.8 (miss)  none
ff 1.5 V, R/C high          2.329  0.888     422.1       7.8          300
fs 1.35 V 85 C              1.904  0.944     416.1       3.1          300
sf 1.35 V 85 C              1.956  1.008     431.8       25.0 (miss)  none
=========================== ====== ========= =========== ============ ============

Gain and bandwidth meet their limits at every crossing. The current is above 420 uA at three of
them, but interp_current holds the power budget at tt only. The chain misses LSB/4 at three
crossings, worst at ss 1.35 V -40 C, where the comparator is slowest.
