# rico_dsm build and simulation targets

KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/modulator.toml
JOBS ?= $(shell nproc)

export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

# Stop with one line when the kit or the flow is missing. The checks expand with the recipe, so they stop make -n as well.
NO_PDK_ROOT := PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2
NO_KIT = $(PDK_ROOT)/ihp-sg13g2 does not exist; point PDK_ROOT at the folder that holds ihp-sg13g2
NO_FLOW_HOME := FLOW_HOME is not set; point it at the OpenROAD-flow-scripts flow folder that holds platforms/ihp-sg13g2
NO_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2 does not exist; point FLOW_HOME at the OpenROAD-flow-scripts flow folder
need_kit = $(if $(PDK_ROOT),$(if $(wildcard $(PDK_ROOT)/ihp-sg13g2/.),,$(error $(NO_KIT))),$(error $(NO_PDK_ROOT)))
need_flow = $(if $(FLOW_HOME),$(if $(wildcard $(FLOW_HOME)/platforms/ihp-sg13g2/.),,$(error $(NO_PLATFORM))),$(error $(NO_FLOW_HOME)))

.PHONY: netlist layout core typ corners mc wake amp pd model decim crossings test signoff clean

netlist: $(NETLISTS)

# Netlist each leaf cell; xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	$(need_kit)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ && ! grep -q 'IS MISSING' $@

# Draw the core in Magic; GDS and .mag files stay in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/sc_int1.gds build/layout/ota.gds

MERGED := build/merged/ota.spice

layout: $(LAYOUTS) $(MERGED)

$(LAYOUTS) &: layout/core.tcl
	$(need_kit)
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@grep -q 'core: done' build/layout/magic.log || (cat build/layout/magic.log; exit 1)

# Extract the ota with Magic and merge its parallel fingers, which cuts its devices from 71 to 34
$(MERGED): build/layout/ota.gds build/netlist/ota.spice tcl/merge_fingers.tcl layout/extract.toml
	$(need_kit)
	signoff extract layout/extract.toml ota
	@mkdir -p $(@D)
	tclsh tcl/merge_fingers.tcl build/extracted/ota.spice $@

# Every simulation reads the netlists and the drawn cells from their GDS
DESIGN := netlist layout

# DRC, LVS and the amplifier and charge rows on the extracted core
core: $(DESIGN)
	$(need_kit)
	signoff run signoff/core.toml -j $(JOBS)

# Whole modulator at -0.5, 0 and +0.5 FS
typ: $(DESIGN)
	$(need_kit)
	signoff sim $(CONFIG) modulator --corner tt -j $(JOBS)

corners: $(DESIGN)
	$(need_kit)
	signoff sim $(CONFIG) modulator --corner tt,ss_cold,ff_hot -j $(JOBS)

# Fixed-seed offset runs
mc: $(DESIGN)
	$(need_kit)
	signoff sim $(CONFIG) offset --corner tt --samples 30 -j $(JOBS)

wake: $(DESIGN)
	$(need_kit)
	signoff sim $(CONFIG) wake --corner tt,ss_cold,ff_hot -j $(JOBS)

amp: $(DESIGN)
	$(need_kit)
	signoff sim $(CONFIG) amp --corner tt,ss_cold,ff_hot -j $(JOBS)

pd: $(DESIGN)
	$(need_kit)
	signoff sim $(CONFIG) pd --corner ff_hot

# Block runs, model spectra and SNDR at every corner
model: $(DESIGN)
	$(need_kit)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS)

# Decimator testbench, then place and route
decim:
	$(need_flow)
	tclsh benches/decim.tcl
	tclsh benches/decim_flow.tcl

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ff_hot_lv,ff_cold,ss_cold_bcs,ff_hot_wcs,ss_cold
build/crossings.toml: $(CONFIG) benches/crossing_corners.toml
	@mkdir -p $(@D)
	cat $^ > $@

crossings: $(DESIGN) build/crossings.toml
	$(need_kit)
	for bench in amp charge comparator logic release; do \
		signoff sim build/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings-$$bench || exit 1; \
	done

test:
	tclsh tests/measure_test.tcl
	tclsh tests/fft_test.tcl

signoff: $(DESIGN)
	$(need_kit)
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
