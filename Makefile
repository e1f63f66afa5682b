PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))

.PHONY: all python cells kit test loop line line-walk code-arrival wire2 results clean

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
kit: build/kit/BUFx2_ASAP7_75t_R.spice build/kit/INVx1_ASAP7_75t_R.spice build/kit/DFFASRHQNx1_ASAP7_75t_R.spice

build/kit/%.spice: qdll/kit.py
	$(PYTHON) -m qdll.kit build/kit

# CONTROLLER
include rtl/ctrl.mk

# BENCHES
loop: all
	$(SIGNOFF) sim sweeps/loop.toml loop --corner tt

line: all
	$(SIGNOFF) sim signoff/qdll.toml line --corner ss

# The walk through all 23 boundaries takes about two hours a corner, so it is a sweep outside CI.
line-walk: all
	$(SIGNOFF) sim sweeps/line-walk.toml line --corner tt,ss,ff -j 3

# The boundary next to the 3.2 GHz code walked with the codes at the routed controller's
# latest and earliest arrivals at the slow corner, outside CI. signoff exits 1 on the glitch
# row, whose figure this mode prints as arrival_glitches, so the log gives the verdict.
code-arrival: all
	$(SIGNOFF) sim sweeps/code-arrival.toml line --corner ss --out build/code-arrival

# Every bench with a row, at twice the wire load, outside CI. Run it with -j2. A failed run
# leaves its exit status in build/wire2/RUN.status and the sweep goes on, so that the table
# shows every run. A bench can exit 1 while it works, when a row it shares with a bench
# that the sweep leaves out lacks its figure, so the table gives the verdict.
WIRE2_RUNS := $(foreach bench,loop model line ripple glitch clkdet div4,$(foreach corner,tt ss ff,$(bench)-$(corner)))
WIRE2_BASE ?= build/signoff/qdll/spec/values.csv

wire2: $(WIRE2_RUNS:%=build/wire2/%.status)
	$(PYTHON) doc/wire_table.py --check --base "last signoff run=$(WIRE2_BASE)" \
		--doubled $(wildcard $(WIRE2_RUNS:%=build/wire2/%/spec/values.csv)) > build/wire2/table.md
	$(PYTHON) doc/wire_table.py --check --table offset --base "last signoff run=$(WIRE2_BASE)" \
		--doubled $(wildcard $(WIRE2_RUNS:%=build/wire2/%/spec/values.csv)) > build/wire2/table_offset.md

build/wire2/%.status: sweeps/wire2.toml sweeps/wire2.sp | all
	@mkdir -p build/wire2
	$(SIGNOFF) sim sweeps/wire2.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) -j 1 \
		--out build/wire2/$* > build/wire2/$*.log 2>&1; echo $$? > $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff starts the runs in the order of the rows: line, ripple, loop, model, then power,
# logic and flow, then the short clkdet and div4 runs. Ten at once start the three loop runs,
# the longest, with the line runs and the TT model run, and the flow starts when that model
# run ends, where with nine it waited for the first loop run. With eleven or more, the serial
# line and model runs share too few cores and end last. The command benches other than the loop
# and line benches lower their own priority, so that the loop and line runs keep their cores.
RUN_JOBS ?= 10

# The unit tests take one core for about two minutes, so they run beside the signoff runs and
# print their log when they end. A failure of either fails the target.
test: all
	@mkdir -p build
	( $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; status=$$?; cat build/pytest.log; exit $$status ) & tests=$$!; \
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(RUN_JOBS) $$config || { status=1; break; }; done; \
	wait $$tests || status=1; exit $$status

# Every generator runs even when one fails, so that each part a run can fill is filled,
# and the target fails after them.
results: RUN ?= build/signoff/qdll
results: RUN_LABEL ?= the last signoff run
results: python
	status=0; \
	$(PYTHON) doc/results.py "$(RUN)" "$(RUN_LABEL)" || status=1; \
	$(PYTHON) doc/plots.py "$(RUN)" --label "$(RUN_LABEL)" || status=1; \
	$(PYTHON) doc/datasheet.py "$(RUN)" --label "$(RUN_LABEL)" || status=1; \
	exit $$status

clean:
	rm -rf build
