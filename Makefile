# citadel-flash: netlists, layouts, tests and sign-off
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)

CELLS := prim_diffpair prim_mirror prim_resarray prim_guardring
BENCHES :=
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%.spice)

.PHONY: all netlists layouts signoff signoff-only test clean

all: signoff

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

layouts: netlists
	$(PYTHON) -m citadel_flash.build $(CELLS)

signoff: layouts
	signoff run signoff/frontend.toml

signoff-only:
	signoff run signoff/frontend.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
