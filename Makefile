# citadel-flash: netlists, layouts, tests and sign-off
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_CELL := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :xschem' --rcfile $(XSCHEMRC)
XSCHEM_BENCH := xschem -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :xschem' --rcfile $(XSCHEMRC)

CELLS := prim_diffpair prim_mirror prim_resarray prim_guardring prim_tgate prim_pair_sizes prim_mirror_sizes \
         comparator ladder interp_amp interp_array
BENCHES := tb_latch_offset tb_comparator_levels tb_comparator_supply tb_ladder tb_interp_amp tb_interp_array
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%.spice)

.PHONY: all netlists layouts intent signoff signoff-only test cost clean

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

# Cost of the extracted comparator, alone and 23 times over (flash_core scale), outside CI; needs a
# signoff run first for the netlist
EXTRACTED := build/signoff/frontend/netlists
# flash_core estimate: 15 comparators of 83 extracted devices, 10 amplifiers of about 40, ladder and
# bubble about 280; a static sample of about 400 iterations, a ramp corner of about 81600
COST_PROJECTIONS := --project 1925 400 --project 1925 81600
cost:
	@test -s $(EXTRACTED)/comparator.spice || { echo "no extracted comparator; run make first" >&2; exit 1; }
	@mkdir -p build/work/cost
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|' -e 's|@NETLIST@|$(abspath $(EXTRACTED)/comparator.spice)|' \
	    studies/cost_comparator.spice > build/work/cost/deck.spice
	$(PYTHON) -m citadel_flash.cost build/work/cost/deck.spice $(EXTRACTED)/comparator.spice \
	    --workdir build/work/cost $(COST_PROJECTIONS)
	@mkdir -p build/work/cost_scale
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|' -e 's|@NETLIST@|$(abspath $(EXTRACTED)/comparator.spice)|' \
	    studies/cost_flash_scale.spice > build/work/cost_scale/deck.spice
	$(PYTHON) -m citadel_flash.cost build/work/cost_scale/deck.spice $(EXTRACTED)/comparator.spice \
	    --workdir build/work/cost_scale --instances 23 $(COST_PROJECTIONS)

clean:
	rm -rf build
