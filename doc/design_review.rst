Design review
=============

Before any design work the front-end plan went to reviewers who had no part in it. They got only the
requirements and the plan, worked concrete cases through it at the worst corners, and reported only
faults they could show with a failing case. The plan was then fixed, and nothing in the specification
was eased.

Each cover below is the test or run that the issue for that part asks for. Where it needs a cell or
bench that is not built yet, the table names that cell or bench and its row in the pending list, and
the row stays there until the cover runs and passes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1
     - One 3-input NAND on T(i-1), T(i) and T(i+1) is not a 2-of-3 vote, because the NAND has one
       zero in its truth table and the vote needs four. At mid-scale (T01 to T08 high) the output
       reads code 7.
     - critical
     - Each bit is the 2-of-3 majority built as three 2-input NANDs feeding the 3-input NAND. T00 is
       tied high and T16 low.
     - bubble_patterns bench over every 3-bit neighbourhood, with the bubble cell (pending rows
       ``release:bench:bubble_patterns``, ``release:cell:bubble`` and ``frontend:spec:bubble_*``).
       Codes row of the ramp bench (pending row ``frontend:spec:codes*``).
   * - O2
     - ``codes_ok`` compared each ramp step with the ideal code 6.25 mV away from each threshold, which
       made it an INL limit of LSB/8. A 2 % T/H gain error puts comparator 15 at 343.1 mV and fails a
       good design.
     - major
     - ``codes_ok`` requires every code 0 to 15 as one run, in order and without sparkle. The DNL and
       INL rows judge where the transitions sit. Case R2 adds a limit of 0.5 LSB on each transition.
     - Ramp bench (pending rows ``release:bench:ramp`` and ``frontend:spec:codes*``). A unit test of
       the ``codes_ok`` decoder, written with the ramp bench, in which a shifted-threshold case must
       pass and a sparkle case must fail.
   * - O3
     - The static bench read the preamplifier outputs, so the latch never entered the offset rows. The
       latch budget of under 1 mV could not be met on a 20 fF node, which gives about 2.3 mV.
     - major
     - Thresholds are read at the latch outputs in track. The latch_offset bench bounds the
       cross-coupled pair at ss_1v35_hot, and one whole-core transient on a fixed seed is compared with
       the static thresholds of the same seed.
     - latch_offset bench of the comparator, rows comparator_offset (met after extraction, 5.4 mV
       at ss_1v35_hot) and comparator_decision (met after extraction, 485 ps at ss_1v35_hot).
       Static-against-transient comparison test, which needs flash_core and the static bench
       (pending rows ``release:cell:flash_core`` and ``release:bench:static``).
   * - O4
     - Dividing one preamplifier pair's W by four gives that comparator about 7.4 mV. This is under the
       8 mV offset limit and leaves the yield near 99.8 %, so the planted fault would not be caught.
     - major
     - The offset budget was rebalanced for the reasons given under B3. Averaging cuts the amplifier
       share and the preamplifier pair is near 2/0.3 um. The fault entry carries predicted figures, and
       its yield half is a listed miss.
     - preamp_w_div4 fault entry with its prediction (pending rows ``release:fault:preamp_w_div4`` and
       ``frontend:faults:*``).
   * - O5
     - The plan put amplifier k's crossing at k x 25 mV, but taps at VCM plus and minus k x 25 mV give
       a differential crossing at k x 50 mV. A table built from the old sentence expects code 15 at
       181 mV. The power table also gave 10 x 0.4 mA as 4.8 mA.
     - minor
     - Comparator j sits at (j - 8) x 50 mV, and each amplifier takes 0.48 mA in both tables.
     - Unit test of the ideal threshold table, written with the static bench (pending row
       ``release:bench:static``).
   * - L1
     - At ss and 1.35 V the plain active-inductor preamplifier output sits near 0.54 V hot or 0.66 V
       cold. The latch input pair over a clock pair over a tail needs 0.72 to 0.78 V, so the latch
       draws no track current and codes fails at ss_1v35_hot.
     - critical
     - A pfet bleed source carries three quarters of each preamplifier side current, and the latch has
       separate switched track and latch tails. The plan keeps a stack budget for each corner, and the
       crossing study runs it at the crossings.
     - Stack table filled by simulation at ss_1v35_hot and at ss 1.35 V -40 C. Its comparator rows come
       with the comparator (filled on the schematic, see the comparator note). Its amplifier tail row is
       interp_tail_headroom of the interp_array bench, which holds every pair tail of the ten
       amplifiers to 0.15 V over the sweep at every corner. It is met after extraction (0.156 V at
       ss_1v35_hot) since the input common mode moved to 1.0 V (finding V1 below). At 0.8 V the
       tails sat at 26 to 28 mV. The crossing study gives 0.107, 0.138 and 0.147 V at ss 1.35 V
       -40 C with R/C high, ss 1.5 V with R/C low and fs 1.35 V 85 C, which are listed misses. Codes
       row at ss_1v35_hot (ramp bench, pending row ``frontend:spec:codes*``).
   * - L2
     - Even with one dummy on each side, the network pulls the end thresholds inward by 24, 10 or
       5.5 mV for 2 Ri / R_L of 1, 2 or 3. The LSB/8 ramp check therefore failed a good design at every
       corner.
     - major
     - The ``codes_ok`` change of O2, with 2 Ri near 2 R_L so that the pull stays near 10 mV.
     - Ramp bench at the three corners (pending row ``frontend:spec:codes*``). The resistor model of
       the network (``citadel_flash.network``) reproduces 23.6, 9.8 and 5.5 mV in its unit tests, and
       the interp_array bench holds the simulated end pull to 10 mV at every corner (row
       interp_end_pull, 7.3 mV at most after extraction at 2 Ri / R_L = 2).
   * - L3
     - Removing an end dummy moves the end threshold by 37 mV at 2 Ri = 2 R_L, yet the worst inner DNL
       is only -0.27 LSB. A dnl_nominal row over the inner codes would not fail.
     - major
     - DNL counts all 16 codes, and the end codes are measured from the 0.8 Vpp edges. The end code
       then reads about +0.2 LSB on the good design and +0.7 LSB without the dummy.
     - end_dummy_removed fault entry on the dnl_nominal row (pending rows
       ``release:fault:end_dummy_removed``, ``frontend:faults:*`` and ``frontend:spec:dnl_nominal*``).
       Unit test of the DNL routine on the end-code case, written with the static bench (pending row
       ``release:bench:static``).
   * - L4
     - This is O4 seen from the limit. The 40-sample sigma of a 7.4 mV comparator exceeds 8 mV in only
       22 % of seed sets, and dnl_yield stays near 93 to 98 %.
     - major
     - As O4.
     - As O4.
   * - L5
     - A fixed latch swing cannot switch the driver inverter at both supply ends. The trip point follows
       VDD (0.65 V at ss 1.35 V and 0.83 V at ff 1.65 V), and a 0.8 V swing leaves the low level at
       0.85 V at ff_1v65_cold, above the trip point.
     - major
     - The latch swing follows VDD (I R near 0.6 VDD), or a small differential-to-CMOS stage follows
       the latch. The low level stays at least 0.1 V under the trip point at every corner.
     - comparator_low_margin row of the comparator, met after extraction at every corner (0.29 V at
       ff_1v65_cold). Codes row at ff_1v65_cold (ramp bench, pending row
       ``frontend:spec:codes*``). Crossing study (pending row ``release:study:crossings``).
   * - B1
     - The CI budget did not close. Once the Monte Carlo and ramp re-runs and the rebuilds are counted,
       the faults alone cost about 29 min, for about 75 min against the 60 min limit.
     - critical
     - The static sweep uses 1/8 LSB steps with interpolated crossings, and each fault runs only its own
       row. The 20 s netlist setup that the estimate assumed was measured again with the continuous
       models that signoff includes. It is 11 ms a device, about 12 s for flash_core, which brings the
       estimate to about 47 min. No sample count or corner is cut.
     - Measured time of each CI step, printed by the CI script and recorded in each issue's report.
       The projection of every planned CI run in the cost note, which does not close yet (see C3).
   * - B2
     - This is O4 in binomial terms. Even a design dominated by the preamplifier and sitting at its
       limit fails the 36-of-40 yield test in only 37 % of seed sets.
     - critical
     - As O4.
     - As O4.
   * - B3
     - The offset budget was made at tt and left out the negative-gm pair. With g_mb = 0.25 g_ma the
       amplifier share is 5.8 mV, the preamplifier gain falls to 1.74 at ss, and each comparator lands
       at 6.85 mV. All 15 offset rows then pass together in only 59 % of seed sets (37 % when we
       recompute it for independent comparators).
     - major
     - The budget is made at ss_1v35_hot with the negative pair, for 6 mV a comparator. Averaging brings
       the amplifiers to 2.5 to 3 mV, the preamplifier takes about 4.5 mV and the latch 1.5 mV or less
       (the front-end plan, section Budgets).
     - Static bench Monte Carlo at ss_1v35_hot on the offset rows (pending rows
       ``release:bench:static`` and ``frontend:spec:offset_c*``). The 500-sample yield run (pending row
       ``release:study:yield_500``). The amplifier's share is held by the interp_offset row (40 samples
       at ss_1v35_hot, at most 4.6 mV before averaging, 3 mV after it at the worst comparator), met
       after extraction at 4.02 mV with the negative-gm stage in place.
   * - B4
     - The latch was sized for speed (20 fF, 6/0.15 um cross pair, about 10 mV of offset of its own)
       while the budget claimed under 1 mV. Its track constant of 7.5 kohm by 60 fF (0.45 ns) leaves
       part of the previous decision at the strobe.
     - major
     - The cross pair is 16/0.38 um with about 60 fF a node, for a 60 ps regeneration constant. An
       equalising switch clears the latch at the start of track. The compact comparator drew the
       cross pair at 10/0.3 um, and the crossing repair at 10/0.15 um with pfet equaliser and
       precharge devices on EQB. Its offset stays inside the comparator_offset row.
     - latch_offset bench, rows comparator_offset (met after extraction, 5.4 mV) and
       comparator_decision (met after extraction, 485 ps at ss_1v35_hot). comparator_memory bench,
       rows comparator_memory and comparator_memory_1v35 (met after extraction, at most 3.1 mV).
   * - B5
     - The channel charge of the T/H switches changes by about 115 fF per volt. Half-size dummies
       cancel it only when the charge splits evenly, and a 40/60 split gives 8 mV at the end
       thresholds.
     - major
     - The half-size dummies stay because the specification asks for them. The residual gain error is
       budgeted at 3 % or less at every corner and measured. Case R1 carries it into the DNL rows.
     - th_pedestal bench at every corner, with track_hold (pending rows ``release:bench:th_pedestal``,
       ``release:cell:track_hold`` and ``frontend:spec:track_hold_*``).

Second review
-------------

The fixed plan was then read again against the specification, and three more faults were found. They
were found by reading the plan and the specification, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The DNL yield row leaves out the T/H. At ss_1v35_hot with every budget just met, the single end
       dummy pulls the end thresholds to plus and minus 340 mV. The static bench drives flash_core
       directly, so it sees 60 mV end codes with 15 mV of margin to the 75 mV limit. That is 2.5 sigma
       at 6 mV, for a yield of about 94 %. The T/H may add +3 % of gain, which puts the end thresholds
       at 330 mV at the front-end input and makes the end codes 70 mV wide. The margin of 5 mV is under
       1 sigma, so each end fails in about 19 % of samples. The real yield is then about 65 % while the
       static, T/H and codes rows all pass.
     - critical
     - The static bench refers its thresholds to the front-end input through the T/H transfer,
       simulated at the same corner, before it computes dnl_ok and dnl_max_lsb (Testbenches, section
       Thresholds at the front-end input).
     - Static bench with the T/H transfer on the dnl_yield and dnl_nominal rows (pending rows
       ``release:bench:static``, ``release:cell:track_hold``, ``frontend:spec:dnl_yield*`` and
       ``frontend:spec:dnl_nominal*``).
   * - R2
     - ``codes_ok`` checks order, not correctness. At ff_1v65_cold, kickback onto the held inputs that
       shifts every threshold by +30 mV (or even 60 mV) still gives every code once and in order,
       because the ramp runs to about 444 mV, past full scale. ``codes_ok`` is 1 although the input at
       the centre of every code above 0 reads one code low, and no other bench sees it.
     - major
     - ``codes_ok`` also compares each output with its known input. The ramp steps by LSB/3 through
       every code centre, and the sample at each centre must read its own code, so a transition more
       than 0.5 LSB from its ideal threshold fails (Testbenches, section Codes on the ramp). This does
       not bring back the problem of O2, whose limit was LSB/8 from the ideal code. A 2 % T/H gain
       error (7 mV at the end thresholds) still passes.
     - Ramp bench at every corner (pending rows ``release:bench:ramp`` and ``frontend:spec:codes*``).
   * - R3
     - The 500-sample yield run gates nothing. A design with a true yield of 85 % passes the 40-sample
       CI row (at most 4 failures) with a probability of about 26 %, and with fixed seeds it then
       passes on every run. ``make yield`` would find 85 % with a standard error of 1.6 % but only
       reports it.
     - critical
     - ``make yield`` fails when the 500-sample yield is below 0.9 or any comparator's 500-sample offset
       sigma is above 8 mV. A release needs a passing run on the released design.
     - ``make yield`` on the released design (pending row ``release:study:yield_500``).

Review of the compact-comparator change
---------------------------------------

The change drew the comparator in two dimensions with mirrored halves and wider units, put its
average supply current under a row of its own, and limited the wiring on the latch nodes. It was
read by a reviewer who had no part in it, with the requirements, the whole plan and the measured
comparator and cost notes, and the plan was fixed. Nothing in the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - The latch cannot give up enough current for 240 uA a comparator. Half its tail decided in
       708 ps at ss_1v35_hot on the schematic and not at all at ff_1v65_cold, where the low level
       (0.86 V) stayed above the 0.779 V trip point. Taking about 40 uA from the preamplifier
       instead raises the bleed share of the offset to about 7.3 mV after extraction.
     - critical
     - The row is 250 uA, and the 48 uA of the four inverters comes first. The amplifiers give up
       0.06 mA each so that the power table still closes. The inverters turned out to need their
       current for speed (comparator note, section From the first comparator to the compact one), so the
       preamplifier gave up 60 uA with a wider input pair and the latch tail 40 uA with larger
       loads.
     - comparator_supply row (met after extraction, 242.0 uA with the crossing repair) and
       comparator_offset row (met after extraction, 5.4 mV at ss_1v35_hot).
   * - C2
     - 10 fF of wiring on each latch node still misses 500 ps at ss_1v35_hot. The schematic and
       both extracted layouts lie on one line of about 5 ps a fF at tt and 7 ps a fF at ss, so 10 fF
       gives 504 to 522 ps, and the worst sample adds 27 ps.
     - major
     - About 5 fF including coupling, or less device capacitance on the latch nodes. The layout
       reached 19.5 and 20.1 fF, a third of it from the devices' own stripes and buses, so the row
       is met through the devices: a cross pair of 10/0.3 um, a latch input pair of 8 um a side,
       and a first inverter that drives D faster.
     - comparator_decision row after extraction at every corner (met, 485 ps at ss_1v35_hot, 341 ps
       at tt, 253 ps at ff_1v65_cold, after the crossing repair, whose latch nodes carry 25 fF of
       wiring), and comparator_decision_1v35 at 1.35 V, -40 and 85 C.
   * - C3
     - At 90 devices a comparator flash_core comes to about 2000 devices, not 1100, and the fft is a
       full 72-sample transient. The benches alone take about 78 CPU minutes and the whole CI about
       61 minutes on two cores, and device count alone cannot close it.
     - critical
     - Project from the real count, and use the transient step, the shortest ramp that reads every
       code centre and faults that re-run only what their rows need. The measured setup of a
       1909-device netlist (53 s) grows faster than the device count, and the projection does not
       close yet.
     - Projection and two-core CI time in the cost note, redone for each extracted block. The
       projection does not close yet (about 96 minutes on two cores), and the cost note records it.
   * - C4
     - The clocking line counted 1 pF. The MTS, MLS and MEQ gates of 15 comparators alone are
       0.66 pF and the T/H switches and dummies 0.37 pF, so with wiring, buffer self-load and the
       EQ pulse generator it is about 1.6 pF (1.8 mW). The bubble NANDs switch every cycle. The
       total came to about 15.2 mW even at 240 uA a comparator.
     - major
     - Clocking from summed gate loads (1.8 mW), NANDs 0.25 mW, amplifiers at 0.42 mA, total
       14.45 mW. The measured gate loads are 0.65 pF, and with the assumed wiring and buffer load
       the line is 1.62 pF (1.83 mW).
     - Power note, line by line, at 14.56 mW with the amplifiers measured after extraction, 0.06 mW
       over the plan's 14.5 mW since the pfet equaliser of the crossing repair raised the EQB load.
       Power row of the fft bench (pending row ``frontend:spec:power*``).
   * - C5
     - A common-centroid row mirrored about the cell's axis maps A onto A, so its two nets cannot
       also be mirror twins.
     - minor
     - Twin routes between the mirrored halves, and inside a common-centroid row each group tapped
       from both ends.
     - The block composer's twin check, which refuses a cell whose twin nets differ by more than
       2 um on a layer (the comparator's differ by 1.7 um), with its unit tests. comparator_offset
       row. The matching-intent check, run by CI on every built cell, holds the comparator's
       common-centroid rows to their centroids. It does not read how each group is tapped, so the
       both-ends tapping has no check of its own.

Review of the crossing repairs and the flash_core step
------------------------------------------------------

The plan was then changed to give every block a crossing study, to add rows that hold the
comparator's memory and the settling of the amplifier chain, to build the static bench around the
measured simulation cost, and to build the bubble logic, bias and clock before flash_core. The change
was read by a reviewer who had no part in it, with the requirements, the whole plan, the measured
crossing and cost figures and the drafted work, and the plan was fixed. Nothing in the specification
was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - With 20 s of one core for each static sample, the CI of steps four and five projects to about
       51 minutes on two cores, over the 45 minutes the plan allows for the next step. The 126 static
       samples take 42 core-minutes, the five front-end transients 21, the rebuilds 12 and the rest
       16. Setup alone is about 11 s of every sample.
     - critical
     - The projection counts the setup of every run and the measured iteration cost of every
       transient. Where it does not close, it names the lever that will close it (the static method,
       the device count of flash_core, the transient step or the scope of the rebuilds).
     - Simulation cost, section Projection for the planned CI, and the two-core CI step times in the
       same note, recorded for each change. Measured under signoff's own ngspice settings, a static
       sample on the quasi-static ramp takes 8.4 to 14.8 s at 1909 devices with its setup, and the
       projection comes to about 39 minutes on two cores, about 40 minutes with the comparator of
       the crossing repair.
   * - D2
     - The plan held that the DNL yield row is met once the offset rows are. A threshold Monte Carlo
       with every comparator at the 8 mV offset limit and today's end pull and inner error gives a
       yield of 26 to 63 %. With 5.6 mV of offset and the 15 mV end-pull row it gives 52 to 77 %, and
       both are well under the 90 % row.
     - major
     - The DNL yield row has a budget of its own (the front-end plan, section Budgets). The offset
       sigma at the flash input is at most 4 mV with the averaging included, the end pull at most
       10 mV and the inner error at most 5 mV, at every corner and crossing. The end-pull row is
       tightened from 15 to 10 mV.
     - interp_end_pull (now at most 10 mV) and interp_inner_error rows of the interp_array bench,
       which run in CI. After the amplifier repair they measure at most 7.3 and 4.1 mV after
       extraction at the CI corners (interpolating amplifier array note, sections Results and
       Crossings). The offset at the flash input is 3.70 mV from the sign-off figures of the
       comparator (5.77 mV over a gain of 2.11) and the amplifier (3.90 mV times the averaging
       factor 0.642), or 3.94 mV with the amplifier's schematic figure of 4.42 mV (interpolating
       amplifier note, section Bandwidth and offset). The dnl_yield row of the static
       bench is not built yet (pending rows ``frontend:spec:dnl_yield*`` and
       ``release:bench:static``).
   * - D3
     - The EQ pulse had no room. Five amplifier time constants at 0.8 GHz take 995 ps of the 1 ns
       track phase, and the latch's 0.45 ns track pole in series leaves several per cent of a held
       step at the strobe, not 0.7 %. The plan also sought the least EQ width at ss_1v35_hot, although
       the latch clears slowest at ss 1.35 V -40 C.
     - major
     - Settling is budgeted on the whole chain (the front-end plan, section Budgets). After a
       full-scale held step the threshold must lie within LSB/4 of the static threshold, with EQ and
       the latch pole included. The memory row at ss 1.35 V -40 C sets the least EQ width, and the
       chain settling row sets the largest.
     - Memory rows comparator_memory and comparator_memory_1v35 (met after extraction, at most
       3.1 mV, at ss 1.35 V -40 C, with a 300 ps EQB pulse). The chain settling row is
       interp_settling_chain of the interp_chain bench. It is met on the schematic (at most 5.8 mV)
       but not after extraction (15.2, 26.2 and 10.7 mV at tt, ss_1v35_hot and ff_1v65_cold), and
       it stands in the pending list (Testbenches, section Settling of the amplifier into its
       comparators). The chain's error falls as EQB widens, so the chain sets the least EQB width
       and the decision row the largest, the other way round from this finding's fix. The EQB width
       rows come with the clock cell and hold the pulse at the comparator pins (comparator note,
       section Ports).
   * - D4
     - The fault predictions were made before the cells. From today's cells the comparator gives
       about 2.6 mV at the flash input and a quarter-width preamplifier pair about 5.3 mV, and that
       comparator's 40-sample sigma nearly always passes the 8 mV row. At 2 Ri / R_L = 3 the
       missing-dummy pull is 26.4 mV in the network model and 0.72 to 0.88 of that in simulation,
       which moves the end code by 0.38 to 0.46 LSB, under the 0.5 LSB row. The fifteen comparators
       are one cell, so a patch to its schematic changes all of them.
     - major
     - Each prediction is made again from the measured cells before its fault entry is written, and a
       fault that is not caught stays a listed miss with its figure. The preamplifier fault places a
       variant comparator in one slot of flash_core. The repair of the interpolating amplifier records
       the missing-dummy pull at the ratio it chooses.
     - The amplifier repair chose 2 Ri / R_L = 2 (finding V1). With XA0 removed from the schematic
       array, comparator 1 sits 32.5 mV from its ideal at tt (0.89 of the model's 36.6 mV), so code
       0 has a DNL of +0.65 LSB and the fault is predicted to fail dnl_nominal (interpolating
       amplifier array note, section Missing end dummy). The fault entries come with
       flash_core, preamp_w_div4 (two entries) and end_dummy_removed, each with its prediction
       (pending rows ``release:cell:flash_core``, ``release:fault:preamp_w_div4`` and
       ``release:fault:end_dummy_removed``).
   * - D5
     - To reach 0.8 GHz the repair of the interpolating amplifier may cut the comparator's input
       capacitance, which is a third of the amplifier's load. Halving it lowers the preamplifier's gm
       by about 30 % and raises the input-referred memory about 1.45 times. The comparator already
       stops toggling at ss with res and cap low, and no CI row reaches that crossing.
     - major
     - A change to the comparator made within the amplifier repair runs the comparator's rows and its
       crossing study again.
     - The amplifier repair cut the input pair from 2 x 6 to 2 x 5 um. The comparator's rows ran
       again in the sign-off run and its crossing study in ``make crossings`` (comparator note,
       sections After extraction and Memory and the crossings), all met on the extracted comparator.
       The size of the memory grew by at most 0.13 mV at any crossing, and the least toggling input
       stayed at 5 mV at every crossing and 12 mV at ss_1v35_hot. On the schematic the supply bench no
       longer toggles at ff 1.35 V 85 C with R/C high, which is a listed miss.

Review of the amplifier repair
------------------------------

The repair of the amplifier array moved the input common mode VCM from the 0.8 V of the front-end
plan's port table to 1.0 V (VREFP 1.225 V, VREFN 0.775 V), set the network at 2 Ri / R_L = 3, gave
MA two fingers and cut the comparator's input pair to 2 x 5 um. A reviewer who had no part in it
read the requirements, the plan and a note of the change with its measured figures, and checked it
with hand calculations and small ngspice decks of their own. The change was then fixed. Nothing in
the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - At 2 Ri / R_L = 3 the missing-dummy pull is 26.4 mV in the network model and 0.67 to 0.73 of
       that in simulation, so code 0 of a front end without its end dummy reads a DNL of 0.35 to
       0.46 LSB, under the 0.5 LSB of dnl_nominal. The planted fault that the requirements ask to
       fail DNL would pass. The ratio also weakens the averaging from 0.642 to 0.695.
     - critical
     - The network went back to 2 Ri / R_L = 2, the plan's value, with Ri the same 12.3 um unit as
       the load. At VCM 1.0 V the errors that had pushed the ratio up are gone: on the schematic the
       inner error is at most 4.3 mV and the end pull 7.5 mV at every corner and crossing, against
       3.1 and 5.5 mV at ratio 2.5 and 2.3 and 4.2 mV at ratio 3. With XA0 removed,
       comparator 1 sits 32.5 mV from its ideal, so code 0 reads +0.65 LSB. The averaging factor is
       0.642 again. A threshold Monte Carlo over the network model with the simulated systematic
       errors (scratch, 200000 samples) gave a DNL yield above 99.99 % at every ratio, so the ratio
       does not trade yield for the fault.
     - interp_end_pull and interp_inner_error rows. The missing-dummy runs of the interpolating
       amplifier array note, section Missing end dummy. The end_dummy_removed fault entry comes
       with flash_core (pending row ``release:fault:end_dummy_removed``).
   * - V2
     - The stack budget's 0.15 V on the amplifier tail is still missed at ss 1.35 V -40 C: 0.775 V
       at the lowest tap less 0.675 V of gate-source voltage leaves 0.10 V (0.105 V extracted), and
       that tail carries 17 % less than the other. At ss_1v35_hot it passes by 3 mV. A VCM of
       1.06 V would close it, but the top-tap pair of the amplifiers at k = plus and minus 7 then
       leaves saturation at mid-scale at ff 1.35 V 85 C.
     - major
     - VCM stays at 1.0 V. The row interp_tail_headroom holds 0.15 V at the three CI corners, where
       it is met, and the three crossings where it is not (ss 1.35 V -40 C with R/C high, ss 1.5 V
       with R/C low, fs 1.35 V 85 C) are listed misses of the crossing study. The effect of the
       lower tail current is inside the interpolation figures of those crossings, which all meet
       their limits.
     - interp_tail_headroom row. Crossing study (``make crossings``, pending row
       ``release:study:crossings``).
   * - V3
     - The offset budget was shown to hold by 0.5 %: 3.98 mV against 4 mV. Each 40-sample sigma has a
       standard error of about 11 %, and at the 90 % upper bound of the comparator's sigma the total
       is 4.44 mV.
     - minor
     - With the network back at ratio 2 the total is 3.70 mV from the sign-off figures (comparator
       5.77 / 2.11, amplifier 3.90 x 0.642) and 3.94 mV with the amplifier's schematic sigma. The
       budget is judged on the 500-seed yield run, not on 40 samples.
     - ``make yield`` and the dnl_yield row of the static bench (pending rows
       ``release:study:yield_500`` and ``frontend:spec:dnl_yield*``).
   * - V4
     - Over the 0.8 to 1.2 V input range at 1.35 V the track-and-hold's nfet is off, and the first-cut
       30/0.35 um pfet alone gives 720 ohm at 0.8 V at ss_1v35_hot and 1.56 kohm at ss 1.35 V -40 C,
       so the T/H bandwidth is 0.44 to 0.74 GHz at ss_1v35_hot, and a full-scale step leaves 29 mV
       after 0.93 ns of track there. At VCM 0.8 V it was worse (861 ohm and 34 mV).
     - minor
     - The track-and-hold is sized when it is built. The pfet needs about 2.3 times the first-cut
       width for 320 ohm at 0.8 V at ss_1v35_hot, and its channel charge grows with it, so the
       pedestal and the track settling after a full-scale step are measured then.
     - th_ac and th_pedestal benches with the track-and-hold (pending rows ``release:cell:track_hold``,
       ``release:bench:th_ac`` and ``release:bench:th_pedestal``).

The reviewer also checked and found sound: the top-tap pairs stay in saturation at their
thresholds at every corner, the amplifier outputs sit inside the input range at which the comparator's rows run,
the ladder references stay inside the rails, the T/H pedestal gain error stays under 3 %, the power
table still closes, and the amplifier bandwidth holds 0.8 GHz at ss_1v35_hot, ss 1.35 V -40 C and
ff 1.35 V 85 C in their own model.

