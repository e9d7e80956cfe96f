# Redbiq: build, simulate and test.
#   make netlists   xschem leaf cells -> build/xschem/CELL.spice (never committed)
#   make ac         the main job: the ac bench at tt (f0 and Q of the whole filter)
#   make test       pytest on the Python package
#   make check      what CI runs: netlists, tests, then signoff on every configuration

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota cmfb bias_core trim_array mirror_tree
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists ac test check signoff clean

all: netlists

netlists: $(NETLISTS)

# One xschem run per cell; HOME/.xschem must exist or xschem exits 1 with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ is not a .subckt $*"; exit 1; }

ac: netlists
	signoff sim signoff/redbiq.toml ac --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: netlists test signoff

clean:
	rm -rf build
