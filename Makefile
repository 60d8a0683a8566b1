# groupstrip-frontend: build the netlists, run the channel at typical, and test.
#   make            netlists, the core's layout and extraction, then the func bench at tt (both strips)
#   make test       what CI runs: the tests of the project's measuring code, then signoff run
#   make netlist    xschem leaves -> build/NAME.spice
#   make sizing     gm/ID sweep of the LV MOS at tt, slow_cold and fast_hot
#   make crossings  each block's and the channel's short benches at the corners and the crossings
#   make gds        the drawn core, build/gds/csa_core.gds (layout/csa_core.py); make layout-png
#   make extract    its extraction, fingers joined, for the channel's benches
#   make model      the channel's Verilog-A model, build/groupstrip.osdi (OpenVAF)
#   make extract-rc the core extracted with resistance against the C-only core (build/rc/rc.md)

SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/groupstrip.toml

.PHONY: all netlist test sizing crossings clean model
all: netlist gds extract
	signoff sim $(CONFIG) func --corner tt

# What CI runs: the tests of the project's measuring code, then `signoff run` on each configuration,
# the configurations side by side (each log printed whole when all have ended, each run with a TMPDIR
# of its own: the kit's PCell library writes fixed names there); fails when one fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist gds extract model
	python3 -m pytest -q tests
	@rm -rf build/runlogs; mkdir -p build/runlogs
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( export TMPDIR=$$(mktemp -d); signoff run $$c > build/runlogs/$$n.log 2>&1; echo $$? > build/runlogs/$$n.rc; \
	    rm -rf $$TMPDIR ) & \
	done; wait; status=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "signoff run $$c"; cat build/runlogs/$$n.log; \
	  rc=$$(cat build/runlogs/$$n.rc 2>/dev/null || echo 1); echo "signoff run $$c: exit $$rc"; \
	  [ "$$rc" = 0 ] || status=1; done; exit $$status

clean:
	rm -rf build spec

# The channel's Verilog-A model (model/groupstrip.va), compiled by OpenVAF; decks load it with
# `pre_osdi build/groupstrip.osdi` and include the parameters that model/fit.py writes for a corner.
model: build/groupstrip.osdi
build/groupstrip.osdi: model/groupstrip.va
	@mkdir -p build
	openvaf $< -o $@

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

# The corners and the crossings (tools/run-deck lists them: every end of supply and temperature with
# typical, slow and fast transistors, and passives against transistors), outside CI: each block's
# shortest bench and the channel's short benches on the extracted core, one thread a run, four at a
# time; the table is build/crossings/crossings.md, failed runs listed in it (and the target fails).
CROSS_JOBS ?= 4
crossings: netlist extract
	python3 tools/crossings.py --jobs $(CROSS_JOBS) --out build/crossings

# The drawn core (layout/csa_core.py, KLayout with the kit's PCells).
#   make build/csa_core_sch.spice   the schematic that LVS compares: csa_core and its leaves in one file
#   make gds                        build/gds/csa_core.gds from that netlist (never committed)
#   make netlist gds                the same after a schematic change: a slip in a leaf reaches the layout
#   make layout-png                 doc/layout.png from the GDS
CORE_LEAVES := build/preamp.spice build/fbarray.spice build/replica.spice
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: gds layout-png
build/csa_core_sch.spice: $(CORE_LEAVES) spice/csa_core.spice
	@{ echo "* Generated by make build/csa_core_sch.spice from $(CORE_LEAVES) and spice/csa_core.spice"; \
	   echo "* (its .include lines dropped): the schematic of the drawn core, for LVS and extraction."; \
	   cat $(CORE_LEAVES); grep -v '^\.include' spice/csa_core.spice; } > $@
	@grep -q '^\.subckt csa_core ' $@ || { echo "$@: no .subckt csa_core"; exit 1; }

gds: build/csa_core_sch.spice
	@mkdir -p build/gds; rm -f build/gds/csa_core.gds
	@# the kit's PCell library preprocesses its modules into TMPDIR under fixed names and removes them:
	@# two KLayout runs side by side (signoff's fault builds) took each other's files, so each run
	@# gets a TMPDIR of its own
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_ENV) klayout -zz -r layout/csa_core.py; st=$$?; rm -rf $$tmp; exit $$st
	@test -s build/gds/csa_core.gds || { echo "gds: no build/gds/csa_core.gds"; exit 1; }

# The drawn core's extraction that the channel's benches simulate: signoff's own (Magic, capacitance
# only: build/extracted/csa_core.spice), with each transistor's fingers joined into one device by
# tools/merge_fingers.py (the same circuit and every wire capacitor; a channel run takes 5.5 s
# instead of 38 s, func bench at tt). signoff/groupstrip.toml names the joined file, and signoff checks
# that it matches the schematic.
.PHONY: extract
extract: gds
	signoff extract signoff/csa_core.toml csa_core
	python3 tools/merge_fingers.py build/extracted/csa_core.spice build/extracted/csa_core_joined.spice

layout-png: gds
	$(PYTHON_EXE) layout/png.py build/gds/csa_core.gds doc/layout.png

# The kit's antenna deck on the core (signoff runs no antenna rules): `make antenna` fails on a
# violation, or when the deck stops early or leaves no report.
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc
KIT_JSON := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
KIT_JSON_DEFAULT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
.PHONY: antenna
antenna: gds
	@rm -rf build/antenna; mkdir -p build/antenna
	klayout -b -r $(ANTENNA_DECK) -rd input=build/gds/csa_core.gds -rd topcell=csa_core \
	  -rd report=$(CURDIR)/build/antenna/antenna.lyrdb -rd log=$(CURDIR)/build/antenna/deck.log -rd run_mode=flat \
	  -rd threads=1 -rd drc_json=$(KIT_JSON) -rd drc_json_default=$(KIT_JSON_DEFAULT) > build/antenna/run.log 2>&1 \
	  || { tail -5 build/antenna/run.log; exit 1; }
	python3 layout/antenna_check.py build/antenna

# The datasheet's runs and plots (outside CI).
#   make datasheet-runs   func, hi, lo (20 pF) and noise (20, 35, 50 pF) at tt, slow_cold and fast_hot
#                         through signoff sim on the extracted core, two runs at a time, one thread
#                         each, into build/datasheet/ (runs.json, enc.md, data/); fails on any failed
#                         run or missing figure (tools/datasheet_runs.py)
#   make plots            doc/img/pulse_shapes.png, gain_inl.png, enc.png from build/datasheet/
#                         (doc/plots.py); the hit-train plot from the model's run is
#                         `python3 doc/plots.py train OUT_CSV HITS_CSV`
#   make model-long       the model's long runs at tt, slow_cold, fast_hot (tools/model_long.py): 1 ms
#                         600 kHz trains in each range at 20 and 50 pF and a charge sweep, with the
#                         parameters the model bench fits on the extracted core; build/model-long/
#                         model_long.md, doc/img/train.png from the tt high-range train, and the
#                         fitted parameter sets model/params/CORNER.inc (committed, generated)
.PHONY: datasheet-runs plots model-long
datasheet-runs: netlist gds extract
	python3 tools/datasheet_runs.py --out build/datasheet --jobs 2

plots:
	python3 doc/plots.py all --data build/datasheet --img doc/img

model-long: netlist gds extract model
	python3 tools/model_long.py --out build/model-long --jobs 2
	for c in tt slow_cold fast_hot; do cp build/model-long/fit-$$c/spec/model/$${c}_cdet_20p/params.inc model/params/$$c.inc; done
	python3 doc/plots.py train build/model-long/train_out.csv build/model-long/train_hits.csv \
	  --run "make model-long: the model fitted at tt on the extracted core, high range, 20 pF" --img doc/img

# The core extracted with resistance (Magic, parasitics = "rc") against the C-only extraction
# (outside CI; tools/rc_compare.py): scratch configurations in build/rc/, the RC netlist
# build/rc/extracted/csa_core.spice, func, noise and hi at 20 pF and the preamp loop's phase margins
# at 50 pF (tools/rc_loop.py) at tt and slow_cold on both cores, RC_JOBS runs at a time, one thread
# each; the table is build/rc/rc.md. Fails when a command fails or a figure is missing.
RC_JOBS ?= 2
.PHONY: extract-rc
extract-rc: netlist gds extract
	python3 tools/rc_compare.py --out build/rc --jobs $(RC_JOBS)
