# Redbiq: build, simulate and test.
#   make netlists   xschem leaf cells -> build/xschem/CELL.spice (never committed)
#   make ac         the main job: the ac bench at tt (f0 and Q of the whole filter)
#   make sim BENCH=psrr CORNER=ss_cold   one bench at one corner (signoff sim)
#   make test       pytest on the Python package
#   make check      what CI runs: netlists, tests, then signoff on every configuration
#   make plots      the datasheet's curves (docs/img/*.png; docs/curves.md) from their own runs
#                   of benches/plots.toml at every corner, 2 cores (PLOTJ=N for N), ~45 min
#                   (not in CI; PLOTRUN=DIR);
#                   hd3_level also on a copy of the tree with docs/cmfb_split_reference.patch
#   make startup-long   design review R1's owed runs: a 1 ms supply ramp and a forced zero
#                   state at full supply, whole filter, every corner (not in CI)
#   make cm-curve   f0 and Q against the source CM's offset from vcm, -50..+50 mV, every corner
#   make layout     the drawn blocks: layout/CELL.tcl -> build/layout/CELL.gds (Magic, headless)
#   make crossings  each block's shortest benches once at the crossings (benches/crossings.toml;
#                   not in CI): slow and cold at 1.98 V, fast and hot at 1.62 V, passives
#                   against transistors; results in build/crossings/, recorded in docs/crossings.md
#   make mc         20 fixed-seed mismatch samples at tt and ss_cold of ac, trim, hd3, cmfb and
#                   startup (not in CI); build/mc/summary.md, recorded in docs/mc.md; fails if a
#                   row missed (function_tt off tt excepted, see crossings) or a run gave no value
#   make stepped-tone  the trim's stepped-tone back end on transistors against the AC sweep, tt
#                   and ss_cold (benches/extra.toml; not in CI); build/tone/, recorded in
#                   docs/stepped_tone.md; fails if a run failed or row stepped_tone_ac missed
#   make overload   input overload recovery (design review L5) at tt, ss_cold, ff_hot
#                   (benches/extra.toml; not in CI); build/tone/, recorded in docs/overload.md
#   make dips       supply dips to 1.2, 0.9, 0.6, 0.3 and 0 V for 2 and 20 us (1 us edges) at
#                   tt, ss_cold, ff_hot, the restart deck (benches/extra.toml; not in CI); build/dips/, recorded in
#                   docs/power_down.md; fails if a run gave no value (misses are listed there)
#   make ac-coupled an AC-coupled source's CM for 5 ms after power-up (design review H3) at
#                   tt, ss_cold, ff_hot (benches/extra.toml; not in CI); build/ac_coupled/,
#                   docs/img/ac_coupled.png, recorded in docs/power_down.md

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota cmfb bias_core trim_array mirror_tree pin_tie
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists ac test check signoff plots clean crossings mc stepped-tone overload dips ac-coupled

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

ac: netlists
	signoff sim signoff/redbiq.toml ac --corner tt

BENCH  ?= ac
CORNER ?= tt
sim: netlists
	signoff sim signoff/redbiq.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: netlists layout test signoff

PLOTJ ?= 2
plots: netlists layout
	@set -e; r=$(or $(PLOTRUN),build/plotrun); s="signoff sim benches/plots.toml"; j=$(PLOTJ); \
	c=tt,ss_cold,ff_hot; \
	$$s ac_code --corner $$c -j $$j --at code=$$(seq -s, 0 31) --out $$r/ac_code; \
	$$s trim --corner $$c -j $$j --samples 0 --at temp=27 --at vdd=1.62,1.8,1.98 --out $$r/trim; \
	$$s psrr_sweep --corner $$c -j $$j --samples 10 --out $$r/psrr_sweep; \
	$$s hd3_level --corner $$c -j $$j --out $$r/hd3_level \
	  --at in_amp=0.0125,0.025,0.05,0.075,0.1,0.125,0.15,0.175,0.2,0.225,0.25,0.275,0.3,0.325,0.35,0.375,0.4; \
	rm -rf $$r/landed_tree; mkdir -p $$r/landed_tree; \
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $$r/landed_tree; \
	(cd $$r/landed_tree && patch -s -p1 < docs/cmfb_split_reference.patch && \
	  $(MAKE) -s netlists layout >/dev/null && \
	  signoff sim benches/plots.toml hd3_level --corner $$c -j $$j --out $(abspath $(or $(PLOTRUN),build/plotrun))/hd3_landed \
	  --at in_amp=0.025,0.05,0.075,0.1,0.125,0.15,0.2,0.25,0.3,0.35); \
	$$s noise --corner $$c -j $$j --out $$r/noise; \
	$$s startup --corner tt,ss_cold -j $$j --out $$r/startup; \
	$(PYTHON) docs/plots.py --run $$r; \
	for b in bias_core trim_array mirror_tree; do $(or $(PYTHON_EXE),python3) docs/layout_png.py $$b; done

startup-long: netlists
	@for b in startup_long startup_zero; do for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/redbiq.toml $$b --corner $$c --out build/$$b/$$c || exit 1; done; done

# A sweep past the +-25 mV window misses rows there by design: every corner runs, and the
# target exits non-zero if any run missed or failed.
cm-curve: netlists
	@rc=0; for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/redbiq.toml ac --corner $$c --out build/cm_curve/$$c \
	    --at cm_err=-0.05,-0.025,0,0.025,0.05 || rc=1; done; exit $$rc

# Crossings: every run is made and the target fails if any row missed or a run failed
# (a missed crossing is a finding to mend or list, not to hide). function_tt is the nominal
# code's untrimmed f0, a row of the typical corner alone: signoff sim prints it at any corner,
# and off tt it is no finding, so it is left out of the verdict (it is still printed).
CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high
CROSS_BENCHES := ac cmfb startup hd3 trim
crossings: netlists layout
	@mkdir -p build/crossings; rc=0; for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  echo "== $$b at $$c"; \
	  signoff sim benches/crossings.toml $$b --corner $$c --out build/crossings/$$c/$$b \
	    2>&1 | tee build/crossings/$$c.$$b.txt | grep -E "^(row|$$b )" || true; \
	  grep -v "^row function_tt," build/crossings/$$c.$$b.txt | grep -q "missed\|not measured\|exited" && rc=1; \
	done; done; exit $$rc

MC_SAMPLES := 20
MC_BENCHES := ac trim hd3 cmfb startup
mc: netlists layout
	@mkdir -p build/mc; rc=0; for c in tt ss_cold; do for b in $(MC_BENCHES); do \
	  echo "== $$b at $$c, $(MC_SAMPLES) samples"; \
	  signoff sim signoff/redbiq.toml $$b --corner $$c --samples $(MC_SAMPLES) \
	    --out build/mc/$$b.$$c > build/mc/$$b.$$c.txt 2>&1; \
	  grep -v "^row function_tt," build/mc/$$b.$$c.txt | grep -q "missed\|not measured\|exited" && rc=1; \
	  grep -E "mismatch|^row" build/mc/$$b.$$c.txt; \
	done; done; \
	$(PYTHON) -m redbiq.mcsum build/mc/*.tt build/mc/*.ss_cold > build/mc/summary.md || rc=1; \
	exit $$rc

# Stepped tone (redbiq/stepped.py): one transient per tone, then the AC sweep of the same
# netlist and code; every run is made, and the target fails if one failed or the 0.5% row missed.
stepped-tone: netlists layout
	@mkdir -p build/tone; rc=0; for c in tt ss_cold; do \
	  echo "== stepped_tone at $$c"; \
	  signoff sim benches/extra.toml stepped_tone --corner $$c --out build/tone/stepped_$$c \
	    > build/tone/stepped_$$c.txt 2>&1 || rc=1; \
	  grep -E "^(row|stepped_tone )" build/tone/stepped_$$c.txt; \
	  grep -q "missed\|not measured\|exited" build/tone/stepped_$$c.txt && rc=1; \
	done; exit $$rc

# Overload recovery: a record, not a row; the target fails if a run failed.
dips: netlists layout
	@mkdir -p build/dips; rc=0; for c in tt ss_cold ff_hot; do \
	  echo "== dips at $$c"; \
	  signoff sim benches/extra.toml dips --corner $$c -j 5 --out build/dips/$$c \
	    --at en_t=1 --at en_t2=2 --at dip_t=10u --at dip_v=1.2,0.9,0.6,0.3,0 --at dip_w=2u,20u \
	    > build/dips/$$c.txt 2>&1 || rc=1; \
	  grep -E "^dips " build/dips/$$c.txt | sed 's/, settle_ib_us.*//' || rc=1; \
	  grep -q "not measured\|exited\|failed" build/dips/$$c.txt && rc=1; \
	done; exit $$rc

ac-coupled: netlists layout
	@rm -rf build/ac_coupled; \
	signoff sim benches/extra.toml ac_coupled --corner tt,ss_cold,ff_hot -j 3 --out build/ac_coupled \
	  > build/ac_coupled.txt 2>&1; rc=$$?; grep -E "^ac_coupled " build/ac_coupled.txt; \
	test $$rc -eq 0 && $(PYTHON) docs/plots.py --run build --only ac_coupled

overload: netlists layout
	@mkdir -p build/tone; rc=0; for c in tt ss_cold ff_hot; do \
	  echo "== overload at $$c"; \
	  signoff sim benches/extra.toml overload --corner $$c --out build/tone/overload_$$c \
	    > build/tone/overload_$$c.txt 2>&1 || rc=1; \
	  grep -E "^overload " build/tone/overload_$$c.txt || rc=1; \
	  grep -q "not measured\|exited\|failed" build/tone/overload_$$c.txt && rc=1; \
	done; exit $$rc

clean:
	rm -rf build
