PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))

.PHONY: all python cells kit test loop line line-walk results clean

all: python cells kit ctrl

# PYTHON PACKAGES
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# LEAF CELLS
cells: $(CELLS)

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile cells/xschemrc -n -s -q -x -o build/cells $< > build/cells/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/cells/$*.log)"; exit 1; }

# KIT CELLS FROM THE CDL
kit: build/kit/BUFx2_ASAP7_75t_R.spice

build/kit/%.spice: qdll/kit.py
	$(PYTHON) -m qdll.kit build/kit

# CONTROLLER
include rtl/ctrl.mk

# BENCHES
loop: all
	$(SIGNOFF) sim signoff/qdll.toml loop --corner tt

line: all
	$(SIGNOFF) sim signoff/qdll.toml line --corner ss

# The boundary walk takes hours a corner, so it is a sweep outside CI.
line-walk: all
	$(SIGNOFF) sim sweeps/line-walk.toml line --corner ss

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

results:
	$(PYTHON) doc/results.py build/signoff/qdll

clean:
	rm -rf build
