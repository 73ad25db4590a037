# Eupane build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3

.PHONY: all views netlist layout merged signoff test sizes clean coupler-crossing layout-probe

all: views signoff

views: netlist layout merged

CELLS := trim_dac ed_core ed_bias ed_drive wurx_detector

netlist: $(CELLS:%=build/netlist/%.spice)

# The slice netlist holds the whole hierarchy, so it follows every cell below it
build/netlist/wurx_detector.spice: $(foreach cell,trim_dac ed_core ed_bias ed_drive,design/$(cell).sch design/$(cell).sym)

# Netlist a schematic for LVS. xschem exits 0 even when a symbol is missing,
# so the netlist is moved into place only once it holds the whole subcircuit.
# Each transistor also gets mult= equal to its m=, because the kit scales its
# mismatch by mult, and without it a group of m units shares one draw. The LVS
# netlist has no diffusion areas, so scripts/junctions.awk adds the kit's own
# estimate from W and nf; without it the schematic runs have no junction
# capacitance at all. Netgen drops these properties before it compares.
build/netlist/%.spice: design/%.sch design/%.sym design/xschemrc scripts/junctions.awk
	mkdir -p build/netlist $$HOME/.xschem
	rm -f $@ $@.tmp
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) xschem -n -s -q -x -r --rcfile design/xschemrc \
	  --tcl 'set undo_type memory; set lvs_netlist 1' \
	  -o build/netlist -N $*.spice.tmp design/$*.sch </dev/null
	@if ! grep -q '^\.subckt $* ' $@.tmp || ! grep -q '^\.ends' $@.tmp \
	  || grep -q 'IS MISSING' $@.tmp; then \
	  echo "$@: xschem wrote no whole subcircuit (a symbol missing?), see $@.tmp" >&2; exit 1; fi
	sed -E -i '/^X.*sky130_fd_pr__[np]fet_01v8 / s/ m=([0-9]+)/ mult=\1 m=\1/' $@.tmp
	awk -f scripts/junctions.awk $@.tmp > $@.junctions && mv $@.junctions $@.tmp
	mv $@.tmp $@

# Add the wiring and well capacitance of design/wiring.toml to the slice's schematic netlist.
# The cells' own netlists are copied beside it unchanged, because signoff reads a schematic of
# every cell; run the benches with -D schem=build/wired/{cell}.spice --schematic.
.PHONY: wired
wired: build/wired/wurx_detector.spice $(filter-out build/wired/wurx_detector.spice,$(CELLS:%=build/wired/%.spice))

build/wired/wurx_detector.spice: build/netlist/wurx_detector.spice design/wiring.toml scripts/wire_schematic.py
	$(PYTHON) scripts/wire_schematic.py build/netlist/wurx_detector.spice design/wiring.toml $@

build/wired/%.spice: build/netlist/%.spice
	mkdir -p build/wired
	cp $< $@

LAYOUTS := trim_dac ed_core ed_bias ed_drive wurx_detector

layout: $(LAYOUTS:%=build/gds/%.gds)

# The slice reads its cells' GDS and the metal each one offers for landing
build/gds/wurx_detector.gds: build/gds/trim_dac.gds build/gds/ed_core.gds build/gds/ed_bias.gds build/gds/ed_drive.gds

# Run Magic in an empty folder of its own, because a stale .mag there would replace a generated cell
build/gds/%.gds: design/%.tcl design/layout_setup.tcl design/sizes.tcl $(wildcard prim/*.tcl)
	rm -rf build/mag/$* $@ && mkdir -p build/mag/$* build/gds build/spice
	cd build/mag/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../design/$*.tcl </dev/null > ../../magic_$*.log 2>&1 || { tail -20 ../../magic_$*.log; exit 1; }
	test -s $@

# Extract every cell with Magic through signoff. -D merged= takes the project's own netlists
# out of the configuration, because they are made from these.
build/extracted/done: $(LAYOUTS:%=build/gds/%.gds) $(CELLS:%=build/netlist/%.spice)
	rm -f $@
	signoff extract -D merged= signoff/detector.toml $(LAYOUTS)
	touch $@

# Join parallel fingers into one instance each, which the benches simulate 4 to 6 times faster
merged: $(LAYOUTS:%=build/merged/%.spice)

build/merged/%.spice: build/extracted/done scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

signoff: views
	signoff run signoff/detector.toml

# Time each step, so that a growing one is seen before it breaks the CI budget.
# The unit tests run one file a worker, so a module's shared Magic or xschem runs happen once.
TEST_WORKERS ?= $(shell nproc)
test:
	@start=$$(date +%s); $(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests || exit 1; echo "== unit tests took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) views || exit 1; echo "== build took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) signoff || exit 1; echo "== signoff run took $$(( $$(date +%s) - start )) s"

sizes:
	$(PYTHON) sizing/size_core.py --write design/sizes.tcl

# Redraw the detector schematics and symbols after a change of sizes
.PHONY: schematics
schematics:
	$(PYTHON) scripts/draw_detector.py

clean:
	rm -rf build

# Probe the couplers at the ss cold crossing (ss devices, -40 C, 1.62 V), which is no
# corner of the sign-off run; the five corners run in the sign-off run as bench coupler.
# The probe reads the schematic with wiring and wells, as the project's schematic runs must.
coupler-crossing: build/wired/wurx_detector.spice
	mkdir -p build/probe
	{ head -1 benches/coupler.sp; \
	  echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice ss"; \
	  echo ".include ../wired/wurx_detector.spice"; \
	  echo ".temp -40"; \
	  tail -n +2 benches/coupler.sp | sed 's/^\.param vdd=1\.8$$/.param vdd=1.62/'; } > build/probe/coupler_ss_cold.sp
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > build/probe/.spiceinit
	cd build/probe && ngspice -b coupler_ss_cold.sp > coupler_ss_cold.log 2>&1
	grep -E '^((gate|well|ratio)_[1aq]|v[1aq]_gw|c[1aq]_ff) = ' build/probe/coupler_ss_cold.log

# Run the cout, gain, bandwidth and quad_node decks at tt with the schematic core and bias, then
# with both extracted (Magic's own extraction, fingers apart). The bias is swapped along with
# the core, because the layout draws the nMOS mirror units as two narrower fingers, and the
# ratios hold only when the reference and its copies are drawn alike.
layout-probe: build/netlist/wurx_detector.spice build/extracted/done
	sh scripts/layout_probe.sh $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
