Interpolation network model
===========================

The interpolation network of interp_array joins the outputs of ten amplifiers (k = -9, -7, ..., 9)
through two equal resistors Ri between every pair of neighbours. Amplifier k crosses zero at
k x 50 mV of differential input, and the midpoint between two neighbours crosses halfway between
them. The 15 comparators read the eight inner outputs and the seven midpoints between them and get
thresholds at (j - 8) x 50 mV. The amplifiers at k = -9 and 9 are end dummies. They feed no
comparator, and their only job is to load the ends of the network like the inner amplifiers do.

``citadel_flash.network`` solves this network at DC so that we can see how far the real thresholds
sit from the ideal ones, how much a missing dummy costs and how much the resistors average the
amplifier offsets.

Model
-----

Each amplifier output is a linear source A (Vin - k x 50 mV - offset) behind its load R_L. One side
of the differential circuit is enough because the network is the same on both sides. The nodal
equations are solved with R_L = 1, and the only parameter that matters is the ratio 2 Ri / R_L. The
gain A scales every node alike and does not move any crossing.

With one dummy a side, the end comparators still see fewer neighbours on the outside than on the
inside, so their thresholds are pulled toward the centre. The end pull is the error of comparator 1
against -350 mV, positive toward the centre. Comparator 15 has the same pull by symmetry. A missing
amplifier takes its source and load with it, and its output node stays on the resistors. The
missing-dummy figure is the error of comparator 1, again from its ideal, when the dummy at k = -9
is gone.

The averaging factor is the factor by which one amplifier's random input offset appears at a
comparator threshold. Each crossing moves by a weighted sum of the amplifier offsets, with weights
that add up to one, so for equal independent sigmas the threshold sigma is the amplifier sigma times
the root sum of squares of the weights. As an example, at a ratio of 2 an amplifier sigma of 5 mV
appears as 2.7 mV at comparator 8 and 3.2 mV at comparators 1 and 15. Comparators with even j read
midpoints and average better (0.54 at a ratio of 2) than those that read amplifier outputs (0.62).

Results
-------

The table was printed by ``python3 -m citadel_flash.network``. ``--ratio`` takes other ratios.

===== =========== ========================= ==================== =================================
Ratio End pull    End pull, dummy missing   Averaging, centre    Averaging, worst (comparator)
===== =========== ========================= ==================== =================================
1     23.58 mV    61.76 mV                  0.473                0.563 (1)
2     9.81 mV     36.60 mV                  0.537                0.642 (1)
3     5.50 mV     26.38 mV                  0.572                0.695 (1)
===== =========== ========================= ==================== =================================

Rounded to 0.1 mV, these are the figures of the Design review of the front-end plan (findings L2
and L3), which came from a nodal solution made elsewhere. A larger ratio leaves less end pull
but averages less, and the plan's choice of 2 Ri near 2 R_L sits in the middle. At a ratio of 2 the
pull falls off quickly inside the array (9.8, 6.2 and 2.6 mV at comparators 1, 2 and 3). Comparators
1 and 15 have the same averaging factor, and the table names the lower one.

Comparison with simulation
--------------------------

The same command compares simulated crossings with the model::

    python3 -m citadel_flash.network --ratio 2 --compare tests/cases/network/interp_array_tt.txt

The file holds the 15 crossings in mV, comparator 1 first, separated by commas or white space over
any number of lines, with ``#`` starting a comment. A value that is not a number, an empty field or
a count other than 15 stops the comparison with the file name and line. The command prints the
simulated value, the model value and their difference for every comparator, and the largest
difference.

The file above holds the crossings of the interp_array bench at tt on the schematic, from
``signoff sim signoff/frontend.toml interp_array --schematic -j 2`` (Interpolating amplifier array,
section Results on the schematic). Comparators 9 to 15 mirror 7 to 1 with the sign turned.

========== ============ ======== =============
Comparator Simulated mV Model mV Difference mV
========== ============ ======== =============
1          -341.91      -340.19  -1.72
2          -294.84      -293.78  -1.05
3          -248.10      -247.38  -0.72
4          -198.86      -198.34  -0.52
5          -149.66      -149.31  -0.35
6          -99.89       -99.59   -0.30
7          -50.00       -49.86   -0.14
8          0.00         0.00     0.00
========== ============ ======== =============

Every simulated threshold sits closer to its ideal than the model's, by 1.72 mV at comparators 1
and 15 and by 0.14 mV at comparators 7 and 9. The end pull is 8.09 mV against the model's 9.81 mV.
Three things that the model leaves out explain this, and two of them work against each other.

First, the amplifier's output resistance is not R_L alone, because the drains of its pairs add
their own. In a scratch operating point at tt, 10 uA into OUTP of amplifier k = -1 at its crossing
gave 1409 ohm, against 1510 ohm for one 12 um unit with 0.1 V across it. The network therefore
works at about 2 Ri / R_L = 2.14, and ``--ratio 2.14`` brings the largest difference down to
0.85 mV.

Second, the gain is not the same in every amplifier. The tails on the low tap starve toward the ends
of the array, and the gain at tt falls from 2.08 at k = 1 and 3 to 1.96 at k = 7 and 1.76 at the
dummies (Interpolating amplifier array, section Headroom at the end amplifiers). A weaker dummy
holds the end of the network less firmly. In a linear solution with these gains at a ratio of 2.14
(a scratch calculation), comparator 1 is pulled in by 12.5 mV, which is more than the model's.

Third, the amplifiers limit. Their differential output flattens at about 0.53 V at tt, 0.62 V at
ss_1v35_hot and 0.44 V at ff_1v65_cold. At tt an amplifier 200 mV from its own crossing gives 85 %
of its linear output, and one 300 mV away gives 72 %. At an end threshold the amplifiers toward the
centre are that far away, so they pull less on the end nodes than the model has them do. This
outweighs the lower gain of the end amplifiers and leaves the simulated pull under the
model's. It also sets the order of the corners, with the largest pull at ss_1v35_hot, where the
outputs limit highest, and the smallest at ff_1v65_cold.

We have not fitted a model that holds all three. The comparison was run at tt only.

What the model leaves out
-------------------------

Amplifier saturation is not modelled. Near an end threshold the amplifiers toward the centre are
far from their own crossings and clip, which weakens their pull on the end nodes, and the simulated
pull is smaller than the model's. The model also takes R_L as the whole output resistance and gives
every amplifier the same gain. The comparators' input current is left out because the
preamplifier gates draw none at DC. Resistor mismatch, the node capacitance and settling are also
outside the model.
