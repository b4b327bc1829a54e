Matching-intent check
=====================

Each primitive writes what it means to be into the cell's intent file (``build/gds/CELL.intent.json``):
its groups with their nets, the rail that its dummies tie to, the centroid offsets that its pattern
allows, and the box that its row takes. ``citadel_flash.intent`` holds the built GDS to that claim.
It reads the GDS with KLayout's Python module and never uses the generator's own placement numbers.

``make intent`` runs it on every built cell, and CI runs it after the layouts are built. Each problem
is printed as a line starting with ``intent: FAIL``, and the command fails if any cell has one.

How the geometry is read
------------------------

The GDS is flattened and KLayout's connectivity extraction joins diffusion, tap, poly, the contacts
and every metal up to metal5. Every net is named by the labels on it. The composer puts a plain label
(not a port) on every internal net, so that a terminal that is not a port can be named too. A gate
is poly over diffusion, and its position is the centre of that shape. Its source and drain are the
diffusion just past its two edges. A res_high_po body is poly under the poly-resistor marker, and its
terminals are the poly just past its two ends. Each device inside a primitive's box is then sorted by
its nets: into the group whose gate, drain and source nets it carries, or among the dummies when every
terminal is on the rail. A device that fits neither, or whose net has no name, is an error.

What is checked
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - check
     - requirement
   * - groups
     - every group has devices in the layout, as many as its unit count times its finger count
   * - centroids (DiffPair, CurrentMirror, centroid ResistorArray)
     - each group's centroid, weighted by gate area, lies within one grid step (5 nm) of the first
       group's centroid plus the claimed offset, across and up. A claim in unit pitches is turned into
       um with the pitch measured in the layout.
   * - dummies (DiffPair, CurrentMirror, ResistorArray)
     - every row begins and ends in a dummy whose gate, source and drain (or both resistor ends) are
       on the rail
   * - guard ring (every primitive)
     - one merged tap shape has a hole that holds every device of the primitive. Each side of the ring
       is covered by li and metal1, and no stretch of a side longer than 1 um lacks a tap contact.
   * - dummy ratio (TransmissionGate)
     - each charge-cancelling switch has the claimed share of its main switch's gate area

Groups whose nets are the same cannot be told apart in the layout. In an unmatched row (the two
equalising switches of the comparator, for example) they are counted together, and in a matched row
they are an error. The check reads rectangular rings only, and fails any other shape rather than
guessing. A missing or unreadable GDS or intent file, an intent without primitives, a group of no
units and a box with no device are failures too.

Tests and planted faults
------------------------

``tests/test_intent.py`` draws small cells with KLayout (an ABBA pair with end dummies in a ptap ring)
and checks each limit from both sides. A centroid 6 nm off fails and 5 nm passes, a ring cut by one
5 nm slit fails, and a contact gap of 1.005 um fails where 1.0 um passes. The centroid of the drawn
ABBA row is compared with a hand calculation (both groups at 2.8 um).

Two planted faults in ``tests/faults`` are entries in signoff/frontend.toml, and signoff applies each
to a copy, rebuilds prim_diffpair and runs ``make intent``:

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch does
     - failure line
   * - guard_ring_segment
     - erases the tap of the left side of prim_diffpair's ring
     - ``pair: no closed guard ring of tap is one loop around all of its devices``
   * - centroid_finger_swap
     - draws the pair's first two units swapped (BABA for ABBA)
     - ``pair: centroid of MB lies -1.2800 um across from MA's``
