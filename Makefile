# Birch-sieve build: netlists from xschem, logic for Icarus, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS := array_column bias_dac integrator ota trim_array reset_switch comparator bias_mirror reference_sink
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/birch_sieve.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Scripts that type out committed netlists and bench files, each beside its output. The leaf cells'
# schematics are drawn in xschem and are their own sources.
GENERATORS := netlist/switch_array.tcl netlist/birch_sieve.tcl \
	benches/detectors.tcl benches/column_selects.tcl benches/array_instance.tcl \
	benches/logic.tcl benches/whole_pins.tcl

.PHONY: all netlist rtl layout generated test check whole signoff crossings flow clean

all: netlist rtl layout

# NETLISTS
# xschem exits 1 with no netlist when $HOME/.xschem is missing
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# LAYOUT
# The drawn integrator; Magic writes its GDS, never committed.
layout: build/layout/integrator.gds

build/layout/integrator.gds: $(wildcard layout/*.tcl)
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/integrator.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@

# GENERATED SOURCES
# Types every generated file out again; CI fails if the committed copy differs.
generated:
	@for script in $(GENERATORS); do tclsh $$script || exit 1; done
	@git diff --exit-code --stat -- netlist benches || \
		{ echo "generated files differ from their generators"; exit 1; }

include rtl/Makefile.inc

# TESTS
test: all
	tclsh tests/all.tcl

# The whole-circuit read at the typical corner
whole: all
	signoff sim $(CONFIG) whole --corner tt

# The logic through the stock OpenROAD flow, as the flow bench runs it; the run is in build/flow.
flow:
	tclsh flow/flow.tcl

# SIGN-OFF
# One target a configuration, run side by side by `make -j`. The macro's configuration, with the
# whole-circuit decks, starts first and takes most of the cores; a drawn block's DRC, LVS and
# extraction run beside it on the rest, so they never wait for it.
SIGNOFF_FIRST := signoff/birch_sieve.toml
SIGNOFF_ORDER := $(SIGNOFF_FIRST) $(filter-out $(SIGNOFF_FIRST),$(CONFIGS))
SIGNOFF_TARGETS := $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_ORDER))
signoff_cores = $(if $(filter signoff/birch_sieve.toml,$(1)),6,2)

.PHONY: $(SIGNOFF_TARGETS)
signoff: $(SIGNOFF_TARGETS)

# The benches that call make (the reset test, the logic bench and the OpenROAD flow) must not inherit
# this make's -j and -k, because the flow's own Makefile is not safe to run in parallel.
$(SIGNOFF_TARGETS): signoff-%: all
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run -j $(call signoff_cores,signoff/$*.toml) signoff/$*.toml

# The tests first, then every configuration at once; the target fails if any of them fails.
check: generated test
	$(MAKE) -k -j $(words $(SIGNOFF_TARGETS)) signoff

# Each block's shortest bench at the crossings of the ranges that the sign-off corners leave out,
# outside CI. The figures are in build/crossings/CORNER/spec/table.md.
CROSSINGS := ss_cold_high_supply ss_hot ff_hot_low_supply ff_cold ss_passives_low ff_passives_high
CROSSING_BENCHES := integrator_ramp stability trim_range comparator column leakage reference
crossings: all
	@for corner in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 6 \
			--out build/crossings/$$corner || exit 1; \
	done

clean:
	rm -rf build
