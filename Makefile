# ==============================================================================
# Makefile  Build, simulate and test the regulating rectifier
# ==============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG     := signoff/rectreg.toml
LEAVES     := rectreg_bridge rectreg_comparator rectreg_amplifier \
              rectreg_ladder rectreg_bias
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)

export PDK_ROOT PDK

.PHONY: all netlists layout extract sim test check headroom crossings clean

all: netlists layout extract

netlists: $(NETLISTS)

# Leaf netlists
# Each xschem run gets its own undo store, because runs that start together
# can otherwise exit with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

# Drawn leaves, each with the kit's device cells beside it
layout: build/layout/rectreg_bridge.mag build/amplifier/rectreg_amplifier.mag \
        build/comparator/rectreg_comparator.mag

build/layout/rectreg_bridge.mag: layout/rectreg_bridge.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && echo 'source $(CURDIR)/$<; bridge::build rectreg_bridge' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > rectreg_bridge.log 2>&1 \
	  || { cat rectreg_bridge.log; exit 1; }

# Amplifier layout, in a folder of its own because the bridge rule clears
# build/layout
build/amplifier/rectreg_amplifier.mag: layout/rectreg_amplifier.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && echo 'source $(CURDIR)/$<; amplifier::build rectreg_amplifier' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > rectreg_amplifier.log 2>&1 \
	  || { cat rectreg_amplifier.log; exit 1; }

# Comparator layout, likewise
build/comparator/rectreg_comparator.mag: layout/rectreg_comparator.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && echo 'source $(CURDIR)/$<; comparator::build rectreg_comparator' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > rectreg_comparator.log 2>&1 \
	  || { cat rectreg_comparator.log; exit 1; }

# Extraction of the drawn leaves, capacitance only, one device per schematic
# device. Magic runs in a folder of its own for each leaf, on copies of the
# cells, so that its .ext files stay out of the layout folders.
EXTRACTED := $(patsubst %,build/merged/%.spice,rectreg_bridge rectreg_comparator rectreg_amplifier)
extract: $(EXTRACTED)

build/merged/rectreg_bridge.spice: build/layout/rectreg_bridge.mag
build/merged/rectreg_comparator.spice: build/comparator/rectreg_comparator.mag
build/merged/rectreg_amplifier.spice: build/amplifier/rectreg_amplifier.mag

build/merged/%.spice: layout/rectreg_extract.tcl
	rm -rf build/merged/$* $@
	mkdir -p build/merged/$*
	cp $(dir $(filter %.mag,$^))*.mag build/merged/$*
	cd build/merged/$* && echo 'source $(CURDIR)/layout/rectreg_extract.tcl; extraction::build $*' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > $*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	@grep -q '^\.subckt $* ' build/merged/$*/$*.spice \
	  || { cat build/merged/$*/$*.log; exit 1; }
	cp build/merged/$*/$*.spice $@

# Main job: the whole macro at typical
sim: all
	signoff sim $(CONFIG) function --corner tt

# Largest load held at 4.0 V, a sweep too long for CI
HEADROOM_CORNER ?= tt
headroom: all
	signoff sim $(CONFIG) function --corner $(HEADROOM_CORNER) \
	  --at vdd=4.0 --at iload=5m,6m,7m,8m

# Block benches at the crossings of the specification's ranges, outside CI.
# A new block bench goes into the configuration and into this list.
CROSSINGS        := crossings/rectreg_crossings.toml
CROSSING_BENCHES ?= comparator amplifier ladder biasstart bridge conduction
crossings: netlists
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j 2

# Tests of the project's measures and scripts
test:
	tclsh tests/all.tcl

# Tests, then the sign-off of every configuration; CI runs this
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
check: all test
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
