PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))

.PHONY: all cells test loop line clean

all: cells ctrl

# LEAF CELLS
cells: $(CELLS)

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile cells/xschemrc -n -s -q -x -o build/cells $< > build/cells/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/cells/$*.log)"; exit 1; }

# CONTROLLER
include rtl/ctrl.mk

# BENCHES
loop: all
	$(SIGNOFF) sim signoff/qdll.toml loop --corner tt

line: all
	$(SIGNOFF) sim signoff/qdll.toml line --corner ss

test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/qdll.toml

clean:
	rm -rf build
