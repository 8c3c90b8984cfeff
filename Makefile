# canter-slice build and checks
PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
RUNS ?= build/signoff/slice

.PHONY: all deps netlist test signoff slice sim plots clean

all: netlist test

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

netlist: cells/canter_slice.spice

cells/canter_slice.spice: tools/top_netlist.py
	$(PYTHON) tools/top_netlist.py $@

test: deps
	$(PYTHON) -m pytest -q tests

# the whole slice at one corner: its ENOB, power and the other slice figures
slice: deps netlist
	$(SIGNOFF) sim signoff/slice.toml slice_sine --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=stage_gain
sim: deps netlist
	$(SIGNOFF) sim signoff/slice.toml $(BENCH) --corner $(CORNER)

signoff: deps netlist
	$(SIGNOFF) run signoff/slice.toml

plots: deps
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py $(RUNS)

clean:
	rm -rf build
