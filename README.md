# citadel-flash

A 4-bit, 500 MS/s interpolating flash front end on sky130 at 1.5 V, and the Python layout-primitive
library that draws it. The design follows the interpolating flash of Wang and Liu, "A CMOS 5-bit
5GSample/Sec Analog-to-digital Converter in 0.13um CMOS", sized again for sky130 at 1.35 to 1.65 V.

Every layout is drawn by Python that writes Magic Tcl and places sky130_fd_pr devices through
Magic's own generators. The primitives (common-centroid differential pairs and quads, current mirrors, transmission gates,
res_high_po arrays and guard rings) each write their matching intent as JSON next to the layout, and
a layout check of our own, in KLayout's Python module, holds the GDS to it.
Device sizes live in the xschem schematics, and the layout generators read them from the netlists
that xschem writes.

## Commands

| command | what it does |
|---|---|
| `make` | netlists every schematic, builds every layout into build/, runs the matching-intent check and then `signoff run signoff/frontend.toml` |
| `make test` | runs the unit tests |
| `make intent` | runs the matching-intent check on every built cell (after the layouts are built) |
| `make cost` | measures ngspice setup and iteration time under signoff's own ngspice settings, on 1 to 23 extracted comparators and on the amplifier array's sweep (after `make`, outside CI) |
| `make static-method` | compares the threshold sweeps of the static bench at flash_core scale for accuracy and time (after `make`, outside CI) |
| `make crossings` | runs the benches of the comparator and the amplifier array at the crossings of supply, temperature, process and passives that CI does not reach, and writes build/crossings/table.rst (after `make`, outside CI) |

`.ci/run` runs the unit tests, the build, the intent check and sign-off on a fresh machine, and prints the time of each step and the pending list.

## Tools

The project needs Magic, netgen, KLayout, xschem and ngspice on PATH, the sky130A PDK under
`$PDK_ROOT` (default /opt/pdk), Python 3.11 with pytest, numpy and the klayout module, and the sign-off command `signoff`, which is
installed and tested on the machine. `signoff` runs the kit's DRC and LVS, extracts parasitics, runs
the testbenches on the extracted netlists over corners and mismatch, and holds each figure against
the specification in signoff/frontend.limits.toml. Only a last line of SIGNOFF PASS is signed off.
A row that is not met yet stands in signoff/pending with its reason, and signoff then ends with
SIGNOFF OPEN.

## Layout of the repository

| path | contents |
|---|---|
| citadel_flash/ | primitives, Magic Tcl writer, netlist reader, block composer, sizing equations, interpolation network model |
| xschem/ | cell schematics, symbols and testbenches |
| signoff/ | frontend.toml, the locked frontend.limits.toml, pending |
| tests/ | unit tests; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for planted patches |
| doc/ | design notes, the design review table and the testbench descriptions |
| studies/ | cost decks, the time-step, static-method, clock-load and crossing studies, the linearity study of the interpolating amplifier and the random-size sweep of the primitives, all run outside CI |

Nothing drawn is committed. GDS, extracted netlists and simulation output stay in build/.
