Reference ladder
================

The ladder is a string of nine equal res_high_po segments between VREFP and VREFN. With the
references at VCM plus and minus 0.225 V, each segment drops 50 mV, and the eight inner taps sit at
VCM + k x 25 mV for k = 7, 5, ..., -7 (T1 at 0.975 V down to T8 at 0.625 V for VCM = 0.8 V). The
interpolating amplifiers read the taps in pairs, and VREFP and VREFN themselves feed the end dummy
amplifiers. In the flash core the taps drive only amplifier gates, so at DC they carry no current
and their accuracy depends only on how well the segments match.

Ports
-----

===== ========= ============================================
Port  Direction Use
===== ========= ============================================
VREFP in        top of the ladder, VCM + 0.225 V
T1    out       VCM + 175 mV
T2    out       VCM + 125 mV
T3    out       VCM + 75 mV
T4    out       VCM + 25 mV
T5    out       VCM - 25 mV
T6    out       VCM - 75 mV
T7    out       VCM - 125 mV
T8    out       VCM - 175 mV
VREFN in        bottom of the ladder, VCM - 0.225 V
VSS   supply    body of the resistors and the guard ring
===== ========= ============================================

Sizes
-----

Every segment (R1 at the top to R9 at the bottom) is one res_high_po_1p41 unit, 1.41 um wide and
0.965 um long, which gives 500 ohm at tt. In the continuous models that signoff simulates, a unit is
about 278 ohm of end resistance plus 230 ohm for each um of length, so 0.965 um is the length on the
5 nm grid nearest 500 ohm. The ladder then draws 100 uA from VREFP at tt, which is the plan's ladder
share of the 0.3 mA bias-and-ladder line of the power budget.

Note that the kit's older model library (sky130.lib.spice) gives a different unit. It puts a voltage
coefficient on the ends, and at 50 mV across a unit it never falls below about 593 ohm at any
length. We sized with the continuous models because they are what the sign-off runs.

Layout
------

The ladder is one ResistorArray row of R1 to R9, left to right, with a dummy unit at each end and
one ptap guard ring on VSS. The eleven units fit in one row, so nothing folds. Neighbouring units
are turned over in turn, so each tap joins the two ends it owns on one short metal2 bus. T1, T3, T5,
T7 and VREFN run along the top of the row and VREFP, T2, T4, T6 and T8 along the bottom, together
with the VSS bus of the dummies. Every tap is a port on its own bus, and no net needs metal3.

The layout is 24.97 um by 12.35 um (317.8 um2 in the sign-off's area figure) and extracts to
11 resistors, of which the two dummies have all three terminals on VSS.

The ladder is extracted with wire resistance (``parasitics = "rc"``), because series resistance is
the only thing that can move a tap at DC. Magic puts 15 to 16.5 ohm between each resistor end and
the metal of its tap, and this includes the contacts of the resistor head. We have not checked
whether the model's head resistance already covers these contacts. If it does, the extracted current
is about 6 % too low, while the tap error still shows what uneven end wiring costs.

Testbench and results
---------------------

The ladder testbench drives VREFP at 1.025 V and VREFN at 0.575 V from ideal sources and runs an
operating point. It prints ``tap_error_mv``, the largest difference between T1 to T8 and
VCM + k x 25 mV, and ``current_ua``, the current out of VREFP. The two rows ``ladder_tap_error``
(at most 2.5 mV) and ``ladder_current`` (at most 150 uA) hold them at every corner. The current
follows the sheet resistance corner and temperature, and the supply does not enter.

The schematic figures come from ``signoff sim ... ladder --schematic`` and the extracted ones from
``signoff run ... --only drc,lvs,pex,spec``, both on a scratch configuration that listed only the
ladder, its testbench and its two rows.

====================== ===== ======== ============ ============ ================
Figure                 Unit  tt       ss_1v35_hot  ff_1v65_cold Limit
====================== ===== ======== ============ ============ ================
tap error, schematic   mV    < 1e-11  < 1e-11      < 1e-11      at most 2.5
tap error, extracted   mV    0.102    0.089        0.118        at most 2.5, met
current, schematic     uA    99.97    87.29        116.91       at most 150
current, extracted     uA    93.83    82.55        108.64       at most 150, met
====================== ===== ======== ============ ============ ================

The same run passed DRC and LVS (9 resistors and 11 ports match) and extracted 16.6 fF of wiring.
With capacitance alone the extracted current is 99.74, 87.09 and 116.64 uA and the tap error stays
below 1e-11 mV.

Mismatch
--------

Both rows are judged without mismatch, where a ladder of equal segments is exact. The segments do
not match well, though. A 300-sample run of the schematic at tt
(``signoff sim ... ladder --schematic --samples 300``) gave a worst tap error of 2.61 mV on average,
with a standard deviation of 1.09 mV and a range of 0.81 to 6.28 mV, and 142 of the 300 samples were
above 2.5 mV. The current spread by 0.87 uA (one sigma). Most of the error comes from the resistor
heads, whose mismatch in the kit's model falls with the unit's width and the number of units in
parallel, but not with its length. The ladder error adds to every comparator's threshold error, so
it belongs in the offset budget, which does not count it yet.

Planted fault
-------------

The fault ``ladder_tap_open`` gives the T4 end of R5 a net of its own in the layout recipe and
leaves the schematic alone. LVS must then fail on the ladder, and it does: the layout has 12 nets
against 11, with port T4 one resistor end short. The patched recipe still writes a GDS, so the
catch is LVS and not a crash. signoff's fault check caught it in the scratch run and in
``signoff run signoff/frontend.toml --only drc,lvs,pex,faults``.
