# Eupane build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3

.PHONY: all views netlist layout signoff test sizes clean

all: views signoff

views: netlist layout

netlist: build/netlist/trim_dac.spice

# Schematic to LVS netlist: a plain .subckt trim_dac ... .ends in the symbol's
# port order (lvs_netlist: top level as a subcircuit, the kit's lvs_format
# device lines with m=, no .include/.end). Written to a temporary name and
# moved once it holds the whole subcircuit (xschem exits 0 on a missing
# symbol), so a failed run leaves no netlist.
build/netlist/trim_dac.spice: design/trim_dac.sch design/trim_dac.sym design/xschemrc
	mkdir -p build/netlist $$HOME/.xschem
	rm -f $@ $@.tmp
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) xschem -n -s -q -x -r --rcfile design/xschemrc \
	  --tcl 'set undo_type memory; set lvs_netlist 1' \
	  -o build/netlist -N trim_dac.spice.tmp design/trim_dac.sch </dev/null
	@if ! grep -q '^\.subckt trim_dac ' $@.tmp || ! grep -q '^\.ends' $@.tmp \
	  || grep -q 'IS MISSING' $@.tmp; then \
	  echo "$@: xschem wrote no whole subcircuit (a symbol missing?), see $@.tmp" >&2; exit 1; fi
	mv $@.tmp $@

layout: build/gds/trim_dac.gds

build/gds/trim_dac.gds: design/trim_dac.tcl design/sizes.tcl $(wildcard prim/*.tcl)
	mkdir -p build/gds build/spice
	magic -dnull -noconsole -rcfile $(MAGICRC) design/trim_dac.tcl </dev/null

signoff: views
	signoff run signoff/detector.toml

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) all

sizes:
	$(PYTHON) sizing/size_dac.py --write design/sizes.tcl

clean:
	rm -rf build
