PYTHON ?= python3
PYTHON_EXE ?= python3
SHELL := /bin/bash
XSCHEM_FLAGS := -n -s -q -x -r --rcfile xschem/xschemrc \
	--tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signed-off cells, one schematic each, from [library] cells and [[cell]] entries;
# some have no layout yet
CELLS := $(shell $(PYTHON) -m nicecap.cells layout)
SCHEMATICS := $(shell $(PYTHON) -m nicecap.cells schematic)
MAGS := $(CELLS:%=build/mag/%.mag)
GDSES := $(CELLS:%=build/mag/%.gds)
SPICES := $(SCHEMATICS:%=build/spice/%.spice)
LAYOUT_SRC := $(wildcard nicecap/*.py nicecap/primitives/*.py nicecap/blocks/*.py)
SCHEM_SRC := $(wildcard xschem/*.sym xschem/*.sch) xschem/xschemrc

.PHONY: all build signoff test check-intent clean
.DELETE_ON_ERROR:

all: build
	$(MAKE) signoff

build: $(MAGS) $(SPICES)

# one Magic run writes both
build/mag/%.mag build/mag/%.gds: xschem/%.sch $(LAYOUT_SRC)
	$(PYTHON) -m nicecap sch $< --out build/mag

# xschem can exit 0 without a netlist, or with a symbol it did not find, so the rule
# also checks for the subcircuit line and for "IS MISSING". On any failure it prints
# the end of xschem's log, where the reason is.
build/spice/%.spice: xschem/%.sch $(SCHEM_SRC)
	@mkdir -p build/spice "$(HOME)/.xschem"
	@rm -f $@
	@log=build/spice/$*.xschem.log; \
	xschem $(XSCHEM_FLAGS) -o build/spice -N $*.spice $< > $$log 2>&1; rc=$$?; \
	why=""; \
	if [ $$rc -ne 0 ]; then why="xschem exited $$rc on $<"; \
	elif ! grep -qi '^\.subckt $* ' $@ 2>/dev/null; then why="xschem wrote no subcircuit $* in $@"; \
	elif grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; why="xschem found no symbol for the above in $<"; \
	fi; \
	if [ -n "$$why" ]; then \
	  echo "$$why; the end of $$log:"; tail -n 15 $$log | sed 's/^/  | /'; \
	  rm -f $@; exit 1; \
	fi; \
	echo "xschem: wrote $@"

# one signoff run a configuration, each spread over the cores
signoff: build
	@rc=0; for c in $(CONFIGS); do \
	  t0=$$(date +%s); \
	  signoff run $$c || rc=1; \
	  echo "signoff run $$c: $$(( $$(date +%s) - t0 )) s wall"; \
	done; exit $$rc

# every gate in a closed tap ring of its type, on the GDS that Magic wrote; the logic
# cells named in nicecap/blocks/gates.py have tap strips instead, and get a note
check-intent: $(GDSES)
	$(PYTHON_EXE) -m nicecap.intent $(GDSES)

test: build
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory signoff; rc=$$?; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$rc

clean:
	rm -rf build
