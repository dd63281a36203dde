BENCHES := settle charge levels trim mismatch pm startup power model inband noise
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup test typical signoff trim-table clean layout array-netlist layout-plot

all: setup cosim model layout array-netlist

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

include tb/cosim.mk
include model/model.mk
include flow/flow.mk
include doc/datasheet.mk

test: setup
	python -m pytest -q tests

# every bench at the typical corner side by side, then one table of their rows
# and the rows that missed. It fails when a bench did not run or a row missed
# that signoff/pending does not list, as the sign-off does.
typical: all
	@pids=""; \
	for bench in $(BENCHES); do \
	    signoff sim signoff/elvane.toml $$bench --corner tt > build/typical.$$bench.log 2>&1 & pids="$$pids $$bench:$$!"; \
	done; \
	failed=""; \
	for entry in $$pids; do wait $${entry#*:} || failed="$$failed $${entry%%:*}"; done; \
	for bench in $(BENCHES); do cat build/typical.$$bench.log; done; \
	echo; head -n 2 build/signoff/elvane.sim.settle/spec/table.md; \
	for bench in $(BENCHES); do tail -n +3 build/signoff/elvane.sim.$$bench/spec/table.md; done; \
	echo; python benches/typical.py $(foreach bench,$(BENCHES),build/typical.$(bench).log) --failed $$failed

signoff: all
	signoff run signoff/elvane.toml

clean:
	rm -rf build

# production codes that the corner benches use; rerun after any change to the bias
trim-table: all
	python benches/trim_table.py

# the drawn array from its Magic script; a script error leaves no GDS, so the target fails
layout: build/layout/array.gds

build/layout/array.gds: layout/array.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/array.tcl < /dev/null
	test -s $@

# the whole-DAC benches simulate the extraction with its fingers merged and its dummies dropped;
# it has its own target, because a planted layout fault must reach LVS in the array's sign-off
ARRAY_SCHEMATICS := circuits/array.spice circuits/unit.spice circuits/latch.spice

array-netlist: build/layout/array_netlist.spice

build/layout/array_netlist.spice: build/layout/array.gds layout/netlist.py $(ARRAY_SCHEMATICS)
	rm -f $@
	signoff extract signoff/array.toml array
	python layout/netlist.py build/extracted/array.spice $(ARRAY_SCHEMATICS) -o $@

layout-plot: doc/array_layout.png

doc/array_layout.png: build/layout/array.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=build/layout/array.gds -rd png=$@

# every bench at the crossings of the specification's ranges, full scale over
# temperature, mismatch at the extreme corners and trim in mismatch; writes sweep/results.md
.PHONY: sweep trim-spread

sweep: all
	python benches/sweep.py $(if $(CORES),--cores $(CORES))

trim-spread: setup
	python benches/sweep.py --part spread $(if $(CORES),--cores $(CORES))
