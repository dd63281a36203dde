BENCHES := settle levels trim mismatch pm startup power
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup test typical signoff trim-table clean

all: setup cosim

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

include tb/cosim.mk

test: setup
	python -m pytest -q tests

# every bench at the typical corner, then one table of their rows
typical: all
	for bench in $(BENCHES); do signoff sim signoff/elvane.toml $$bench --corner tt; done
	@echo
	@head -n 2 build/signoff/elvane.sim.settle/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/elvane.sim.$$bench/spec/table.md; done

signoff: all
	signoff run signoff/elvane.toml

clean:
	rm -rf build

# production codes that the corner benches use; rerun after any change to the bias
trim-table: all
	python benches/trim_table.py
