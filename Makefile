# nicecap build: every layout (Python -> Magic) and netlist (xschem -> SPICE) from source,
# then signoff on every configuration (architecture sections 4, 5 and 7).
#   make           build everything and run signoff on every configuration
#   make build     layouts and netlists only (use -j)
#   make test      pytest, build, signoff on every configuration; fails when signoff fails

PYTHON ?= python3
SHELL := /bin/bash
XSCHEM_FLAGS := -n -s -q -x -r --rcfile xschem/xschemrc \
	--tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The signed-off cells are those that signoff/primitives.toml lists; each is an instance
# schematic xschem/CELL.sch.
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('signoff/primitives.toml', 'rb'))['library']['cells']))")
MAGS := $(CELLS:%=build/mag/%.mag)
SPICES := $(CELLS:%=build/spice/%.spice)
LAYOUT_SRC := $(wildcard nicecap/*.py nicecap/primitives/*.py)
SCHEM_SRC := $(wildcard xschem/*.sym xschem/*.sch) xschem/xschemrc

.PHONY: all build signoff test clean
.DELETE_ON_ERROR:

all: build
	$(MAKE) signoff

build: $(MAGS) $(SPICES)

build/mag/%.mag: xschem/%.sch $(LAYOUT_SRC)
	$(PYTHON) -m nicecap sch $< --out build/mag

# xschem can exit 0 without a netlist, or with a symbol it did not find: the rule checks
# that the subcircuit was written and that no instance "IS MISSING".
build/spice/%.spice: xschem/%.sch $(SCHEM_SRC)
	@mkdir -p build/spice "$(HOME)/.xschem"
	rm -f $@
	xschem $(XSCHEM_FLAGS) -o build/spice -N $*.spice $< > build/spice/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; echo "xschem found no symbol for the above in $<"; rm -f $@; exit 1; }

# One signoff run a configuration, one after another (each spreads over the cores);
# the wall time of each is printed. A FAIL (exit 1) or ERROR (exit 2) fails the target.
signoff: build
	@rc=0; for c in $(CONFIGS); do \
	  t0=$$(date +%s); \
	  signoff run $$c || rc=1; \
	  echo "signoff run $$c: $$(( $$(date +%s) - t0 )) s wall"; \
	done; exit $$rc

test: build
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory signoff; rc=$$?; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$rc

clean:
	rm -rf build
