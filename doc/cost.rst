Simulation cost
===============

The CI budget of the front-end plan rests on a few figures of ngspice: the setup time of a netlist,
the cost of a Newton iteration, the iterations that a DC point or a time point takes, and the number
of points that each bench needs. We measure them on the extracted cells that ``signoff run`` writes to
``build/signoff/frontend/netlists/``, and always under the settings that signoff writes into its own
.spiceinit (``ngbehavior=hsa``, ``ng_nomodcheck``, ``norefvalue``, ``numdgt=10`` and one thread),
because those settings change the cost more than the circuit does. Every time below is one ngspice
thread pinned to one core of this machine (an AMD EPYC), with no other simulation running, unless
the text says otherwise.

The first cost notes were taken without ``ngbehavior=hsa``. Without it ngspice keeps every model bin
of the kit while it reads the netlist, and the setup grows with the square of the device count (51 s
for 23 comparators then, 2.9 s now). The 96-minute projection built on that figure is replaced by
the one at the end of this note.

How it is measured
------------------

``make cost`` runs ``python3 -m citadel_flash.cost`` on a set of decks, each in its own folder under
``build/work/cost/``, with signoff's .spiceinit and ``.options acct``.

* ``studies/cost_comparator.spice`` clocks N extracted comparators at 500 MHz with a 50 mV input
  that changes sign every period, for 4 ns at a 20 ps maximum step (the step of the plan's
  flash_core transients). The tool repeats its instance line N times, for N = 1, 5, 10, 15 and 23.
  23 comparators (1909 devices) stand for flash_core.
* ``studies/cost_array_dc.spice`` is the extracted interp_array on the extracted ladder with the old
  181-point ``dc`` sweep of the array bench, and ``studies/cost_array_ramp.spice`` the same circuit
  with the quasi-static ramp that replaces it (section DC sweeps).

Setup is the netlist loading time plus the subcircuit and parameter expansion time. In ngspice-45
the expansion time already holds the parsing time, so the two add up to the elapsed time less the
analysis, and the old notes, which added the parsing time again, counted it twice.

``studies/static_method.py`` (``make static-method``) builds the flash_core-scale deck of the static
bench and compares the ways of finding its thresholds (section The static bench).

Setup and iterations
--------------------

``make cost`` at commit 009339c, on cores 0 and 1:

.. list-table::
   :header-rows: 1

   * - deck
     - devices
     - setup
     - iterations
     - time points
     - per iteration
     - per time point
   * - 1 comparator, 4 ns at 20 ps
     - 83
     - 0.25 s
     - 806
     - 253
     - 0.26 ms
     - 0.82 ms
   * - 5 comparators
     - 415
     - 0.52 s
     - 800
     - 253
     - 1.25 ms
     - 3.95 ms
   * - 10 comparators
     - 830
     - 1.46 s
     - 794
     - 253
     - 2.81 ms
     - 8.82 ms
   * - 15 comparators
     - 1245
     - 1.81 s
     - 802
     - 253
     - 8.17 ms
     - 25.9 ms
   * - 23 comparators (flash_core scale)
     - 1909
     - 2.92 s
     - 802
     - 253
     - 11.8 ms
     - 37.5 ms
   * - interp_array and ladder, the old dc sweep at 5 mV
     - 663
     - 1.31 s
     - 40128
     - 181 DC points
     - 1.51 ms
     - 335 ms a DC point
   * - interp_array and ladder, the ramp at 5 mV a step
     - 663
     - 0.97 s
     - 628
     - 210
     - 1.44 ms
     - 4.32 ms

The setup now grows about in proportion to the devices, about 1.5 ms a device. The cost of an
iteration grows a little faster than the device count, from about 3 us a device below 1000 devices to
6 us at flash_core's size. Every transient takes 3.2 iterations a time point at the 20 ps step, or 63
time points a nanosecond. The same 23-comparator deck with ``.options klu`` took 6.07 s of transient
analysis against 9.50 s with ngspice's default sparse solver (same 802 iterations and 253 points),
so KLU brings a time point at flash_core scale from 37.5 to 24.0 ms.

DC sweeps
---------

With ``hs`` set, ngspice-45 starts every point of a ``dc`` sweep with a full operating point from
scratch instead of continuing from the point before. Our benches bias their cells from ideal current
sources into diode-connected devices, and the direct Newton step of such a cold start fails, so the
point falls back to gmin stepping. The old array sweep above took 222 iterations and 335 ms a point,
with 177 gmin steppings in 181 points. At flash_core scale (section The static bench) a point took
2.45 s, so a static sample of 144 points would take about six minutes.

A transient does continue from the point before, so the sweeps are now transients. The swept source
moves in 20 to 50 us from its balanced value, where the first operating point converges directly, to
the start of the sweep, and then ramps across it in 1 ms. That is hundreds of thousands of times
slower than the circuits' time constants, so each time point is a DC point, and only the slow part
is saved.
The maximum time step makes each step move the input by the old sweep step. The array's ramp takes
3.0 iterations and 4.3 ms a point, against 335 ms for the cold-started points. At flash_core scale
a point of the ramp takes 36 ms with KLU (52 ms without), against 2.45 s cold.

A continued point converges in two or three Newton steps, and at the default ``reltol`` of 1e-3 that
left up to 9 uV in the array's crossings. The amplifier benches therefore set ``reltol=1e-6`` and
``vntol=1e-9``, which costs no more time points on these cells.

The amplifier benches before and after
--------------------------------------

Before is the sign-off of commit 76f5845 (``dc`` sweeps), after is ``signoff sim signoff/frontend.toml
interp_amp --samples 40`` and ``signoff sim signoff/frontend.toml interp_array`` with the benches of
commit 009339c (ramps), both on the same extracted netlists. Every figure agrees to four significant
digits, and the amplifier's offset, zero by symmetry at the nominal corners, to 0.03 uV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - ss_1v35_hot, before
     - ss_1v35_hot, after
     - ff_1v65_cold, before
     - ff_1v65_cold, after
   * - interp_amp gain
     - 2.084468
     - 2.084454
     - 2.133274
     - 2.133265
     - 2.048108
     - 2.048093
   * - interp_amp offset, mV
     - 0
     - 0.00002
     - 0
     - 0.00003
     - 0
     - 0.00002
   * - interp_amp current, uA
     - 400.2653
     - 400.2653
     - 403.1203
     - 403.1203
     - 391.9129
     - 391.9129
   * - interp_amp bandwidth, GHz
     - 0.7847241
     - 0.7847243
     - 0.6390073
     - 0.6390073
     - 0.9895329
     - 0.9895330
   * - interp_array end pull, mV
     - 7.8710
     - 7.8712
     - 8.6103
     - 8.6104
     - 7.0309
     - 7.0312
   * - interp_array inner error, mV
     - 4.9687
     - 4.9686
     - 5.7735
     - 5.7740
     - 4.1814
     - 4.1814
   * - largest change of the 15 array crossings
     - 
     - 0.4 uV
     - 
     - 0.5 uV
     - 
     - 0.3 uV

The 40 mismatch samples of interp_amp at ss_1v35_hot give an offset sigma of 4.017127 mV both times,
and no sample's offset moved by more than 0.04 uV.

The array's runs show no gmin stepping now, against 149 to 179 before. interp_amp still starts two
cold operating points in each run, the start of the ramp and the AC run at the crossing. Nodesets on
its bias and output nodes let both converge directly at every corner and in 27 of the 40 samples. In
the other 13 runs (samples 2, 6, 11, 12, 13, 16, 20, 21, 25, 28, 29, 32 and 36) each of the two
starts once with gmin stepping. That is one cold solve of a small circuit for each analysis, not one
for each point. Other nodeset values moved the failures to other samples rather than removing them.

A run of the array bench now takes about 2 s instead of 50 to 70 s, and one of interp_amp about
1 s instead of 8 to 30 s. What this saves in CI is in section CI step times.

The static bench
----------------

The static bench must find the 15 thresholds of flash_core within 0.05 mV of a fully converged DC
sweep, and one sample must take at most 20 s of one core, setup included. ``studies/static_method.py``
builds the deck at flash_core scale: the 15 extracted comparators in track (CLK high, CLKB and EQ
low) on the extracted interp_array and ladder, 1909 devices, with the bias of the amplifier benches.
A threshold is the zero crossing of the comparator's latch differential (l1 - l2), which rises
through zero as the input rises.

The reference under signoff's settings is a set of 15 short ``dc`` windows, 0.5 mV either side of
each threshold in 0.25 mV steps. Each of their 75 points is a full operating point, the most fully
converged DC solution ngspice gives, and the crossing is interpolated within 0.25 mV. At the three
nominal corners the windows agree within 1.75 uV with a 1 mV ``dc`` sweep that ngspice continued
from point to point without ``hs``, at ``reltol=1e-6``. Under a mismatch sample the two settings do
not give the same circuit: without ``hs`` ngspice draws the mismatch of the kit's devices in another
order, and the thresholds of the same seed moved by up to 14.4 mV. Every mismatch figure must
therefore be simulated under signoff's settings, as the bench will be.

The methods, run by ``studies/static_method.py`` at commit 009339c (times from runs one at a time on
core 0, the worst error over the 15 thresholds against the windows of the same case):

.. list-table::
   :header-rows: 1

   * - method
     - case
     - time points or DC points
     - setup
     - one sample, one core
     - worst error
   * - ``dc`` sweep at LSB/8 (144 points), every point cold
     - tt
     - 8 points measured
     - 3.5 s
     - 2.45 s a point, about 6 min
     - 
   * - ramp up and down in 1 us each way, LSB/8 a step
     - tt
     - 302
     - 3.5 s
     - 17.5 s (two runs at a time, one a core)
     - 6.0 uV
   * - quasi-static ramp, LSB/8 a step
     - tt, ss_1v35_hot, ff_1v65_cold, ss_1v35_hot sample 1
     - 177 to 197
     - 2.8 to 3.4 s
     - 10.7, 12.4, 17.5 and 15.0 s
     - 8.3, 7.2, 6.1 and 15.7 uV
   * - the same with ``.options klu``
     - the same four
     - 177 to 197
     - 2.6 to 3.1 s
     - 8.4, 9.2, 14.8 and 10.2 s
     - 8.6, 7.2, 6.1 and 15.7 uV
   * - quasi-static ramp with ``reltol=1e-6``
     - ss_1v35_hot
     - 693
     - 
     - 165 s (with other runs sharing its core, so only a rough figure)
     - 6.2 uV

The up-and-down ramp of 1 us lags by 1.37 to 1.43 mV each way (the latch follows the input through
about 1.6 ns of time constants), and the mean of the two crossings cancels it to 6 uV, but it needs
twice the points of the quasi-static ramp. At 0.9 mV a microsecond the quasi-static ramp lags by
about 1.4 uV over the same 1.6 ns, so one direction is enough. The tight ``reltol`` that the
amplifier benches use does not pay here, because the comparators' high gain then makes the
time-step control take four times the points.

The static bench will therefore use the quasi-static ramp at LSB/8 a step with KLU: worst error 16 uV
against the 50 uV asked, and 8.4 to 14.8 s for a sample of 1909 devices. The initial operating point
takes about 2 s of that where it falls back to gmin stepping. flash_core will hold about 2200 devices
with the bubble, bias and clock cells, so a sample is projected at 1.15 times these times, 9.7 to
17 s, and 11.7 s for a mismatch sample at ss_1v35_hot. ``citadel_flash.thresholds`` turns the
saved waveforms into thresholds (Testbenches, section Quasi-static sweeps).

Projection for the planned CI
-----------------------------

Steps four and five add flash_core, the track-and-hold and the front end, with their benches and
faults. The table prices each run from the figures above at flash_core's 2200 devices (1.15 times
the 1909-device figures): a static sample as just given, and a transient at 63 time points a
nanosecond and 27.6 ms a point with KLU, plus 3.4 s of setup and about 2 s for its first operating
point. A 72-sample run at 500 MS/s is 144 ns, or 9100 time points and 257 s. Each fault re-runs only
its row, and a flash_core fault also rebuilds its copy: about 45 s of layout (the comparator, ladder
and interp_array took 27.7 s to build together on one core), 25 s of extraction (interp_array alone
took 10.5 s) and a few seconds of LVS. DRC, LVS and extraction of flash_core and of the front end
are scaled by area from today's cells (KLayout's DRC of all eleven cells took 19 s and Magic's 24 s).

.. list-table::
   :header-rows: 1

   * - run
     - runs
     - each
     - CPU
   * - static, 40 mismatch samples at ss_1v35_hot
     - 40
     - 11.7 s
     - 7.8 min
   * - static, tt, ss_1v35_hot and ff_1v65_cold
     - 3
     - 9.7 to 17 s
     - 0.6 min
   * - fault preamp_w_div4, two entries of 40 samples at ss_1v35_hot
     - 80
     - 11.7 s
     - 15.6 min
   * - fault end_dummy_removed, dnl_nominal at three corners
     - 3
     - 12.4 s
     - 0.6 min
   * - ramp, front end, three corners of 144 ns
     - 3
     - 257 s
     - 12.9 min
   * - fft, front end, tt, a full 144 ns transient
     - 1
     - 257 s
     - 4.3 min
   * - fault latch_tail_halved, codes at three corners
     - 3
     - 257 s
     - 12.9 min
   * - kickback, flash_core, three corners of 8 ns
     - 3
     - 19 s
     - 1.0 min
   * - th_ac, th_pedestal and bubble_patterns (small cells, an estimate)
     - 
     - 
     - 1.0 min
   * - rebuilds of the four flash_core faults
     - 4
     - 75 s
     - 5.0 min
   * - DRC, LVS and extraction of flash_core and the front end
     - 2
     - 120 s
     - 4.0 min
   * - total of the new runs
     - 
     - 
     - 65.7 min

On two cores the new runs take 32.9 minutes. The CI of the quasi-static sweeps took 5.0 minutes
on two cores (section CI step times), and building and checking the intent of flash_core and the
front end adds about 1.5 minutes of layout and intent steps, which run on one core. The projection
was therefore about 39 minutes, under the 45 minutes that the plan asks, with 6 minutes to spare.
The comparator's crossing repair took today's CI to 5.6 minutes and the comparator from 83 to 86
extracted devices (45 more in flash_core, about 2 % of its runs), which brings the projection to
about 40 minutes. It assumes that signoff keeps
both cores busy through the runs.

Three measured levers carry it. The static method is the largest: at 20 s a sample the 126 static
samples alone would take 42 minutes of CPU, and at 11.7 s they take 24.6. KLU is the second: with
ngspice's default solver the transients would take 1.56 times as long and the static samples about
1.4 times, which adds about 14 minutes on two cores and takes the projection to about 53 minutes.
The third is that each fault runs only its row. What is left if a figure lands worse than projected:

* latch_tail_halved need only fail at ss_1v35_hot. A row of the codes figure at that corner alone
  would let the fault run one ramp instead of three, 4.3 minutes less on two cores.
* A ramp of 56 samples (16 codes at LSB/3 and 8 settling samples, 112 ns) instead of 72 shortens
  every front-end transient by 22 %, 3.3 minutes on two cores for the seven of them.
* flash_core with dummies only at the ends of rows and fewer, wider fingers in the amplifiers and
  comparators. Setup and iteration cost both follow the device count, so 10 % fewer devices saves
  about 10 % of every simulation, 2.8 minutes on two cores.
* A transient step of 20 ps is the longest that keeps the comparator's decision within 3 ps of the
  5 ps run (section The step study), so the step is not a lever.

The step study
--------------

``studies/step_study.py`` repeats the last transient of a latch_offset run, the decision 2 mV past
the trip point that the run found, at several maximum time steps. It ran on the sign-off of the
compact comparator, before ``make cost`` used signoff's settings, so only its decision times and
counts are used here.

.. list-table::
   :header-rows: 1

   * - maximum step
     - decision, tt
     - decision, ss_1v35_hot
     - decision, ff_1v65_cold
     - time points
     - iterations
   * - 5 ps
     - 302.4 ps
     - 448.9 ps
     - 225.0 ps
     - 829
     - 2276 to 2323
   * - 10 ps (the bench's own)
     - 301.8 ps
     - 446.8 ps
     - 223.6 ps
     - 440
     - 1277 to 1297
   * - 20 ps
     - 302.8 ps
     - 446.1 ps
     - 224.6 ps
     - 243 to 248
     - 732 to 764
   * - 50 ps
     - 301.9 ps
     - 435.9 ps
     - 219.9 ps
     - 144 to 150
     - 454 to 490

Up to 20 ps the decision agrees with the 5 ps run within 3 ps at every corner. At 50 ps it is 13 ps
off at ss_1v35_hot, more than the 10 ps we allow, so the transients of flash_core and the front end
are projected at 20 ps.

CI step times
-------------

.ci/run prints the wall time of each step. Each column is one run on a fresh clone of the project
with an empty HOME, held to two cores as the CI machine has them (``taskset -c 0,1 bash .ci/run``).

.. list-table::
   :header-rows: 1

   * - step
     - probe fix (s)
     - compact comparator (s)
     - intent check and ladder (s)
     - amplifier and array (s)
     - quasi-static sweeps (s)
     - comparator across the range (s)
     - amplifier array across the range (s)
   * - install
     - 6
     - 8
     - 8
     - 10
     - 6
     - 7
     - 8
   * - unit tests
     - 3
     - 5
     - 5
     - 9
     - 9
     - 9
     - 10
   * - netlists
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - layouts
     - 10
     - 14
     - 15
     - 52
     - 50
     - 40
     - 62
   * - intent check
     - 23
     -
     -
     - 1
     - 20
     - 22
     - 16
   * - signoff run
     - 190
     - 87
     - 104
     - 523
     - 210
     - 263
     - 386
   * - total
     - 210
     - 115
     - 134
     - 615
     - 298
     - 336
     - 490

The sign-off of the compact comparator takes half the time of the first one, because its 43
latch_offset runs simulate 83 devices instead of 177.

The intent-check change added prim_tgate and the ladder to every check, the ladder bench at three
corners and 40 mismatch samples, and three planted faults, which together cost 17 s of sign-off.

The interpolating amplifier and its array added interp_amp and interp_array to every check, the
interp_amp bench (three corners and 40 samples, each with two comparators as its load) and the
interp_array bench (three corners of a 652-device sweep). Together they cost about 7 minutes of
sign-off on two cores. The layouts step grew by the 30 s that the router takes on the array, and the
intent check by the 15 s that KLayout takes to extract it.

The quasi-static sweeps (commit 009339c) took the sign-off from 523 to 210 s on two cores, 313 s
less, with the same rows met and missed. The spec check itself took 149 s.

The comparator's crossing repair (commit d12edfe) added the comparator_memory bench (three corners
and the six runs at 1.35 V), ran comparator_supply at every corner and at 1.35 V instead of at tt
alone, with a 400 mV run before the 50 mV one, and added the six runs of latch_offset at 1.35 V.
The spec check went from 149 to 203 s on two cores, 54 s for these runs.

The amplifier repair (commit 1e047d6, on cores 0 and 1 of a machine that ran other simulations on
its other cores) took the spec check from 203 to 317 s on two cores. It added the interp_chain
bench at three corners (30 transients of up to 3.1 ns each, and the width scan where the chain
misses), the comparator_decision_cm and comparator_memory_cm rows (six more runs of each bench), and
an interp_array of 832 extracted devices instead of 652, because each MA unit now has two fingers
and every finger is a device of its own. The layouts step grew by the new prim_tgate_sizes cell and
the two-finger quads.

The 832-device array puts about 180 more devices into flash_core, about 2380 instead of the 2200 of
the projection, 8 % more for every static sample and every front-end transient. That adds about
2.5 minutes on two cores and brings the projection to about 43 minutes, under the 45 minutes that the
plan asks. The chain bench is not part of flash_core's runs.

