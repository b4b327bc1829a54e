Testbenches
===========

Every bench is an xschem testbench that netlists to a plain ngspice deck. ``signoff run`` simulates
the short form on the extracted netlists at the three corners of the specification (tt, ss_1v35_hot
and ff_1v65_cold), with fixed seeds where a row asks for mismatch. Rows whose name ends in _1v35
run each corner's process and passives again at 1.35 V, at -40 and at 85 C, and rows whose name
ends in _cm run the comparator with its input common mode 0.20 and 0.42 V under VDD instead of
0.34 V (the parameter cm_drop of the comparator benches). A figure is printed as ``name = number``
and judged against the row of the same name. ``make crossings`` runs the benches of the comparator
and of the amplifier array outside CI at the crossings of the comparator note.

Code widths are counted for all 16 codes. Code 0 runs from the -400 mV full-scale edge to the first
threshold and code 15 from the last threshold to +400 mV. DNL is each width over 50 mV, minus one,
and a code is missing when its width is zero or less.

.. list-table::
   :header-rows: 1
   :widths: 14 12 40 34

   * - bench
     - cell
     - what it does
     - state
   * - latch_offset
     - comparator
     - Transient trip-point search at 500 MS/s, 40 seeds at ss_1v35_hot for the offset, plus the
       decision time and the latch low level against the driver trip point at every corner.
     - built, rows ``comparator_offset``, ``comparator_decision``, ``comparator_decision_1v35``,
       ``comparator_decision_cm`` and ``comparator_low_margin``
   * - comparator_memory
     - comparator
     - The same trip-point search after a low and after a high decision, without mismatch. Half the
       difference of the two trip points is the memory of the previous decision.
     - built, rows ``comparator_memory``, ``comparator_memory_1v35`` and ``comparator_memory_cm``
   * - comparator_supply
     - comparator
     - 20 ns at 500 MS/s with a held input of 400 mV and then 50 mV that changes sign at the start of
       every track phase. Checks that the decision alternates in every latch phase, reads both outputs
       at the end of each track phase against a bubble NAND replica, and prints the average current
       from the comparator's own VDD over the last eight periods of the 50 mV run only if the decision
       alternated.
     - built, rows ``comparator_toggle``, ``comparator_toggle_1v35``, ``comparator_track_high``,
       ``comparator_track_high_1v35`` and ``comparator_supply`` (tt)
   * - comparator_levels
     - comparator
     - Operating point in track, latch low level and a replica of the first inverter, for the stack
       table of the comparator note. No row reads it.
     - built
   * - ladder
     - ladder
     - Operating point with VREFP at 1.225 V and VREFN at 0.775 V. Gives the largest tap error
       against VCM + k x 25 mV over T1 to T8 and the current from VREFP.
     - built, rows ``ladder_tap_error``, ``ladder_current`` and ``ladder_tap_mismatch`` (40 samples
       at ss_1v35_hot)
   * - interp_amp
     - interp_amp
     - Amplifier k = 1 on VCM = 1.0 V with two comparators in track on its outputs. A quasi-static
       ramp of the differential input from 0 to 100 mV (see below) finds the crossing (offset), the
       gain, the output level and the current from the amplifier's own supply there, with the bias
       diode. An AC run at the crossing gives the -3 dB frequency.
     - built, run after extraction, rows ``interp_gain``, ``interp_gain_tt``, ``interp_bandwidth``,
       ``interp_settling``, ``interp_offset`` (40 samples at ss_1v35_hot) and ``interp_current``
   * - interp_array
     - interp_array
     - The array on a ladder cell (VREFP at 1.225 V, VREFN at 0.775 V) and VCM = 1.0 V, with 245 uA
       into VBA. A quasi-static ramp of vd from -450 to 450 mV in 5 mV steps finds the crossing of
       every OPj - ONj and its error against (j - 8) x 50 mV, the output level at each crossing and
       the lowest pair tail drain of the ten amplifiers over the ramp.
     - built, run after extraction, rows ``interp_end_pull``, ``interp_inner_error``,
       ``interp_tail_headroom``, ``interp_out_level_low`` and ``interp_out_level_high``
   * - interp_chain
     - interp_amp
     - Amplifier k = 1 into two comparators clocked at 500 MS/s. The comparator's threshold without
       a step and after a held full-scale step of each sign, and the widest EQB pulse that keeps
       the difference within LSB/4 (see below).
     - built, run after extraction, row ``interp_chain``
   * - static
     - flash_core
     - Quasi-static ramp of the differential input in LSB/8 steps with the latches held in track
       (see below). Each threshold is interpolated at the zero crossing of its latch output and then
       referred to the front-end input.
     - not built, ``release:bench:static``
   * - ramp
     - frontend
     - Transient at 500 MS/s on a slow ramp whose points fall on every code centre (see below).
     - not built, ``release:bench:ramp``
   * - fft
     - frontend
     - 64 coherent samples after 8 settling samples, input at 29/64 of the sample rate, 0.8 Vpp. Gives
       ENOB and the power from VDD and every reference.
     - not built, ``release:bench:fft``
   * - kickback
     - flash_core
     - Input held at mid-scale. The largest excursion of any ladder tap from its DC value while the
       latches switch.
     - not built, ``release:bench:kickback``
   * - th_ac
     - track_hold
     - AC in track mode into the flash input load, -3 dB bandwidth.
     - not built, ``release:bench:th_ac``
   * - th_pedestal
     - track_hold
     - Hold steps across the input range at every corner. Gives the gain error and the pedestal.
     - not built, ``release:bench:th_pedestal``
   * - bubble_patterns
     - bubble
     - Every 3-bit neighbourhood, single bubbles included, against the 2-of-3 majority.
     - not built, ``release:bench:bubble_patterns``

Quasi-static sweeps
-------------------

signoff runs every deck with ``ngbehavior=hsa``, and under that setting ngspice starts every point
of a ``dc`` sweep from a cold operating point instead of the point before. Our benches bias their
cells from ideal current sources into diode-connected devices, and the direct Newton step of a cold
start fails there, so nearly every point fell back to gmin stepping. The sweeps are therefore run as
transients instead. The swept source moves in 20 to 50 us from its balanced value, where the first
operating point converges directly, to the start of the sweep, and then ramps across it in 1 ms.
The circuit's time constants are a few nanoseconds, so each time point is a DC point that starts
from the one before, and only the slow part of the ramp is saved. The maximum time step is set so
that each step moves the input by the old sweep step. A continued point takes two or three Newton
steps, which at the default ``reltol`` leaves several microvolts in a crossing, so the amplifier
benches tighten it to 1e-6. doc/cost.rst compares the figures with those of the old sweeps and
gives the cost of both.

``citadel_flash.thresholds`` turns the saved waveforms of such a ramp into thresholds. It reads the
``wrdata`` file of the input and the latch differentials, splits the sweep into its rising and
falling parts, and interpolates the one zero crossing of each comparator on each part. A ramp that
runs up and then down gives the mean of the two crossings, and their half-difference is the lag of
the ramp. A comparator with no crossing, more than one, or one of the wrong sense fails the run.

Settling of the amplifier into its comparators
----------------------------------------------

A comparator is strobed 1 ns after its input last moved, so part of the previous sample can still
be in its decision. The amplifier settles through its own pole, the preamplifier follows it, and
after EQ the latch follows the preamplifier through its track pole. The interp_chain bench measures
what is left of a full-scale sample at the decision. Amplifier k = 1 sits on VCM = 0.8 V with REFP
at 0.825 V and REFN at 0.775 V, and it draws its supply and its 25 uA bias from Vdda, as in the
interp_amp bench. Its outputs drive two comparators clocked as in the comparator benches, with CLK
high for the first nanosecond of each 2 ns period and EQB low for the first 300 ps of it. Each
comparator output carries 15 fF, and VBN and VBP come from the 20 uA diodes. We read L1 and L2 of
xcomp1, and xcomp2 is only load.

The differential input vd is held the way the track-and-hold holds it, constant through a period and
changed as CLK rises. The deck starts from the operating point with vd at ``prior``, keeps it there
through the first period, in which the comparator decides at 1 ns, and moves vd to ``trial`` as CLK
rises at 2 ns. The comparator is strobed at 3 ns. The threshold is the trial at which the comparator
decides neither way, and the bench finds it for three histories:

========== =================================================== ===================
History    Input before the period under test                  L1 - L2 read at
========== =================================================== ===================
static     none (first period, from the operating point at     1.1 ns
           the trial)
after low  -400 mV for one period                              3.1 ns
after high +400 mV for one period                              3.1 ns
========== =================================================== ===================

Each search round runs one transient for each history at the middle of its bracket, reads L1 - L2
100 ps after CLK starts to fall, and keeps the half of the bracket across which it changes sign.
Ten rounds from -400 to 400 mV leave a bracket of 0.8 mV, and the threshold is interpolated linearly
between its ends. A bracket that still reaches an end of the range holds no threshold within full
scale. The deck then prints no figure for that history and says so in its log, and the row fails
without a value.

We first read L1 - L2 just before the strobe, where the latch is still a linear amplifier of the
preamplifier output. That reading misses what the input does while CLK falls. After a full-scale
step the preamplifier output is still moving fast at the strobe, and it keeps steering the latch
input pair until the track tail is off. In scratch decks without the output loads, the zero
crossing before the strobe put the thresholds after the two steps at 167.0 and -51.2 mV at tt,
where bisection of decisions found 134.9 and -25.3 mV, and at 263.5 and -131.4 mV at ss_1v35_hot
against 193.5 and -73.9 mV. 100 ps after the edge the latch has taken all that the input gives it,
and its crossing agrees with the decisions (section Check against decisions below).

============================ ===========================================================================
Figure                       Meaning
============================ ===========================================================================
``static_offset_mv``         static threshold minus the ideal 50 mV
``shift_after_low_mv``       threshold after the -400 mV period minus the static threshold
``shift_after_high_mv``      threshold after the +400 mV period minus the static threshold
``chain_error_mv``           the larger magnitude of the two shifts, EQB 300 ps
``eq_max_ps``                widest EQB pulse from 300 ps up, in steps of 100 ps to 900 ps, that keeps
                             the chain within 12.5 mV
============================ ===========================================================================

``eq_max_ps`` is printed only when ``chain_error_mv`` holds at 300 ps. A wider pulse is then tested
without a search. It holds when L1 - L2 after either step is at or under zero 12.5 mV below the
static threshold of 300 ps and at or over zero 12.5 mV above it, and the scan stops at the first
width that fails. When 300 ps already fails, the log says that no width holds. The row
``interp_chain`` holds ``chain_error_mv`` to at most 12.5 mV (LSB/4 at the flash input) at every
corner.

Results
~~~~~~~

The schematic figures come from ``signoff sim signoff/frontend.toml interp_chain --schematic
--corner C --samples 0`` and the extracted ones from the same command without ``--schematic``,
after ``signoff run signoff/frontend.toml --only pex``, each on one core. "none" marks a history
with no threshold within full scale.

======================= ===== ====================== ====================== ======================
Figure                  Unit  tt                     ss_1v35_hot            ff_1v65_cold
                              (schematic / layout)   (schematic / layout)   (schematic / layout)
======================= ===== ====================== ====================== ======================
static_offset_mv        mV    0.000 / 0.056          0.000 / 0.065          0.000 / 0.059
shift_after_low_mv      mV    84.66 / none           144.47 / none          58.89 / none
shift_after_high_mv     mV    -75.14 / none          -124.63 / none         -53.42 / -363.40
chain_error_mv          mV    84.66 / none           144.47 / none          58.89 / none
eq_max_ps               ps    none / none            none / none            none / none
======================= ===== ====================== ====================== ======================

The row is missed at every corner. The locked pending list has no entry for it yet, so sign-off
fails on it. After extraction the comparator keeps its previous decision over the whole input range
after a full-scale step of either sign at tt and ss_1v35_hot, and after the -400 mV step at
ff_1v65_cold, so a full-scale sample that follows one of the other sign is decided wrong there. The
bisection below finds the same.

Most of the previous sample is in the comparator's preamplifier, not in the amplifier. A scratch
probe of the same deck with the trial at the static threshold (50 mV) read both differences at the
strobe. Before the step P1 - P2 was 0.43 V.

================================================= ============ ============ =====================
At the strobe, after the -400 mV period           tt schematic tt layout    ss_1v35_hot layout
================================================= ============ ============ =====================
amplifier OUTP - OUTN left (at the input)         2.0 mV (1.0) 4.3 mV (2.0) 10.1 mV (4.7)
preamplifier P1 - P2 left                         0.24 V       0.28 V       0.28 V
================================================= ============ ============ =====================

The amplifier's own share is inside LSB/4 even after extraction. The preamplifier has come back by
less than half of its full-scale swing, so the row cannot be met by the amplifier alone.

The figure also depends on how the bias lines are driven. Under the clock VBN leaves its operating
point (0.5456 V at tt) by up to 14 mV and settles over about 15 periods, because one 20 uA diode
feeds the tails of both comparators. We held full scale for more periods before the step in a
scratch copy of the deck on the schematic at tt. VBN at the step (in the +400 mV run) and the two
shifts were:

=============================== ======= ======= ======= ======= =======
Periods of -400 or +400 mV      1       2       4       8       16
=============================== ======= ======= ======= ======= =======
VBN at the step, V              0.5594  0.5569  0.5540  0.5519  0.5512
shift after -400 mV, mV         84.7    103.5   125.6   144.1   150.1
shift after +400 mV, mV         -75.1   -90.5   -108.2  -123.4  -128.4
=============================== ======= ======= ======= ======= =======

With VBN and VBP forced to their operating-point values by ideal sources, the shifts were 63.4 and
-57.5 mV after one period and 65.8 and -59.6 mV after 16. One full-scale period, as the bench runs
it, therefore understates a long full-scale hold by up to 65 mV at tt with these diodes, and the
bias block will set its own share.

EQB width
~~~~~~~~~

The study deck studies/interp_chain_widths.spice runs the same search at every width from 300 to
900 ps, without the bench's early stop (``signoff sim studies/interp_chain.toml chain_widths
--corner C --samples 0``, with and without ``--schematic``). The larger shift in mV was:

======================= ====== ====== ====== ====== ====== ====== ======
EQB, ps                 300    400    500    600    700    800    900
======================= ====== ====== ====== ====== ====== ====== ======
tt, schematic           84.7   80.2   77.1   73.5   68.7   62.7   56.3
ss_1v35_hot, schematic  144.5  123.4  112.7  103.3  93.5   83.2   73.3
ff_1v65_cold, schematic 58.9   58.0   57.3   56.2   54.0   50.4   46.3
tt, layout              none   none   none   300.8  261.5  228.3  198.9
ss_1v35_hot, layout     none   none   none   none   none   307.5  260.4
ff_1v65_cold, layout    none   none   343.7  311.0  278.3  244.3  211.7
======================= ====== ====== ====== ====== ====== ====== ======

The error falls as the pulse widens, at every corner. While EQB is low the latch ignores the
preamplifier, and a wider pulse lets it start tracking later, when less of the previous sample is
left. So this chain puts no upper bound on EQB between 300 and 900 ps, and at present no width in
that range meets LSB/4. The static threshold moved by less than 0.2 mV over the widths.

Check against decisions
~~~~~~~~~~~~~~~~~~~~~~~

studies/interp_chain_bisect.spice finds the same thresholds by bisection of full decisions. It reads
OUTP - OUTN of xcomp1 0.9 ns after the latching edge and halves the full-scale range 14 times for each
history (``signoff sim studies/interp_chain.toml chain_bisect --corner C --samples 0``, with and
without ``--schematic``). The shifts in mV, bench search / bisection:

============ ========= ======= ======================== ========================
Corner       Netlist   EQB, ps after -400 mV            after +400 mV
============ ========= ======= ======================== ========================
tt           schematic 300     84.66 / 84.33            -75.14 / -74.90
tt           schematic 600     73.49 / 73.29            -65.87 / -65.72
tt           schematic 900     56.32 / 56.30            -51.29 / -51.22
ss_1v35_hot  schematic 300     144.47 / 142.72          -124.63 / -123.14
ss_1v35_hot  schematic 600     103.29 / 102.59          -90.79 / -90.19
ss_1v35_hot  schematic 900     73.35 / 73.10            -65.73 / -65.58
ff_1v65_cold schematic 300     58.89 / 58.79            -53.42 / -53.42
ff_1v65_cold schematic 600     56.19 / 56.15            -51.14 / -51.12
ff_1v65_cold schematic 900     46.27 / 46.29            -42.60 / -42.58
tt           layout    300     none / none              none / none
tt           layout    600     300.83 / 294.34          -250.00 / -245.07
tt           layout    900     198.92 / 196.14          -164.09 / -161.77
ss_1v35_hot  layout    300     none / none              none / none
ss_1v35_hot  layout    600     none / none              -387.60 / -366.99
ss_1v35_hot  layout    900     260.41 / 253.08          -215.45 / -209.77
ff_1v65_cold layout    300     none / none              -363.40 / -355.81
ff_1v65_cold layout    600     311.05 / 307.37          -250.70 / -247.95
ff_1v65_cold layout    900     211.69 / 210.11          -170.97 / -169.68
============ ========= ======= ======================== ========================

The two agree within 1.8 mV on the schematic. After extraction, where the shifts are 160 to 390 mV,
the search reads 0.8 to 5.6 % further from the static threshold than the decisions. They agree in
sign and on whether a threshold exists in every case.

Cost
~~~~

One corner runs 30 transients, ten rounds of 1.1, 3.1 and 3.1 ns. Timed with ``/usr/bin/time``
around ``taskset -c 4 signoff sim signoff/frontend.toml interp_chain --corner C --samples 0``, under
signoff's own .spiceinit (``ngbehavior=hsa``, one thread):

=================== ====== =========== ============
Netlists            tt     ss_1v35_hot ff_1v65_cold
=================== ====== =========== ============
schematic           10.0 s 8.5 s       12.4 s
extracted           27.4 s 24.1 s      23.5 s
=================== ====== =========== ============

In a whole ``signoff run signoff/frontend.toml -j 2`` on two cores (353.6 s in all), the three runs
of the bench took 22.2, 19.2 and 22.4 s. A chain that meets the row adds the width scan, at most 24
transients of 3.1 ns, which we estimate from the time of a round at 25 to 30 s more after
extraction. A bisection of decisions to 0.05 mV took 125.9 s for three widths at tt after
extraction, against 169.8 s for the search at seven widths, so the search costs about 0.6 of a
bisection of the same precision.

Thresholds at the front-end input
---------------------------------

The static bench drives flash_core directly, but a chip sees its thresholds through the
track-and-hold. A hold-mode gain error of +3 % moves the end thresholds from 340 mV to 330 mV and
widens the end codes from 60 to 70 mV, which leaves only 5 mV to the 0.5 LSB limit. So the static
bench first runs the track-and-hold alone at the same corner and on the same seed, fits its held
output against its input (gain and offset), and divides every threshold through that transfer before
``dnl_ok``, ``dnl_max_lsb`` and ``inl_max_lsb`` are computed. A bench that cannot produce the
transfer fails rather than falling back to the core thresholds.

Codes on the ramp
-----------------

``codes_ok`` is 1 only when all of these hold:

* every code 0 to 15 appears as one run, in ascending order, with no sparkle, code 0 first and code
  15 last;
* the sample at the centre of each code, (j - 7.5) x 50 mV for code j, reads exactly code j.

The ramp moves in steps of LSB/3 through the code centres, so its points never land on an ideal
threshold (they sit at the centre and 16.7 mV either side of it). A transition more than 0.5 LSB from
its ideal threshold flips a code-centre reading and fails the row. A uniform shift of +30 mV, which
still gives every code once and in order, is caught this way. The end pull of the interpolation
network (about 10 mV) and a 3 % track-and-hold gain error (another 10 mV) stay inside the 25 mV
window.

Yield over 500 seeds
--------------------

``make yield`` runs the static bench at ss_1v35_hot over 500 seeds, outside CI. It reports the DNL
yield and each comparator's offset sigma with their confidence intervals, and it exits non-zero when
the yield is under 0.9 or any comparator's sigma is over 8 mV. The 40 fixed seeds of CI can pass a
design whose true yield is 85 % (about one seed set in four does), so a release also needs a passing
``make yield`` run on the released design. The pending row ``release:study:yield_500`` stays until
that run exists.
