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

    python3 -m citadel_flash.network --ratio 2 --compare crossings.txt

The file holds the 15 crossings in mV, comparator 1 first, separated by commas or white space over
any number of lines, with ``#`` starting a comment. A value that is not a number, an empty field or
a count other than 15 stops the comparison with the file name and line. The command prints the
simulated value, the model value and their difference for every comparator, and the largest
difference. The simulated interp_array does not exist yet, so this comparison has not been run. It
is meant for the tt corner.

What the model leaves out
-------------------------

Amplifier saturation is not modelled. Near an end threshold the amplifiers toward the centre are
far from their own crossings and clip, which weakens their pull on the end nodes, so the real pull
will be smaller than the model's. The comparators' input current is left out because the
preamplifier gates draw none at DC. Resistor mismatch, the node capacitance and settling are also
outside the model.
