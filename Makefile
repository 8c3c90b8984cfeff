# canter-slice build and checks
PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
RUNS ?= build/signoff/slice

.PHONY: all deps netlist test signoff slice sim plots crossed model radix flow sweeps mismatch clean

all: netlist test

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

netlist: cells/canter_slice.spice

cells/canter_slice.spice: tools/top_netlist.py
	$(PYTHON) tools/top_netlist.py $@

test: deps
	$(PYTHON) -m pytest -q tests

# the whole slice at one corner: its ENOB, power and the other slice figures
slice: deps netlist extracted
	$(SIGNOFF) sim signoff/slice.toml slice_sine --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=stage_gain
sim: deps netlist extracted
	$(SIGNOFF) sim signoff/slice.toml $(BENCH) --corner $(CORNER)

signoff: deps netlist extracted
	$(SIGNOFF) run signoff/slice.toml
	$(SIGNOFF) run signoff/stage.toml

# each block's shortest bench at the crossings of the supply, temperature and process ranges
CROSSED = ss_highv_cold,ss_highv_hot,ff_lowv_cold,ff_lowv_hot,ss_passives_low_cold,ss_passives_low_hot,ff_passives_high_cold,ff_passives_high_hot,tt_cold,tt_hot,sf_lowv_hot,fs_lowv_cold,sf_highv_cold,fs_highv_hot
CROSSED_FLAGS ?=
crossed: deps netlist extracted
	$(SIGNOFF) sim benches/crossed_corners.toml frontend_ac stage_gain stage_settle --corner $(CROSSED) --samples 0 -j 3 $(CROSSED_FLAGS) --out build/crossed

# REAL-NUMBER MODEL AND RADIX CONVERTER
# the model in Verilator, for long records
model:
	$(PYTHON) model/run.py build build/model/verilator

# the converter's self-checking bench and reset test in Icarus, around the model
radix:
	$(PYTHON) benches/radix_bench.py bench --out build/radix/bench
	$(PYTHON) benches/radix_bench.py reset --out build/radix/reset

# the converter through the stock flow, with slack at the slow and fast corners
flow:
	bash flow/radix_flow.sh

# ENOB of the model against input frequency and amplitude, both speeds, at tt and the worst
# corner; each run's figures, failures too, are kept in doc/results/sweeps.txt
SWEEP_CORNERS ?= tt,ff_hot
sweeps: deps netlist extracted
	mkdir -p doc/results build
	$(SIGNOFF) sim benches/model_sweeps.toml model_sweep --corner $(SWEEP_CORNERS) -j 2 --out build/sweeps \
		> build/sweeps.log 2>&1; status=$$?; \
	$(PYTHON) tools/record_sweeps.py build/sweeps "$(SWEEP_CORNERS)" $$status >> doc/results/sweeps.txt; \
	cat build/sweeps.log; exit $$status
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py sweeps build/sweeps $(SWEEP_CORNERS)

# the model with each stage's gain, offset and threshold drawn from stage_gain's mismatch spread,
# 20 draws in both speeds at tt and the worst corner; each run's figures, failures too, are kept
# in doc/results/mismatch.txt. stage_gain's exit status also carries its rows, and the comparator
# threshold row is still open, so the spread reader is what refuses a sample that did not run.
MISMATCH_CORNERS ?= tt,ss_hot
MISMATCH = build/mismatch_work
mismatch: deps netlist extracted
	mkdir -p doc/results $(MISMATCH)
	rm -rf $(MISMATCH)/model_mismatch $(MISMATCH)/spread_*.csv
	( $(SIGNOFF) sim signoff/slice.toml stage_gain --corner $(MISMATCH_CORNERS) --samples 10 -j 3 \
		--out $(MISMATCH)/stage_gain; echo "stage_gain exit status $$?"; \
	for corner in $$(echo $(MISMATCH_CORNERS) | tr , ' '); do \
		$(PYTHON) tools/stage_spread.py $(MISMATCH)/stage_gain $$corner || exit 1; \
	done; \
	$(SIGNOFF) sim benches/model_mismatch.toml model_mismatch --corner $(MISMATCH_CORNERS) -j 1 \
		--out $(MISMATCH)/model_mismatch ) > $(MISMATCH)/mismatch.log 2>&1; status=$$?; \
	$(PYTHON) tools/record_mismatch.py $(MISMATCH)/model_mismatch "$(MISMATCH_CORNERS)" $$status \
		$(MISMATCH)/mismatch.log >> doc/results/mismatch.txt; \
	cat $(MISMATCH)/mismatch.log; exit $$status

plots: deps
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py $(RUNS)

# DRAWN STAGE AND COMPARATOR
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN = stage comparator

.PHONY: layout extracted layout_images

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# the comparator takes the stage's height and right-edge pins from stage_edge.tcl
build/layout/comparator.gds: build/layout/stage.gds

# Magic's netlists, merged to one instance for each set of parallel units
extracted: layout
	$(SIGNOFF) extract -D extracted= signoff/stage.toml $(DRAWN)
	for cell in $(DRAWN); do \
		$(PYTHON) tools/merge_extracted.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice \
			cells/$$cell.spice || exit 1; \
	done
	$(PYTHON) tools/device_units.py $(DRAWN:%=build/extracted/merged/%.spice)

layout_images: layout
	for cell in $(DRAWN); do \
		klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/img/$${cell}_layout.png || exit 1; \
	done

# centring of the stage's common-centroid array of M1 and M2, in Magic's flat extraction
ARRAY_UNITS = --model sky130_fd_pr__nfet_01v8_lvt --w 2 --l 1
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: array_check tile_check column

array_check: build/layout/stage.gds
	mkdir -p build/array
	rm -f build/array/stage.ext
	GDS=build/layout/stage.gds OUT=build/array/stage magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		tools/extract_flat.tcl < /dev/null > build/array/extract.log 2>&1
	@test -s build/array/stage.ext || { tail -20 build/array/extract.log; exit 1; }
	$(PYTHON) tools/array_check.py build/array/stage.ext $(ARRAY_UNITS)

# abutment of the stage and comparator tile, and the column of fourteen tiles
tile_check: layout
	$(KLAYOUT_PYTHON) tools/tile_check.py build/layout/stage.gds build/layout/comparator.gds

column: layout
	$(KLAYOUT_PYTHON) tools/column.py build/layout/stage.gds build/layout/comparator.gds \
		build/layout/column.gds doc/img/column_layout.png

clean:
	rm -rf build
