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
       a step and after a held full-scale step of each sign, and the least EQB pulse that keeps
       the difference within LSB/4 (see below).
     - built, run after extraction, row ``interp_settling_chain`` (pending)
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
benches tighten it to 1e-6. The cost note (Simulation cost, section The amplifier benches before
and after) compares the figures with those of the old sweeps and gives the cost of both.

``citadel_flash.thresholds`` turns the saved waveforms of such a ramp into thresholds. It reads the
``wrdata`` file of the input and the latch differentials, splits the sweep into its rising and
falling parts, and interpolates the one zero crossing of each comparator on each part. A ramp that
runs up and then down gives the mean of the two crossings, and their half-difference is the lag of
the ramp. A comparator with no crossing, more than one, or one of the wrong sense fails the run.

Settling of the amplifier into its comparators
----------------------------------------------

A comparator is strobed 1 ns after its input was last held, so part of the previous sample can still
be in its decision. The amplifier settles through its own pole, the preamplifier follows it, and
after EQ the latch follows the preamplifier through its track pole. The interp_chain bench measures
what is left of a full-scale sample at the decision. Amplifier k = 1 sits on VCM = 1.0 V with REFP
at 1.025 V and REFN at 0.975 V, and it draws its supply and its 24.5 uA bias from Vdda, as in the
interp_amp bench. Its outputs drive two comparators clocked as in the comparator benches, with CLK
high for the first nanosecond of each 2 ns period and EQB low for the first ``eqw`` of it (300 ps).
Each comparator output carries 15 fF, and VBN and VBP come from the 20 uA diodes. We read L1 and L2
of xcomp1, and xcomp2 is only load.

The differential input vd stands for the output of the track-and-hold, which follows the input
while CLK is low and holds it while CLK is high. The deck starts from the operating point with vd at
``prior`` and keeps it there through the first period, in which the comparator decides at 1 ns. As
CLK falls at 1 ns the track-and-hold starts to track, so vd moves to ``trial`` (in 30 ps), and it is
held from 2 ns. The comparator is strobed at 3 ns. The track-and-hold is ideal here, because its own
settling within the track phase is a figure of the track-and-hold (design review, finding V4). The
threshold is the trial at which the comparator decides neither way, and the bench finds it for three
histories:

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

L1 - L2 is read after the edge and not just before the strobe, because the preamplifier output can
still be moving at the strobe and keeps steering the latch input pair until the track tail is off.
Read before the strobe, the crossing missed the decisions by 17 to 70 mV in a scratch comparison
with an input that moved as CLK rose, and 100 ps after the edge it agrees with them (section Check
against decisions below).

============================ ===========================================================================
Figure                       Meaning
============================ ===========================================================================
``static_offset_mv``         static threshold minus the ideal 50 mV
``shift_after_low_mv``       threshold after the -400 mV period minus the static threshold
``shift_after_high_mv``      threshold after the +400 mV period minus the static threshold
``chain_error_mv``           the larger magnitude of the two shifts, EQB 300 ps
``eq_min_ps``                least EQB pulse, from 300 ps up in steps of 100 ps to 900 ps, that keeps
                             the chain within 12.5 mV
============================ ===========================================================================

A wider pulse is tested without a search. It holds when L1 - L2 after either step is at or under
zero 12.5 mV below the static threshold of 300 ps and at or over zero 12.5 mV above it, and the scan
stops at the first width that holds. When none does, the log says so and no ``eq_min_ps`` is printed.
The row ``interp_settling_chain`` holds ``chain_error_mv`` to at most 12.5 mV (LSB/4 at the flash
input) at every corner. The longer the pulse, the later the latch starts to track and the less of the
previous sample it sees, so the chain gives the least EQB width, and the decision time, which grows
with the pulse, gives the largest.

Results
~~~~~~~

The schematic figures come from ``signoff sim signoff/frontend.toml interp_chain --schematic
--corner C --samples 0`` and the extracted ones from ``signoff run signoff/frontend.toml``.

======================= ===== ====================== ====================== ======================
Figure                  Unit  tt                     ss_1v35_hot            ff_1v65_cold
                              (schematic / layout)   (schematic / layout)   (schematic / layout)
======================= ===== ====================== ====================== ======================
static_offset_mv        mV    0.000 / 0.061          0.000 / 0.069          0.000 / 0.066
shift_after_low_mv      mV    2.46 / 15.15           5.82 / 26.22           0.76 / 10.68
shift_after_high_mv     mV    -2.14 / -14.03         -5.26 / -24.35         -0.59 / -9.87
chain_error_mv          mV    2.46 / 15.15           5.82 / 26.22           0.76 / 10.68
eq_min_ps               ps    300 / 800              300 / none             300 / 300
======================= ===== ====================== ====================== ======================

On the schematic the chain is within LSB/4 at every corner. After extraction it misses the row by
2.7 mV at tt and by 13.7 mV at ss_1v35_hot, so ``frontend:spec:interp_settling_chain*`` stands in
the pending list with these figures. We swapped the extracted subcircuits for the schematic ones in
scratch copies of the ss_1v35_hot run (ngspice with signoff's .spiceinit). With the extracted
amplifier and the schematic comparator the error is 9.3 mV, with the schematic amplifier and the
extracted comparator 20.6 mV. Most of what extraction adds is therefore in the comparator, whose
extracted decision is also 210 ps slower than the schematic one at ss_1v35_hot (comparator note,
section After extraction).

The first form of the bench moved the input as CLK rose, at the start of the hold, which the
track-and-hold cannot do. With the amplifier and comparator of that time and the input common mode
at 0.8 V it gave 84.7, 144.5 and 58.9 mV on the schematic at tt, ss_1v35_hot and ff_1v65_cold, and no
threshold within full scale after extraction. A scratch probe with the trial at the static threshold
showed where the sample was kept. At the strobe after the -400 mV period the amplifier output was
within 2.0 mV (schematic) and 4.3 mV (layout) of its final value at tt, but the preamplifier's
P1 - P2 was still 0.24 to 0.28 V, against 0.43 V before the step. The comparator's preamplifier
recovers slowly from the swing of its own full-scale input and from the kick of the latch's decision.

We tried a reset of the preamplifier during EQB: pfets on EQB across P1 and P2 and across the load
gates G1 and G2, with the kickback nfets MN1 and MN2 removed. These were scratch builds of the
comparator, laid out and extracted but not committed, and the comparator stays as its repair left it.
With the input moving during the track phase, the extracted chain at ss_1v35_hot came to 10.4, 5.8
and 3.4 mV for EQB of 300, 400 and 500 ps. The reset also starts the preamplifier from zero, so less
of the input reaches the latch by the strobe and the latch's own mismatch counts for more. The
extracted offset sigma at ss_1v35_hot rose to 7.0, 7.4 and 9.1 mV at 300, 400 and 600 ps (the
comparator_offset row allows 8 mV, and the DNL yield budget about 6.3). The latch kept more of its
previous decision at the short widths: the memory bench gave 6.5 mV at ss 1.35 V -40 C at 400 ps and
4.8 mV at 500 ps, against 5 mV, and the trip point after a low decision sat 13.4 mV high at 300 ps. No
width met all three rows.

A second form of the reset holds P1 and P2 equal through the latch phase instead: two pfets of
1/0.35 um across P1 and P2 with their gates on CLK, the kickback nfets kept. The preamplifier then
cannot keep the kick of the decision, and it has the whole track phase to build the next input. On
the schematic at ss_1v35_hot (scratch netlists, ``signoff sim`` with the study's configuration) the
chain came to 0.63 mV, the offset sigma of 40 samples to 5.91 mV against 5.96 mV without the reset,
the memory at ss 1.35 V -40 C to 0.06 mV and the decision to 286 ps against 283 ps. A first layout,
with the two pfets in a tier of their own above the bleeds, was 3061 um2, over the 3000 um2 of
comparator_area. After extraction both of its shifts had the same sign (-16.4 and -15.3 mV at tt),
so what it left was no longer the previous sample but an offset that the clocked periods have and
the bench's static threshold, taken in the first period from the operating point, has not. That
points at unequal charge from the two pfets when they open. The next step for the comparator is the
reset on CLK, drawn symmetric and inside the comparator's area, with the static threshold taken after
a clocked period.

The figure also depends on how the bias lines are driven. With the first form of the bench and the
0.8 V common mode, VBN left its operating point under the clock by up to 14 mV and settled over about
15 periods, because one 20 uA diode feeds the tails of both comparators. Holding full scale for 16
periods instead of one raised the shifts on the schematic at tt from 84.7 and -75.1 to 150.1 and
-128.4 mV, and with VBN and VBP forced by ideal sources they were 63.4 and -57.5 mV after one period
and 65.8 and -59.6 mV after 16. The bias block will set its own share.

EQB width
~~~~~~~~~

The study deck studies/interp_chain_widths.spice runs the same search at every width from 300 to
900 ps, without the bench's early stop (``signoff sim studies/interp_chain.toml chain_widths
--corner C --samples 0``, with and without ``--schematic``). The bisection below also runs at 300,
600 and 900 ps. After extraction at ss_1v35_hot the larger shift fell from 26.0 mV at 300 ps to 19.9
mV at 600 ps and 17.5 mV at 900 ps (bisection), so no width up to 900 ps meets LSB/4 with this
comparator.

Check against decisions
~~~~~~~~~~~~~~~~~~~~~~~

studies/interp_chain_bisect.spice finds the same thresholds by bisection of full decisions. It reads
OUTP - OUTN of xcomp1 0.9 ns after the latching edge and halves the full-scale range 14 times for each
history (``signoff sim studies/interp_chain.toml chain_bisect --corner C --samples 0 -D tag=T``, with
and without ``--schematic``). The shifts in mV at EQB 300 ps, bench search / bisection:

============ ========= ======================== ========================
Corner       Netlist   after -400 mV            after +400 mV
============ ========= ======================== ========================
tt           schematic 2.46 / 2.49              -2.14 / -2.15
tt           layout    15.15 / 15.09            -14.03 / -14.01
ss_1v35_hot  layout    26.22 / 25.98            -24.35 / -24.12
============ ========= ======================== ========================

The two agree within 0.25 mV. With the first form of the bench they had agreed within 1.8 mV on the
schematic and within 0.8 to 5.6 % on shifts of 160 to 390 mV after extraction, in sign and on whether
a threshold exists in every case.

Cost
~~~~

One corner runs 30 transients, ten rounds of 1.1, 3.1 and 3.1 ns, and the width scan adds at most 24
transients of 3.1 ns when the chain misses at 300 ps. The first form of the bench took 23.5 to 27.4 s
a corner after extraction on one core (``/usr/bin/time`` around ``taskset -c 4 signoff sim
signoff/frontend.toml interp_chain --corner C --samples 0``), and a bisection of decisions to 0.05 mV
costs about 1.7 times the search of the same precision. The CI step times of the cost note include
the bench.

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
