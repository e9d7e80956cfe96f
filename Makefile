# Redbiq: build, simulate and test.
#   make netlists   xschem leaf cells -> build/xschem/CELL.spice (never committed)
#   make ac         the main job: the ac bench at tt (f0 and Q of the whole filter)
#   make sim BENCH=psrr CORNER=ss_cold   one bench at one corner (signoff sim)
#   make test       pytest on the Python package
#   make check      what CI runs: netlists, tests, then signoff on every configuration
#   make plots      the datasheet's plots (docs/img/*.png) from ac, noise and startup at tt
#   make startup-long   design review R1's owed runs: a 1 ms supply ramp and a forced zero
#                   state at full supply, whole filter, every corner (not in CI)
#   make cm-curve   f0 and Q against the source CM's offset from vcm, -50..+50 mV, every corner

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota cmfb bias_core trim_array mirror_tree
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists schematics ac test check signoff plots clean

all: netlists

netlists: $(NETLISTS)

# One xschem run per cell; HOME/.xschem must exist or xschem exits 1 with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ is not a .subckt $*"; exit 1; }

# Drawn blocks: every layout/CELL.tcl, headless, writes build/layout/CELL.gds (run from the root).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/*.tcl)
.PHONY: layout
layout:
	@mkdir -p build/layout
	@for s in $(LAYOUTS); do c=$$(basename $$s .tcl); rm -f build/layout/$$c.gds; \
	  echo "== magic $$s"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$s </dev/null >build/layout/$$c.log 2>&1; \
	  grep -E "^$$c:|Error" build/layout/$$c.log; \
	  test -s build/layout/$$c.gds || { echo "$$s wrote no build/layout/$$c.gds (log: build/layout/$$c.log)"; exit 1; }; \
	done

# The leaf schematics are written by their generators: rerun them after editing a script.
schematics:
	@for c in $(CELLS); do $(PYTHON) xschem/gen/$$c.py || exit 1; done

ac: netlists
	signoff sim signoff/redbiq.toml ac --corner tt

BENCH  ?= ac
CORNER ?= tt
sim: netlists
	signoff sim signoff/redbiq.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: netlists test signoff

plots: netlists
	@for b in ac noise startup; do \
	  signoff sim signoff/redbiq.toml $$b --corner tt --out build/plotrun/$$b || exit 1; done
	$(PYTHON) docs/plots.py

startup-long: netlists
	@for b in startup_long startup_zero; do for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/redbiq.toml $$b --corner $$c --out build/$$b/$$c || exit 1; done; done

# A sweep past the +-25 mV window misses rows there by design: every corner runs, and the
# target exits non-zero if any run missed or failed.
cm-curve: netlists
	@rc=0; for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/redbiq.toml ac --corner $$c --out build/cm_curve/$$c \
	    --at cm_err=-0.05,-0.025,0,0.025,0.05 || rc=1; done; exit $$rc

clean:
	rm -rf build
