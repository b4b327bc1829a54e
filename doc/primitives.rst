Primitive library
=================

Every transistor and resistor in our layouts is a unit device drawn by Magic's own generator
(``magic::gencell`` on the sky130 PCells). The primitives (DiffPair, DiffQuad, CurrentMirror,
ResistorArray, Transistors, TransmissionGate and GuardRing) decide where each unit goes and which bus
each terminal joins. A unit of a matched row is one finger, or an even number of fingers with its
drain between its sources, so that the unit is symmetric about its own centre and the interleaved
units keep their centroid (MA of the interpolating amplifier is two fingers a unit). A unit of a
Transistors row (tails, switches, inverters) may have any number of fingers on shared diffusion,
which a schematic asks for with nf, and such a row needs no dummies.
The primitives do not know the generator's geometry in advance, so the device probe asks Magic for
it. The probe draws each distinct unit once, writes the cells out, and reads back three things from
the .mag files: where the generator puts the device's origin (the offset), its outline and
diffusion, and the metal1 of its diffusion stripes and gate pads. The result is cached in
``build/work/layout/probe`` by model, W, L and finger count. Every wire of a row is drawn from these
numbers, so an error in the probe moves every wire against the device's own metal.

Short multi-finger devices are a trap. At L = 0.15 um the generator staggers the gate contacts of
neighbouring fingers above and below the device, and the probe then refuses the device by name. Such
devices are drawn as m units of one finger.

Block composer
--------------

``citadel_flash.blocks.floorplan`` draws a cell from the floorplan that its recipe in
``citadel_flash/blocks/cells.py`` states. The floorplan is a stack of tiers, bottom to top. A tier
holds groups left to right, centred on the cell's vertical axis, and a stack of groups can take one
place in a tier. A group is one or more primitives of one well type side by side inside one guard
ring, and neighbouring n-wells closer than the well spacing are joined. A primitive can be drawn
mirrored, read right to left with its buses at the same heights, so that a twin on the other side of
the axis is its exact mirror image.

Each row brings metal2 buses that span only the terminals they join, and the buses of a
common-centroid row all span the whole row, so that each group is tapped from both ends. The router
joins a net with one metal3 riser where its buses overlap, and otherwise with a metal3 spine reached
along each bus or by a short metal4 jog. Dummies and rows at a ring's side tie to the ring, and the
ring ties to its rail from its bottom or its top side. A recipe can name:

.. list-table::
   :header-rows: 1

   * - entry
     - effect
   * - twins
     - pairs of nets routed as mirror images; the cell is refused if a pair differs by more than 2 um
       on a routing layer
   * - critical
     - nets routed first, which every other net keeps 2.5 um clear of where it can
   * - beside
     - nets (supplies, bias, clocks) routed on one spine on each side of the cell, so that both
       halves see the same wiring

The comparator note shows the comparator's floorplan and what it gives.

Jogs
----

A bus that the spine does not lie along gets a jog: a metal3 riser on the bus, a metal4 trunk at
some height over to the spine, and a via3 at each end of the trunk. The spine grows to reach every
trunk, and it is drawn together with its jogs only once every bus of the net has one. So the router
plans all the jogs of a net first and holds each planned jog to these rules:

- A jog riser keeps 0.3 um of metal3 from the spine's column at every height, because the spine will
  reach the riser's own trunk. A riser 0.38 um wide therefore sits at least 0.68 um from the spine's
  centre line, on either side.
- A jog riser keeps 0.3 um of metal3 from every riser planned before it, and a trunk keeps 0.3 um of
  metal4 from every trunk planned before it.
- Against what is already drawn, a piece of the same net in the same column or track may touch it and
  merge. Anything else keeps the spacing, so two pieces of one net never end a few tens of nm apart.

Without the plan, a jog was checked only against shapes already drawn. A transmission gate with nfet
1/0.3 um and pfet 1/0.5 um, two units each and no dummies, then got an OUT jog 0.17 um from its own
spine, and one with nfet 1/0.15 um times 4 and pfet 1/0.79 um times 2 with dummies got a CLKB jog
0.02 um from its spine (met3.2 in both). The unit tests in ``tests/test_floorplan.py`` place a jog just
inside and just past each spacing, on both sides of the spine or of the other jog.

A row at the side of its ring may also let its buses grow over the 0.5 um between the row and the ring.
A net takes that room only when it finds no route along its rows, so the cells that routed before are
drawn as before (their Magic scripts are unchanged). A one-unit row of short devices needs it. With
one nfet unit under L = 0.28 um, the IN and OUT buses have less room than two metal3 columns take,
and such a gate used to be refused. A net that still finds no route is refused with the devices of its
buses and their sizes. A unit test that gives the router no jog column at all holds this message::

    tgate_cell: net IN: no free metal3 spine between y = 3.81 and 3.85 um, for the buses of
    tgate_nmos (MN nfet_01v8_lvt 1/0.15 um m = 1) and tgate_pmos (MP pfet_01v8_lvt 1/0.35 um m = 1)

Degenerated pairs and quads
---------------------------

A DiffPair built with ``degenerated=True`` has a source of its own on each side, joined by its
degeneration resistor and fed by a tail each, and it refuses two sides on one source. A DiffQuad
holds two pairs in one common-centroid row, so that all four devices share one centroid (ABCD...
DCBA). It is the input stage of the interpolating amplifier, where one pair compares INP with REFP
and the other INN with REFN with their drains crossed. The four devices need one even unit count,
and the two drains of each pair must differ. Every bus of the row spans it, like a pair's, so the
mirror-image nets of the two halves route as twins. The matching-intent check holds a DiffQuad to
its centroids and end dummies as it does a DiffPair.

Transmission gate
-----------------

``TransmissionGate`` is an nfet_01v8_lvt switch and a pfet_01v8_lvt switch between the same two nets,
the nfet gated by the clock (CLK) and the pfet by its complement (CLKB). A ring takes one well type, so
the gate is drawn as two halves, ``nmos`` in a ptap ring and ``pmos`` in an ntap ring, and the recipe
places them as two groups of one tier with nmos on the left. Each half is one row of units, and the
router joins the IN, OUT and clock buses of the two halves across the gap between the rings. The pmos
half is the mirror image of the nmos half, so the output ends of both rows meet at the cell's axis and
the inputs sit at the outer ends. We keep OUT short because it is the hold node in the track and hold.
A gate built with ``mirrored=True`` is drawn the other way round, for the second side of a differential
track and hold.

Dummy switches are optional. When they are used, every switch gets one on its input side and one on
its output side, each with source and drain on its own end and its gate on the other clock (CLKB for
the nfet dummies, CLK for the pfet dummies). A dummy has exactly half the gate area of its switch, at
the switch's L and nf. A switch of an even unit count takes dummies of its own unit at half its count.
A switch of an odd count takes dummies of its own count at half its W, as the one-unit nfet of the
track and hold does (20/0.15 um, with dummies of 10/0.15 um). A row reads input dummy, switch, output
dummy. The first switch unit turns its input side
towards the input dummy and the units then alternate. Note that the rows end in no rail dummies. The
half-size devices are switches with their gate off their diffusion, so LVS keeps them and they must be
drawn in the schematic.

The constructor refuses, with a LayoutError that names the parameter (``nfet``, ``pfet``,
``nfet_dummies`` or ``pfet_dummies``):

- a dummy that is not half of its switch in the way above, or whose L or nf differ from it
- dummies on one switch only, or a dummy pair that is not two devices
- a pfet shorter than 0.35 um
- a switch or dummy of the wrong model (an nfet where the pfet belongs, for example)
- switches that do not join the same two nets, switches on one gate net, a gate or body on a
  switched net, and a body net shared by both halves
- a dummy that is not shorted across one end of its switch, that sits on the same end as the other
  dummy, that shares its switch's clock or that has another body net

Each half states its own intent:

.. list-table::
   :header-rows: 1

   * - key
     - content
   * - primitive, name, part
     - ``TransmissionGate``, the half's name (``tgate_nmos``), ``nmos`` or ``pmos``
   * - model, unit
     - the model and the w, l and nf of the switch's unit
   * - mirrored
     - whether the row reads right to left
   * - groups, nets
     - unit count and d, g, s and b nets of each device
   * - pattern
     - unit order by letter, the switch as A (``BBAAAACC``)
   * - dummies
     - 0, because the rows end in no rail dummies
   * - ring, rail
     - ptap and the nfet body net, or ntap and the pfet body net
   * - device_ratio
     - total pfet W over total nfet W
   * - dummy_ratio
     - 0.5, or null without dummies

The test cell prim_tgate draws one gate with dummies. It has no testbench, so charge injection and
how well the dummies cancel it have not been simulated.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W / L (um)
     - units
   * - MN
     - nfet_01v8_lvt
     - 2 / 0.15
     - 4
   * - MNDI, MNDO
     - nfet_01v8_lvt
     - 2 / 0.15
     - 2 each
   * - MP
     - pfet_01v8_lvt
     - 3 / 0.35
     - 4
   * - MPDI, MPDO
     - pfet_01v8_lvt
     - 3 / 0.35
     - 2 each

The cell was checked with ``signoff run --only drc,lvs,pex`` on a scratch configuration that listed
only prim_tgate. DRC, LVS and extraction passed. The layout is 23.6 by 8.0 um (189 um2) and extracts
to 16 transistors, which LVS matches to the six schematic devices once parallel units are merged.
Extraction gives 39 fF of wiring capacitance, of which 5.6 fF lies between IN and OUT.

Reading the .mag scale
----------------------

Magic writes a .mag file in the coarsest grid that holds all of its coordinates. sky130A's lambda is
10 nm. A file whose coordinates are all even in 5 nm units is written in lambda and carries no
``magscale`` line, while a file with any odd coordinate is written in 5 nm units with
``magscale 1 2``. The probe used to read every file as 5 nm units. Whenever a generated device landed
with its origin on even coordinates, the offset came back as half of the real one (``[42, 104]``
instead of ``[84, 208]`` for nfet_01v8_lvt 1.51/0.26 um) and every bus of the row missed the device
metal by 0.21 um across and 0.52 um down. Extraction still ran, so only DRC and LVS showed it.

``citadel_flash.magic.read_mag`` now reads the scale that each file states, and lambda where it states
none. It refuses a file that does not start with ``magic``, a ``magscale`` line that is not two
positive whole numbers, two such lines, a coordinate that falls off the 5 nm grid at the stated scale,
a rectangle or transform it cannot read, and a subcell placed without a transform. The probe also
gives each device a top cell of its own. Before, all devices of one probe run shared one top cell, so
the scale of that file, and with it the bug, depended on which other sizes happened to be probed in
the same run. Cached shapes carry a probe version, and shapes cached by the older probe are drawn
again.

The unit tests in ``tests/test_magic_probe.py`` read the same placement as Magic wrote it at both
scales (``tests/fixtures/magic_probe``), the same device written by us at both scales, and Magic's
device cell again at a quarter of lambda, and require the same geometry in um each time. Garbled
files must fail with a message that names the file and the fault.

Size cells
----------

Two cells hold the sizes that failed, so that DRC and LVS on every signoff run guard the probe.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 24 28

   * - cell
     - primitive
     - model
     - W / L (um)
     - units and pattern
   * - prim_pair_sizes
     - DiffPair
     - nfet_01v8_lvt
     - 1.51 / 0.26
     - 8 + 8, ABABABABBABABABA
   * -
     - DiffPair
     - nfet_01v8_lvt
     - 4.99 / 0.18
     - 6 + 6, ABABABBABABA
   * -
     - DiffPair
     - pfet_01v8_lvt
     - 4.86 / 0.64
     - 2 + 2, ABBA
   * - prim_mirror_sizes
     - CurrentMirror
     - pfet_01v8_lvt
     - 5.22 / 0.7
     - reference 4, outputs 6 and 1, ABABBCBBABA
   * -
     - CurrentMirror
     - nfet_01v8_lvt
     - 6.89 / 0.3
     - reference 2, outputs 2 and 5, ABCCCCCBA
   * -
     - CurrentMirror
     - nfet_01v8_lvt
     - 3.53 / 0.26
     - reference 4, output 1, AABAA
   * -
     - CurrentMirror
     - nfet_01v8_lvt
     - 1.29 / 0.57
     - reference 3, output 1, AABA

Each row ends in one dummy on both sides, so the cells extract to 38 and 37 devices. They have no
testbench.

To see that the cells do guard the probe, both were built once with the fixed probe and once with a
copy whose scale reading was put back to the old one (every file read as 5 nm units), and each build
went through ``signoff run --only drc,lvs,pex`` on a scratch configuration that listed only these two
cells. With the old reading both cells failed DRC (49 and 37 KLayout m1.2 errors, 1649 and 1222 Magic
met1.2 errors for the pair and the mirror cell) and LVS (for example 8 nfets in the pair cell's
layout against 4 in its schematic). With the fix both passed DRC, LVS and extraction.

A third cell, prim_tgate_sizes, guards the router with four transmission gates, one in each tier.
The first two are the gates whose jogs came too close to their own spine. The last two are the
track-and-hold switch, with its half-size dummies and without them, whose one-unit nfet the router
used to refuse. All devices are nfet_01v8_lvt and pfet_01v8_lvt, with W and L in um.

.. list-table::
   :header-rows: 1

   * - gate
     - nfet switch
     - pfet switch
     - dummies on each side
   * - tgate1
     - 1 / 0.3, 2 units
     - 1 / 0.5, 2 units
     - none
   * - tgate2
     - 1 / 0.15, 4 units
     - 1 / 0.79, 2 units
     - nfet 1 / 0.15, 2 units, and pfet 1 / 0.79, 1 unit
   * - tgate3
     - 20 / 0.15, 1 unit
     - 30 / 0.35, 1 unit of 2 fingers
     - nfet 10 / 0.15, 1 unit, and pfet 15 / 0.35, 1 unit of 2 fingers
   * - tgate4
     - 20 / 0.15, 1 unit
     - 30 / 0.35, 1 unit of 2 fingers
     - none

The gates share CLK, CLKB, VDD and VSS, and each has its own IN and OUT. In a whole
``signoff run signoff/frontend.toml`` the cell passed DRC, LVS and extraction. It is 1229 um2,
extracts to 28 transistors and carries 139 fF of wiring capacitance, of which 51 fF lies between
VDD and VSS and 8.9 and 8.0 fF between IN and OUT of tgate3 and tgate4. It has no testbench.

To see that the cell guards the jog rule, it was also built with a copy of the router that leaves
the spine out of the jog plan, and checked with ``signoff run --only drc,lvs`` on a scratch
configuration that listed only this cell. DRC then failed with 2 KLayout m3.2 and 28 Magic met3.2
errors, in tgate1 and tgate2, while LVS passed. The copy of the router without the room beside a
row refuses tgate4 outright.

Odd unit counts
---------------

A common-centroid row mirrors its left half onto its right half. One group with an odd unit count
takes the centre position and still shares the centroid. Two odd groups cannot both sit at the
centre, so they take the two middle positions. Their centroids then lie half a pitch over each
group's count from the centre, which is the least that any order of the units allows (a unit test
compares it with every order of a few small patterns). A 1:3 mirror is drawn as
``dummy MREF MREF MOUT MREF dummy``, with MOUT 2/3 of a unit pitch right of MREF's centroid.

A row of more than 16 units folds into two sub-rows, and each unit of the bottom sub-row is then
mirrored through the centre of the array onto a unit of the same group in the top sub-row. With two
odd groups the two odd units take the two slots beside that centre, one in each sub-row. An 8:7:9
mirror, for example, has 12 slots a sub-row with the centre at (5.5, 0.5), MOUT1's odd unit at (5, 0)
and MOUT2's at (6, 1), so their centroids lie (-0.5, -0.5)/7 and (0.5, 0.5)/9 of a pitch and a
sub-row from the reference.

Every transistor primitive states the centroid offset of each group from its first group (the
reference of a mirror, side A of a pair) in its intent, as unit pitches across and sub-rows up. It is
zero for a true common centroid. Three or more odd groups are refused, with the primitive, the
groups and their counts named in the message. DiffPair still asks for an even count a side, since a
pair with an offset between its halves is not what anyone using it would expect.

Size sweep
----------

``studies/size_sweep.py`` draws cells of random legal sizes (DiffPair, CurrentMirror with three
groups of which at most two are odd, and a series ResistorArray of three units) and writes a
configuration that lists them, so that ``signoff run --only drc,lvs`` judges them. With ``--kinds``
it draws TransmissionGates too, each switch of 1 to 8 units and half of the gates with half-size
dummies. The default leaves the gates out, so the earlier seeds still draw the same cells. It runs
outside CI. Every run with the fixed probe passed DRC and LVS on every cell:

.. list-table::
   :header-rows: 1

   * - run
     - cells
     - of which mirrors with two odd groups
     - DRC and LVS
   * - ``size_sweep.py 20261221 30`` (W up to 7 um, up to 8 units a group)
     - 15 pairs, 7 mirrors, 8 arrays
     - 2, one of them folded
     - 30 of 30 pass
   * - ``size_sweep.py 7 40 --max-units 12 --max-width 12``
     - 12 pairs, 12 mirrors, 16 arrays
     - 6, three of them folded
     - 40 of 40 pass
   * - ``size_sweep.py 20261222 12``, block composer
     - 3 mirrors, 9 arrays
     - none
     - 12 of 12 pass
   * - ``size_sweep.py 20261223 30``, block composer
     - 14 pairs, 5 mirrors, 11 arrays
     - 2
     - 30 of 30 pass
   * - ``size_sweep.py 20261224 15 --kinds pair mirror resistors tgate``, jogs planned against the spine
     - 3 pairs, 5 mirrors, 5 arrays, 2 gates (one with a one-unit switch)
     - 1
     - 15 of 15 pass
   * - ``size_sweep.py 20261225 15 --kinds tgate``, the same router
     - 15 gates, 5 with dummies, 2 with a one-unit switch
     - none
     - 15 of 15 pass
   * - ``size_sweep.py 20261226 40 --kinds tgate --max-units 3 --max-width 12``, the same router
     - 40 gates, 20 with dummies, 19 with a one-unit switch
     - none
     - 40 of 40 pass

The runs from seed 20261222 on drew the cells with the block composer that replaced the single column
of rows. None of the random gates had a one-unit nfet under 0.28 um, which prim_tgate_sizes holds.

In an earlier sweep of the same kind, the intent of a folded 8:7:9 mirror showed its two odd units at
the ends of the two sub-rows, 0.79 and 0.61 of a pitch from the reference. The layout was clean, so
DRC and LVS could not see it. The fold now follows the rule above.
