# rico_dsm build and simulation targets

KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/modulator.toml
JOBS ?= $(shell nproc)

export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

.PHONY: netlist layout core typ corners mc wake amp pd model decim crossings test signoff clean

netlist: $(NETLISTS)

# Netlist each leaf cell; xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ && ! grep -q 'IS MISSING' $@

# Draw the core in Magic; GDS and .mag files stay in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/sc_int1.gds build/layout/ota.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@grep -q 'core: done' build/layout/magic.log || (cat build/layout/magic.log; exit 1)

# DRC, LVS and the amplifier and charge rows on the extracted core
core: netlist layout
	signoff run signoff/core.toml -j $(JOBS)

# Whole modulator at -0.5, 0 and +0.5 FS
typ: netlist
	signoff sim $(CONFIG) modulator --corner tt -j $(JOBS)

corners: netlist
	signoff sim $(CONFIG) modulator --corner tt,ss_cold,ff_hot -j $(JOBS)

# Fixed-seed offset runs
mc: netlist
	signoff sim $(CONFIG) offset --corner tt --samples 30 -j $(JOBS)

wake: netlist
	signoff sim $(CONFIG) wake --corner tt,ss_cold,ff_hot -j $(JOBS)

amp: netlist
	signoff sim $(CONFIG) amp --corner tt,ss_cold,ff_hot -j $(JOBS)

pd: netlist
	signoff sim $(CONFIG) pd --corner ff_hot

# Block runs, model spectra and SNDR at every corner
model: netlist
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS)

# Decimator testbench, then place and route
decim:
	tclsh benches/decim.tcl
	tclsh benches/decim_flow.tcl

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ff_hot_lv,ff_cold,ss_cold_bcs,ff_hot_wcs,ss_cold
build/crossings.toml: $(CONFIG) benches/crossing_corners.toml
	@mkdir -p $(@D)
	cat $^ > $@

crossings: netlist build/crossings.toml
	for bench in amp charge logic release; do \
		signoff sim build/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings-$$bench || exit 1; \
	done

test:
	tclsh tests/measure_test.tcl
	tclsh tests/fft_test.tcl

signoff: netlist layout
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
