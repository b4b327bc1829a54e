Simulation cost
===============

The CI budget of the front-end plan rests on two figures of ngspice: the setup time of a netlist and
the time of one Newton iteration for each device. We measure both on the extracted comparator, the
netlist that ``signoff run`` writes to ``build/signoff/frontend/netlists/comparator.spice``, and
project them to flash_core.

How it is measured
------------------

``make cost`` runs the deck ``studies/cost_comparator.spice`` on one ngspice thread. The deck loads
the kit's continuous models the way signoff does, biases the comparator from two diodes, clocks it
at 500 MHz with a 2 mV input that changes sign every period, and runs a 20 ns transient with
``.options acct``. ``python3 -m citadel_flash.cost`` reads the accounting. Setup is the sum of the
netlist loading, subcircuit expansion and parsing times. The cost of an iteration is the transient
analysis time over the transient iterations, and it is divided by the number of transistors and
resistors in the extracted netlist (parasitic capacitors are left out).

Results
-------

One run of ``make cost`` on this machine, after ``signoff run signoff/frontend.toml`` had extracted
the comparator, gave:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - devices in the extracted comparator
     - 177 (34 of them dummies)
   * - setup time
     - 2.12 s
   * - setup per device, after the first 0.3 s
     - about 10 ms
   * - one Newton iteration
     - 548 us
   * - one Newton iteration, per device
     - 3.1 us
   * - iterations per accepted time point
     - 2.71
   * - time points per ns of transient
     - 209

The setup per device agrees with the 11 ms of the plan. The iteration costs about half of the
plan's 5.8 us a device.

Projection for flash_core
-------------------------

Each unit device of a primitive is a device of its own in the extracted netlist, and every row
carries its dummies, so the comparator extracts to 177 devices where its schematic has 30. With 15
comparators (2655 devices), ten amplifiers of about 40 units each, the ladder and about 270
transistors of bubble logic, flash_core comes to about 3340 devices, three times the plan's 1100.

.. list-table::
   :header-rows: 1

   * - run
     - iterations
     - setup
     - iterations' time
   * - one static sample, 128 DC points at about 3 iterations each
     - 400
     - about 34 s
     - 4.1 s
   * - one ramp corner, 144 ns at 209 points a ns and 2.71 iterations a point
     - 81600
     - about 34 s
     - 844 s

The iteration times are the ``--project`` lines of the same ``make cost`` run. At this size the
static bench costs about 40 s a sample, so its 43 runs take about 14 minutes on two cores against
the plan's 6. Three ramp corners take about 44 minutes on two cores against 6. The budget does
not close with flash_core drawn this way. The levers, in the order of the plan, are a transient
step sized to the clock edges (the deck above uses a 5 ps maximum step), fewer and wider units in
the tails (the comparator's three tails alone are 72 units), and fewer points a sweep. This must be
settled before flash_core is laid out, and the cost is measured again on its extracted netlist.

CI step times
-------------

.ci/run prints the wall time of each step. The first column is one run on a fresh clone of the
project as of the comparator commit, with an empty HOME, on all 8 cores of this machine. The second
is one run on a fresh clone after the probe fix and the two size cells, with an empty HOME, held to
two cores as the CI machine has them (``taskset -c 0,1 bash .ci/run``).

.. list-table::
   :header-rows: 1

   * - step
     - comparator commit, 8 cores (s)
     - probe fix, 2 cores (s)
   * - install
     - 11
     - 6
   * - unit tests
     - 5
     - 3
   * - netlists
     - 1
     - 1
   * - layouts
     - 15
     - 10
   * - signoff run
     - 89
     - 190
   * - total
     - 121
     - 210

On two cores the signoff run takes a little more than twice as long, with the 43 latch_offset
runs shared by two cores instead of eight. The two size cells add 75 devices that are only checked
in DRC, LVS and extraction. A signoff run of these three checks on the two cells alone, on all cores
of this machine, took 6, 1 and 1 s.
