Reference ladder
================

The ladder is a string of nine equal res_high_po segments between VREFP and VREFN. With the
references at VCM plus and minus 0.225 V, each segment drops 50 mV, and the eight inner taps sit at
VCM + k x 25 mV for k = 7, 5, ..., -7 (T1 at 1.175 V down to T8 at 0.825 V for VCM = 1.0 V). The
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

Every segment (R1 at the top to R9 at the bottom) is one res_high_po_5p73 unit, 5.73 um wide and
7.6 um long, which gives 503 ohm at tt. The ladder then draws 99.4 uA from VREFP at tt, which is the
plan's ladder share of the 0.3 mA bias-and-ladder line of the power budget.

The first cut followed the plan's unit of 1.41 um by about 1 um (res_high_po_1p41, 0.965 um long
for 500 ohm). It met both rows without mismatch, where a ladder of equal segments is exact, but its
segments match poorly. With mismatch on, the worst tap of each sample was 0.94 to 5.98 mV off at
ss_1v35_hot (40 samples, sigma 1.08 mV), and 142 of 300 samples at tt were over 2.5 mV. Most of that
comes from the resistor heads, whose mismatch in the kit's model falls with the unit's width and not
with its length. The 5.73 um unit has 32 times the area of the first one, and its worst tap is 0.11
to 0.97 mV off in the same 40 samples (sigma 0.17 mV). The mismatch row below keeps it there.

Note that the kit's older model library (sky130.lib.spice) gives a different unit. It puts a voltage
coefficient on the ends, and at 50 mV across a 1.41 um unit it never falls below about 593 ohm at
any length. We sized with the continuous models because they are what the sign-off runs.

Layout
------

The ladder is one ResistorArray row of R1 to R9, left to right, with a dummy unit at each end and
one ptap guard ring on VSS. The eleven units fit in one row, so nothing folds. Neighbouring units
are turned over in turn, so each tap joins the two ends it owns on one short metal2 bus. T1, T3, T5,
T7 and VREFN run along the top of the row and VREFP, T2, T4, T6 and T8 along the bottom, together
with the VSS bus of the dummies. Every tap is a port on its own bus, and no net needs metal3.

The layout is 72.5 um by 18.9 um (1394 um2 in the sign-off's area figure) and extracts to
11 resistors, of which the two dummies have all three terminals on VSS. The long side suits the
flash core, where the taps run along the row of interpolating amplifiers.

The ladder is extracted with wire resistance (``parasitics = "rc"``), because series resistance is
the only thing that can move a tap at DC. Magic puts a few ohms between each resistor end and the
metal of its tap, and this includes the contacts of the resistor head. We have not checked whether
the model's head resistance already covers these contacts. If it does, the extracted current is
about 3 % too low, while the tap error still shows what uneven end wiring costs.

Testbench and results
---------------------

The ladder testbench drives VREFP at 1.225 V and VREFN at 0.775 V from ideal sources and runs an
operating point. It prints ``tap_error_mv``, the largest difference between T1 to T8 and
VCM + k x 25 mV, and ``current_ua``, the current out of VREFP. The rows ``ladder_tap_error``
(at most 2.5 mV) and ``ladder_current`` (at most 150 uA) hold them at every corner, and
``ladder_tap_mismatch`` holds the tap error in each of 40 mismatch samples at ss_1v35_hot to the
same 2.5 mV. The current follows the sheet resistance corner and temperature, and the supply does
not enter.

The schematic figures come from ``signoff sim signoff/frontend.toml ladder --schematic`` and the
extracted ones from ``signoff run signoff/frontend.toml``, both on the 5.73 um ladder. They were
taken with VREFP at 1.025 V and VREFN at 0.575 V. The sign-off run of the amplifier repair, with the
references moved up by 0.2 V, gave the same extracted figures to the last digit shown, because the
ladder is resistors only.

====================== ===== ======== ============ ============ ================
Figure                 Unit  tt       ss_1v35_hot  ff_1v65_cold Limit
====================== ===== ======== ============ ============ ================
tap error, schematic   mV    < 1e-10  < 1e-10      < 1e-10      at most 2.5
tap error, extracted   mV    0.270    0.232        0.321        at most 2.5, met
worst of 40, extracted mV             0.840                     at most 2.5, met
current, schematic     uA    99.36    85.04        118.98       at most 150
current, extracted     uA    96.09    82.63        114.32       at most 150, met
====================== ===== ======== ============ ============ ================

The extracted tap error is the cost of the end wiring, which is not the same for every tap. A
300-sample run of the schematic at tt (``--samples 300``) put the worst tap at 0.11 to 1.03 mV.

Planted fault
-------------

The fault ``ladder_tap_open`` gives the T4 end of R5 a net of its own in the layout recipe and
leaves the schematic alone. LVS must then fail on the ladder, and it does: the layout has 12 nets
against 11, with port T4 one resistor end short. The patched recipe still writes a GDS, so the
catch is LVS and not a crash. signoff's fault check caught it in ``signoff run signoff/frontend.toml``.
