# Makefile: netlists, benches, tests and sign-off for hopbias
SHELL      := /bin/bash
CELLS      := hb_core hb_start hb_sum hb_pd hb_dist
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
BENCH      ?= func
CORNER     ?= tt
CONFIG     := signoff/hopbias.toml
XSCHEM_CFG := $(CURDIR)/build/xschem-home

.PHONY: all netlist layout crossings sim block test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem batch netlisting wants $HOME/.xschem, and runs started together need undo in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(XSCHEM_CFG)/.xschem
	HOME=$(XSCHEM_CFG) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# drawn blocks: one Magic Tcl script each, GDS into build/layout
DRAWN      := hb_core hb_start hb_sum hb_pd
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/place.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

# every crossing of process with the passives' corners, outside CI; table into doc/
crossings: netlist layout
	python3 tools/crossings.py

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# a block bench in a run folder of its own, with $$ROOT filled in as signoff does for its decks
block: netlist
	@test -f benches/blocks/$(B).sp || { echo "make block B=NAME, NAME a deck in benches/blocks" >&2; exit 2; }
	@mkdir -p build/blocks/$(B)
	sed 's|\$$ROOT|$(CURDIR)|g' benches/blocks/$(B).sp > build/blocks/$(B)/run.sp
	cd build/blocks/$(B) && ngspice -b run.sp

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
