# groupstrip-frontend: build the netlists, run the channel at typical, and test.
#   make            netlists, then the func bench at tt (both strip capacitances)
#   make test       what CI runs: the tests of the project's measuring code, then signoff run
#   make netlist    xschem leaves -> build/NAME.spice
#   make sizing     gm/ID sweep of the LV MOS at tt, slow_cold and fast_hot
#   make crossings  each block's and the channel's short benches at the corners and the crossings

SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/groupstrip.toml

.PHONY: all netlist test sizing crossings clean
all: netlist
	signoff sim $(CONFIG) func --corner tt

# What CI runs: the tests of the project's measuring code, then signoff on each configuration.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist
	python3 -m pytest -q tests
	@for c in $(CONFIGS); do echo "signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build spec

netlist: $(NETLISTS)

# xschem comments out its top cell's .subckt line; it is restored here so that build/NAME.spice is a
# subcircuit that the hand-written levels can include. Runs one at a time (xschem runs that start
# together can cut a netlist), with a HOME of its own when HOME is empty.
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s build/xschem/$*.spice || { cat build/xschem/$*.log; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# The gm/ID sweep (sizing/gmid.sp, table gmid.md) and the DC level stack (sizing/levels.sp, tables
# sizes.md and levels.md) at tt, slow_cold and fast_hot, one ngspice run at a time, each run in
# build/runs/DECK-CORNER; the tables are gathered in build/sizing.md. A run that fails or leaves a
# table out stops the target.
SIZING_CORNERS := tt slow_cold fast_hot
sizing:
	@mkdir -p build/runs
	@echo "# Sizing tables (make sizing)" > build/sizing.md
	@for c in $(SIZING_CORNERS); do \
	  for d in gmid levels; do \
	    out=build/runs/$$d-$$c; rm -f $$out/*.md; \
	    echo "tools/run-deck sizing/$$d.sp $$c --out $$out"; \
	    tools/run-deck sizing/$$d.sp $$c --out $$out >/dev/null \
	      || { echo "sizing: sizing/$$d.sp failed at $$c, see $$out/run.log"; exit 1; }; \
	    tables=gmid; [ $$d = levels ] && tables="sizes levels"; \
	    for t in $$tables; do \
	      test -s $$out/$$t.md || { echo "sizing: no $$out/$$t.md"; exit 1; }; \
	      printf '\n## %s, %s (%s)\n\n' $$t $$c $$out/$$t.md >> build/sizing.md; \
	      cat $$out/$$t.md >> build/sizing.md; \
	    done; \
	  done; \
	done
	@echo "sizing: tables in build/sizing.md"

.NOTPARALLEL:

# The corners and the crossings (ss_hot, ff_low_hot, ff_cold, ss_fastpass, ff_slowpass), outside CI:
# each block's shortest bench and the channel's short benches, one thread a run, four at a time;
# the table is build/crossings/crossings.md, failed runs listed in it (and the target fails).
crossings: netlist
	python3 tools/crossings.py --jobs 4 --out build/crossings
