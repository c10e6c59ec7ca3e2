# Makefile: netlists, benches, tests and sign-off for hopbias
SHELL      := /bin/bash
CELLS      := hb_core hb_start hb_sum hb_pd hb_dist
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
BENCH      ?= func
CORNER     ?= tt
CONFIG     := signoff/hopbias.toml
XSCHEM_CFG := $(CURDIR)/build/xschem-home

.PHONY: all netlist layout crossings sim block test signoff model-records mismatch-record datasheet clean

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

# every crossing of process with the passives' corners, outside CI: signoff run on each
# configuration of signoff/crossings/ in turn, JOBS processes each, on a committed tree;
# then doc/crossings.md and signoff/crossings.toml from the runs' reports
JOBS       ?= 6
crossings: netlist layout
	python3 tools/crossings.py run -j $(JOBS)

sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# a hand-run block bench at one corner: make block B=NAME CORNER=tt|ss|ff [VDD=V TEMP=C],
# in a run folder of its own under BLOCKS_DIR.
# The run deck is the bench's title line, the kit's section for CORNER (its _mm form for a
# bench named *_mm), .temp and .param vdd, signoff's gmin, abstol and node shunt, then the
# rest of the bench with $$ROOT filled in as signoff does (in netlist lines, and as a variable
# for .control lines such as those of benches/restore_tc.inc); sf and fs take VDD and TEMP
# given. Any ngspice error fails the run.
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
VDD_tt     := 1.8
VDD_ss     := 1.62
VDD_ff     := 1.98
TEMP_tt    := 27
TEMP_ss    := 0
TEMP_ff    := 70
VDD        ?= $(VDD_$(CORNER))
TEMP       ?= $(TEMP_$(CORNER))
SECTION     = $(CORNER)$(if $(filter %_mm,$(B)),_mm)
BLOCKS_DIR ?= build/blocks
BLOCK_RUN   = $(BLOCKS_DIR)/$(B)/$(CORNER)_$(VDD)V_$(TEMP)C
NG_ERROR   := ^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|is not a valid .* line, ignored|Unable to open input file|no such vector|failed!

block: netlist
	@test -n "$(B)" && test -f benches/blocks/$(B).sp || { echo "make block B=NAME, NAME a deck in benches/blocks" >&2; exit 2; }
	@grep -q "^\.lib $(SECTION)\s*$$" $(KIT_LIB) || { echo "no section $(SECTION) in $(KIT_LIB)" >&2; exit 2; }
	@[[ "$(VDD)" =~ ^[0-9.]+$$ && "$(TEMP)" =~ ^-?[0-9.]+$$ ]] || \
	    { echo "CORNER=$(CORNER) with VDD '$(VDD)' and TEMP '$(TEMP)': give VDD and TEMP as numbers" >&2; exit 2; }
	@! grep -qiE '^\s*\.(lib|temp)\b|^\s*\.param\s+vdd\b' benches/blocks/$(B).sp || \
	    { echo "benches/blocks/$(B).sp sets its own models, temperature or supply" >&2; exit 2; }
	@mkdir -p $(BLOCK_RUN)
	{ head -n 1 benches/blocks/$(B).sp; \
	  echo ".lib $(KIT_LIB) $(SECTION)"; echo ".temp $(TEMP)"; echo ".param vdd=$(VDD)"; \
	  echo ".option gmin=1e-15 abstol=1e-16 rshunt=1e15"; \
	  printf '.control\nsetcs ROOT = $(CURDIR)\n.endc\n'; \
	  tail -n +2 benches/blocks/$(B).sp | sed 's|\$$ROOT|$(CURDIR)|g'; } > $(BLOCK_RUN)/run.sp
	cd $(BLOCK_RUN) && { ngspice -b run.sp > run.log 2>&1; status=$$?; cat run.log; \
	    if [ $$status -ne 0 ] || grep -qE '$(NG_ERROR)' run.log; then echo "make block: $(B) failed at $(SECTION), $(VDD) V, $(TEMP) C ($(BLOCK_RUN)/run.log)" >&2; exit 1; fi; }

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# leaf netlists of a revision (default f432a21) against the present schematics, by Netgen
.PHONY: compare-netlists
compare-netlists:
	tools/compare_netlists.sh $(REV)

# model records outside CI: the model bench at every corner, the record benches, the Monte
# Carlo, then doc/model.md and the plots of doc/img
model-records: netlist layout
	python3 -m model.records crossings
	python3 -m model.records waveforms
	python3 -m model.records mc
	python3 -m model.records page

# mismatch record outside CI: the mismatch row's bench by signoff with 300 samples at tt and
# ss_cold on two cores, signoff's sigma into doc/mismatch.md; refuses uncommitted changes
mismatch-record: netlist layout
	python3 tools/mismatch_record.py

# doc/datasheet.md's tables from a sign-off run (SIGNOFF_DIR, as `signoff run` leaves it) and
# the model records: make datasheet LABEL="which run" SIGNOFF_DIR=build/signoff
SIGNOFF_DIR ?= build/signoff
datasheet:
	python3 tools/datasheet.py "$(LABEL)" $(SIGNOFF_DIR)

clean:
	rm -rf build
