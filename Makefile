# citadel-flash: netlists, layouts, tests and sign-off
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_CELL := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :xschem' --rcfile $(XSCHEMRC)
XSCHEM_BENCH := xschem -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :xschem' --rcfile $(XSCHEMRC)

CELLS := prim_diffpair prim_mirror prim_resarray prim_guardring prim_tgate prim_pair_sizes prim_mirror_sizes \
         prim_tgate_sizes comparator ladder interp_amp interp_array
BENCHES := tb_latch_offset tb_comparator_memory tb_comparator_levels tb_comparator_supply tb_ladder tb_interp_amp tb_interp_array tb_interp_chain
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%.spice)

.PHONY: all netlists layouts intent signoff signoff-only test cost static-method crossings clean

all: signoff

netlists: $(NETLISTS)

# A cell netlists as a subcircuit; a testbench as a plain deck that embeds its cells
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM_CELL) -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

build/netlist/tb_%.spice: xschem/tb_%.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM_BENCH) -o build/netlist -N tb_$*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "a cell of $< is missing from the netlist" >&2; exit 1; }

layouts: netlists
	$(PYTHON) -m citadel_flash.build $(CELLS)

# Matching-intent check of every built cell; it reads build/gds and builds nothing
intent:
	$(PYTHON) -m citadel_flash.intent $(CELLS:%=build/gds/%.gds)

signoff: layouts intent
	signoff run signoff/frontend.toml

signoff-only:
	signoff run signoff/frontend.toml

test:
	$(PYTHON) -m pytest -q tests

# Setup and iteration cost of the extracted cells under signoff's .spiceinit, outside CI: 1 to 23
# comparators (23 is flash_core scale) and the amplifier array's sweep, old and quasi-static. It needs
# the netlists of a signoff run. Each run is one ngspice thread pinned to a core of COST_CORES, with
# one run at a time on each, as other simulations may share the machine.
EXTRACTED := build/signoff/frontend/netlists
COST_NETLISTS := comparator interp_array ladder
COST_CORES ?= 4 5
cost:
	@for cell in $(COST_NETLISTS); do \
	    test -s $(EXTRACTED)/$$cell.spice || { echo "no extracted $$cell in $(EXTRACTED); run make first" >&2; exit 1; }; \
	done
	$(PYTHON) -m citadel_flash.cost --pdk-root $(PDK_ROOT) --workdir build/work/cost --cores $(COST_CORES) \
	    --comparator $(EXTRACTED)/comparator.spice --array $(EXTRACTED)/interp_array.spice \
	    --ladder $(EXTRACTED)/ladder.spice --comparator-deck studies/cost_comparator.spice --counts 1 5 10 15 23 \
	    --dc-deck studies/cost_array_dc.spice --ramp-deck studies/cost_array_ramp.spice

# Threshold sweeps of the static bench at flash_core scale against converged DC windows, outside CI
static-method:
	$(PYTHON) studies/static_method.py --cores $(COST_CORES)

# Comparator and amplifier array benches at the crossings of supply, temperature, process and
# passives that CI does not run, on the extracted netlists, outside CI; it needs the layouts and
# netlists of make
CROSSING_CORES ?= $(COST_CORES)
crossings:
	$(PYTHON) studies/crossings.py --cores $(CROSSING_CORES)

clean:
	rm -rf build
