Linearity of the interpolating amplifier
========================================

interp_amp follows the amplifier of Wang and Liu ("A CMOS 5-bit 5GSample/Sec Analog-to-digital
Converter in 0.13um CMOS", section 3, Interpolating Amplifier). Two source-degenerated pairs carry
the signal, and a small stage of four devices on its own tail, wired with the opposite sign, takes
a little of their transconductance away. The paper argues (its equations 6 to 12) that this
negative-gm stage cancels part of the pairs' distortion, and reports that the total harmonic
distortion in its simulation fell from 8.04 % to 4.64 %. We wanted to know whether the stage earns its place in sky130, so we compared
interp_amp with a plain degenerated amplifier that has the same current, the same load and the same
gain.

The study was run on the amplifier of its time (MA of 12/0.2 um in one finger) with the input
common mode at 0.8 V, before the amplifier repair moved it to 1.0 V and gave MA two fingers of
4/0.3 um a unit. It has not been run again since, and its amplifier copies in
``studies/interp_amps.spice`` keep the old sizes.

The amplifiers
--------------

Both amplifiers are subcircuits in ``studies/interp_amps.spice`` with the same ports. Every
transistor is nfet_01v8_lvt with its body on VSS.

=========== ==========================================================
Port        Use
=========== ==========================================================
INP, INN    held input, differential around the common mode
REFP, REFN  tap pair of the ladder that sets this amplifier's threshold
OUTP, OUTN  outputs to the interpolation network
VBA         tail bias, the gate and drain of MTR
VDD, VSS    supply
=========== ==========================================================

.. list-table:: interp_amp
   :header-rows: 1

   * - devices
     - drain, gate, source
     - size
   * - MA1, MA2
     - OUTN, INP, SA1 and OUTP, REFP, SA2
     - 12/0.2 um, m 4
   * - MA3, MA4
     - OUTP, INN, SA3 and OUTN, REFN, SA4
     - 12/0.2 um, m 4
   * - RS1, RS2
     - SA1 to SA2 and SA3 to SA4
     - res_high_po_5p73, L 0.55 um (about 104 ohm)
   * - MT1A, MT1B, MT2A, MT2B
     - SA1 to SA4, gate VBA
     - 18/0.5 um, m 4
   * - MB1, MB4
     - OUTP, INP, TB and OUTP, REFN, TB
     - 1/0.5 um, m 2
   * - MB2, MB3
     - OUTN, REFP, TB and OUTN, INN, TB
     - 1/0.5 um, m 2
   * - MTB
     - TB, gate VBA
     - 18/0.5 um, m 1
   * - MTR
     - diode on VBA, fed 25 uA
     - 18/0.5 um, m 1
   * - RLP, RLN
     - VDD to OUTP and OUTN
     - res_high_po_2p85, L 12.0 um (about 1.51 kohm)

plain_amp keeps the two degenerated pairs and drops MB1 to MB4 and MTB. Two things change so that
the comparison is fair:

* The four tails are 19.125/0.5 um instead of 18/0.5 um (17/16 as wide), so they carry the 25 uA
  that MTB carried and the total tail current stays the same.
* RS1 and RS2 are 2.65 um long instead of 0.55 um (about 223 ohm instead of 104 ohm), which brings
  the small-signal gain at tt to within 0.5 % of interp_amp's.

We matched the gain with the degeneration and left the load alone on purpose. The load sets the
output common mode near VDD that the comparator chain is budgeted on, the output time
constant of the settling budget and the ratio 2 Ri / R_L of the interpolation network
(citadel-flash architecture, sections Blocks and Budgets). With the load fixed, the two amplifiers
differ only in how they bring the pairs' gain down to about 2, either by subtracting a small
negative gm or by more degeneration. That is the choice the designer actually has.

A third subcircuit, pairs_only, is interp_amp with MB1 to MB4 and MTB taken out and nothing else
changed. It has 25 uA less and about 5 % more gain, and it shows what the negative-gm stage does to
the pairs it is attached to.

Testbench and measurements
--------------------------

``studies/interp_linearity.spice`` loads the kit's continuous models the way the cost decks do and
drives INP and INN at 0.8 V plus and minus half the differential input, with REFP and REFN at
0.8 V, so the threshold is at zero. An ideal 25 uA source feeds VBA from ground, so the supply
current is the amplifier's own. The outputs carry no load. The corners are those of the
specification:

============= ========== ===================== ======= ============
Corner        MOS models Resistor and cap sets VDD     Temperature
============= ========== ===================== ======= ============
tt            tt         nom                   1.5 V   27 C
ss_1v35_hot   ss         high                  1.35 V  85 C
ff_1v65_cold  ff         low                   1.65 V  -40 C
============= ========== ===================== ======= ============

For each amplifier and corner the study makes one DC run and one transient run for each amplitude,
each on one ngspice thread in its own folder under ``build/work/interp_linearity``.

* The DC run sweeps the differential input from -500 to 500 mV in 1 mV steps and records
  OUTP - OUTN. The small-signal gain is the central difference at zero. The chord error at an
  amplitude A is the slope of the chord from -A to A over the small-signal gain, less one. A
  least-squares line is fitted to the sweep within +-50, +-100 and +-200 mV, and the largest
  residual is reported at the output and referred to the input through the fitted slope.
* The transient run applies a 10 MHz sine of differential peak amplitude A (50, 100, 150, 200, 300
  and 400 mV) for five periods at a 50 ps step. The first period is dropped and the last four are
  resampled at 50 ps (8000 points). THD is the root sum of squares of harmonics 2 to 10 over the
  fundamental, read from the FFT bins, which fall exactly on the harmonics because the record holds
  a whole number of periods.

The whole study is one command, which takes about 30 s with two runs at a time::

    python3 studies/interp_linearity.py

It prints every table below and fails if the gains at tt differ by more than 2 %. ``--reuse``
prints the tables again from the finished runs. A run that ngspice rejects, an error line in its
log, or an output file that is missing, truncated or not numeric stops the command with the name of
the file.

Results
-------

Every figure here comes from one run of ``python3 studies/interp_linearity.py`` on this machine
(ngspice-45, the sky130A kit under /opt/pdk).

=========== ============= ============ =========== ======= ======= =================
Amplifier   Corner        Tail current Output      SA1 (V) VBA (V) Small-signal gain
                          (uA)         common mode
=========== ============= ============ =========== ======= ======= =================
interp_amp  tt            375.5        1.217 V     0.200   0.551   2.083
interp_amp  ss_1v35_hot   378.1        1.017 V     0.196   0.546   2.131
interp_amp  ff_1v65_cold  367.4        1.418 V     0.197   0.565   2.047
plain_amp   tt            375.6        1.216 V     0.198   0.551   2.074
plain_amp   ss_1v35_hot   378.3        1.016 V     0.193   0.546   2.120
plain_amp   ff_1v65_cold  367.4        1.418 V     0.195   0.565   2.036
pairs_only  tt            353.9        1.233 V     0.201   0.551   2.197
pairs_only  ss_1v35_hot   356.4        1.036 V     0.197   0.546   2.252
pairs_only  ff_1v65_cold  346.3        1.432 V     0.197   0.565   2.156
=========== ============= ============ =========== ======= ======= =================

The gains of interp_amp and plain_amp stay within 0.6 % of each other at all three corners, not
only at tt. Note that the tails mirror MTR at a drain voltage near 0.2 V (SA1) against its own
0.55 V (VBA), so each A tail carries about 90 uA rather than the 100 uA of the mirror ratio.

THD of OUTP - OUTN, in %:

============ ========== ========= =========== =========== ============ ============
Amplitude    interp_amp plain_amp interp_amp  plain_amp   interp_amp   plain_amp
(mV peak)    tt         tt        ss_1v35_hot ss_1v35_hot ff_1v65_cold ff_1v65_cold
============ ========== ========= =========== =========== ============ ============
50           0.238      0.170     0.186       0.134       0.326        0.233
100          0.954      0.686     0.744       0.537       1.321        0.948
150          2.154      1.562     1.675       1.216       3.008        2.180
200          3.823      2.810     2.969       2.177       5.359        3.960
300          8.289      6.362     6.494       4.917       11.356       8.945
400          13.355     10.839    10.754      8.517       17.325       14.598
============ ========== ========= =========== =========== ============ ============

Chord error against the small-signal gain, in %:

============ ========== ========= =========== =========== ============ ============
Amplitude    interp_amp plain_amp interp_amp  plain_amp   interp_amp   plain_amp
(mV)         tt         tt        ss_1v35_hot ss_1v35_hot ff_1v65_cold ff_1v65_cold
============ ========== ========= =========== =========== ============ ============
50           -0.95      -0.68     -0.74       -0.53       -1.30        -0.93
100          -3.75      -2.71     -2.94       -2.12       -5.13        -3.70
150          -8.22      -6.02     -6.48       -4.73       -11.21       -8.25
200          -14.06     -10.51    -11.16      -8.28       -18.95       -14.35
300          -27.81     -22.00    -22.67      -17.59      -35.71       -29.14
400          -40.92     -34.37    -34.66      -28.34      -49.40       -43.01
============ ========== ========= =========== =========== ============ ============

Largest deviation from the fitted line, referred to the input, in mV (at the output it is about
twice as large):

============ ========== ========= =========== =========== ============ ============
Fit span     interp_amp plain_amp interp_amp  plain_amp   interp_amp   plain_amp
             tt         tt        ss_1v35_hot ss_1v35_hot ff_1v65_cold ff_1v65_cold
============ ========== ========= =========== =========== ============ ============
+-50 mV      0.185      0.132     0.145       0.104       0.254        0.181
+-100 mV     1.499      1.081     1.173       0.845       2.069        1.490
+-200 mV     11.749     8.754     9.207       6.812       16.204       12.219
============ ========== ========= =========== =========== ============ ============

Comparison with the paper
-------------------------

Our result goes the other way from the paper's. At the same current, load and gain, interp_amp has
about 35 % more THD than plain_amp at every amplitude and corner (3.82 % against 2.81 % at 200 mV
and tt), and its chord error and line deviation are larger by about the same factor. Against
pairs_only the negative-gm stage changes the THD by less than 2 % either way (3.82 % against 3.81 %
at 200 mV and tt). So in our amplifier the stage does not reduce the distortion from 8.04 % to
4.64 % as in the paper, nor by any useful amount.

The reason can be read from the paper's own equation 12. The stage's share of the output (the
difference between the interp_amp and pairs_only transfers, printed by the study) compresses at
about the same rate as the pairs do, by 13.2 % at 200 mV and tt against 14.0 % for pairs_only.
When both parts of G = g_ma - g_mb lose the same fraction, their difference loses that fraction too,
so the net transfer keeps the shape of the pairs and only its scale falls by the 5 % that g_mb
takes away. A cancellation needs the negative stage to run out of current well before the positive
pairs do. MB1 to MB4, narrow and long, stay linear over about the same range as the degenerated
pairs. Spending that 5 % of gain on more degeneration instead lowers the distortion of the pairs
themselves, which is what plain_amp does.

A stage in weak inversion does run out early. On a scratch copy of the study with the first sizes
of interp_amp (MA at 12/0.15 um, loads 14.45 um) and MB1 to MB4 at 8/0.15 um, m 2, the stage's own
chord error reached 30 % at 200 mV, and interp_amp beat pairs_only clearly (THD 0.066 % against
0.140 % at 50 mV and 1.84 % against 2.35 % at 200 mV at tt). Its gain fell to 1.96, under the
interp_gain_tt row, and its bandwidth fell with the larger MB drains, so it was not taken. With MB at
4/0.15 um, m 2, on half the tail current the gain came back to 2.10 and the THD settled at that of
plain_amp (0.104 % against 0.101 % at 50 mV). Those two runs are recorded here only, and their
decks were not kept.

The paper does not say at what amplitude its THD figures were taken or what its conventional
amplifier was, so the two numbers cannot be set against one row of our table. Our 400 mV row, the
full-scale input of the front end, spans 11 to 17 % for interp_amp.

What it means for interpolation
-------------------------------

Over +-50 mV, the distance from an interpolated threshold to the two amplifiers that make it,
interp_amp stays within 0.25 mV of a straight line (referred to the input). Over +-100 mV it stays
within 2.1 mV, and over +-200 mV within 16 mV. Two identical neighbours with an odd transfer put the
midpoint threshold exactly halfway whatever their curvature, so these deviations matter where the
neighbours differ (gain mismatch) and where the averaging network pulls from amplifiers two or more
steps away. plain_amp is about a quarter better on every span.

What was not run
----------------

The study uses the device list above, the sizes of the drawn schematic, but not an extracted
layout, and no mismatch. It runs at 10 MHz only, so it says nothing about distortion near the
bandwidth or at the 250 MHz Nyquist input. The bias is an ideal 25 uA at every corner, and the
outputs drive no interpolation network. We did not try the other way to match the gains (a lower
load). The weak-inversion negative stage was tried only on the first sizes, as described above.
