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
