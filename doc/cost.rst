Simulation cost
===============

The CI budget of the front-end plan rests on two figures of ngspice: the setup time of a netlist and
the time of one Newton iteration for each device. We measure both on the extracted comparator, the
netlist that ``signoff run`` writes to ``build/signoff/frontend/netlists/comparator.spice``, alone
and 23 times over, which is the size of flash_core, and project every planned CI run from them.

How it is measured
------------------

``make cost`` runs two decks on one ngspice thread. ``studies/cost_comparator.spice`` loads the
kit's continuous models the way signoff does, biases one comparator from two diodes, clocks it at
500 MHz with a 50 mV input that changes sign every period, and runs a 20 ns transient with a 5 ps
maximum step and ``.options acct``. ``studies/cost_flash_scale.spice`` is the same with 23
comparators on the same inputs (1909 devices) and a 4 ns transient. ``python3 -m
citadel_flash.cost`` reads the accounting. Setup is the sum of the netlist loading, subcircuit
expansion and parsing times. The cost of an iteration is the transient analysis time over the
transient iterations, divided by the number of transistors and resistors in the deck (parasitic
capacitors are left out).

``studies/step_study.py`` repeats the last transient of a latch_offset run, the decision 2 mV past
the trip point that the run found, at several maximum time steps, and reports the decision time,
the time points, the iterations and the analysis time of each.

Results
-------

One run of ``make cost`` on this machine, after ``signoff run signoff/frontend.toml`` had extracted
the comparator of 83 devices, gave:

.. list-table::
   :header-rows: 1

   * - figure
     - one comparator, 83 devices
     - 23 comparators, 1909 devices
   * - setup time
     - 0.78 s
     - 51.2 s
   * - one Newton iteration
     - 245 us
     - 7.97 ms
   * - one Newton iteration, per device
     - 2.95 us
     - 4.18 us
   * - iterations per accepted time point
     - 2.79
     - 2.88
   * - time points per ns of transient, 5 ps maximum step
     - 209
     - 210

The setup does not grow in proportion to the devices. Copies of the scale deck with 5, 10 and 15
comparators, run the same way, took 3.8, 8.3 and 21.2 s, so the setup per device rises from about
9 ms below 1000 devices to 27 ms at flash_core's size, nearly all of it in subcircuit and parameter
expansion. It is the largest single cost of the CI. The parasitic capacitors take about a sixth of
it (a copy of the 23-comparator deck without them took 44.4 s, against 53.2 s with them).

The step study on the latch_offset runs of the same sign-off gave, for the decision run:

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

The 10 ps row repeats what the bench itself measures, and the sign-off gave 301.8, 446.2 and
224.1 ps for the same runs. Up to 20 ps the decision agrees with the 5 ps run within 3 ps at every
corner, for a third of the iterations. At 50 ps it is 13 ps off at ss_1v35_hot, more than the 10 ps we allow. The transients
of flash_core and the front end are therefore projected at a 20 ps maximum step, about 64 time
points and 3.0 iterations a ns.

Projection for the planned CI
-----------------------------

flash_core holds 15 comparators (1245 devices), ten amplifiers of about 40 devices, the bubble logic
of about 270 devices and the ladder, about 1925 devices. (The built interp_array extracts to 652
devices, not 400, which brings flash_core to about 2180 devices. The table below still uses the
older count.) The front end adds the T/H and the clock
generation, about 2000. A run costs the setup (52 s for flash_core, 57 s for the front end, scaled
from the 1909-device deck) and 8.0 or 8.4 ms an iteration. A static sample is 128 DC points at about
3 iterations. A 72-sample transient is 144 ns, or about 28,000 iterations at the 20 ps step. Each
fault re-runs only the corners and samples of the row it must fail, and rebuilds its copy of the
project first (about 2 minutes for a flash_core layout, an estimate until flash_core is drawn).

.. list-table::
   :header-rows: 1

   * - run
     - runs
     - each
     - CPU
   * - static, flash_core, 3 corners and 40 samples
     - 43
     - 55 s
     - 39.5 min
   * - ramp, front end, 3 corners, 72 samples
     - 3
     - 292 s
     - 14.6 min
   * - fft, front end, tt, a full 72-sample transient
     - 1
     - 292 s
     - 4.9 min
   * - kickback, flash_core, 3 corners, 8 ns
     - 3
     - 65 s
     - 3.3 min
   * - th_ac, th_pedestal, bubble_patterns and the comparator benches
     - 
     - 
     - 3.2 min
   * - fault preamp_w_div4: offset row and dnl_yield row, 40 samples each at ss_1v35_hot
     - 80
     - 55 s
     - 73.6 min
   * - fault end_dummy_removed: dnl_nominal, 3 corners
     - 3
     - 55 s
     - 2.8 min
   * - fault latch_tail_halved: codes, 3 corners
     - 3
     - 292 s
     - 14.6 min
   * - faults ladder_tap_open (lvs), guard_ring_segment and centroid_finger_swap (intent check)
     - 3
     - 
     - 1.5 min
   * - rebuilds for six faults
     - 6
     - 120 s
     - 12.0 min
   * - total of the runs
     -
     -
     - 170 min

On two cores that is 85 minutes. DRC, LVS and extraction of every cell add about 8 minutes (the
plan's estimate, until the front end is drawn), and install, tests, netlists and layouts about
3 minutes, for about 96 minutes against the 60-minute limit and the 45 minutes the plan asks of
the projection. It does not close. The pending list takes only the keys of the locked list, which
has no row for the CI projection, so the shortfall is recorded here until the projection closes.

The DC sweeps of the amplifier benches showed a second cost that this projection leaves out. Under
signoff's ngspice settings (ngbehavior=hsa) nearly every point of a DC sweep of interp_amp or
interp_array falls back to gmin stepping. The same interp_amp deck ran in 2.2 s without that
setting and in 44 s with it, and the extracted interp_array took about 70 s for 181 points at each
corner, about 0.39 s a point, where the projection counts 3 iterations. Raising the iteration
limits, lowering gmin or loosening the tolerances did not remove it (scratch runs of the interp_amp
deck). A static sample of flash_core at that rate would take minutes instead of 55 s, so the static
bench must find out why before it is built.

The levers of the plan are already in the table. The 20 ps step cut each transient to a third,
and no fault re-runs a corner or a sample that its row does not read. The shortest ramp that reads
every code centre (16 codes at LSB/3 and 8 settling samples, 56 samples or 112 ns) would save
another 3 minutes of CPU. What remains is the setup of 52 s, which is 95 % of a static sample, and
the 126 static samples that the static bench and the two preamplifier faults need. At the setup
that the plan assumed (11 ms a device, 21 s) the total would be about 61 minutes on two cores. The
next steps are therefore a cheaper setup of the flash_core netlist (its subcircuit expansion, the
parasitic capacitors below a threshold) and fewer devices in the amplifiers and the bubble logic,
measured again on the extracted flash_core.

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
   * - install
     - 6
     - 8
     - 8
     - 10
   * - unit tests
     - 3
     - 5
     - 5
     - 9
   * - netlists
     - 1
     - 1
     - 1
     - 1
   * - layouts
     - 10
     - 14
     - 15
     - 52
   * - intent check
     -
     -
     - 1
     - 20
   * - signoff run
     - 190
     - 87
     - 104
     - 523
   * - total
     - 210
     - 115
     - 134
     - 615

The sign-off of the compact comparator takes half the time of the first one, because its 43
latch_offset runs simulate 83 devices instead of 177.

The intent-check change added prim_tgate and the ladder to every check, the ladder bench at three
corners and 40 mismatch samples, and three planted faults, which together cost 17 s of sign-off.

The interpolating amplifier and its array added interp_amp and interp_array to every check, the
interp_amp bench (three corners and 40 samples, each with two comparators as its load) and the
interp_array bench (three corners of a 652-device DC sweep). Together they cost about 7 minutes of
sign-off on two cores. The layouts step grew by the 30 s that the router takes on the array, and the
intent check by the 15 s that KLayout takes to extract it.
