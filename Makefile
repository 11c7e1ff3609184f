# jullowpass: simulation, tests and sign-off

CONFIG := signoff/jullowpass.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typical
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build layout layout-picture compensation datasheet sim bench test pytest signoff crossings clean \
	model-params model-spectra model-trim montecarlo montecarlo-table

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# RTL object that ngspice loads through d_cosim
build:
	bash rtl/build_cosim.sh

# drawn blocks, one Magic script each, written to build/layout/CELL.gds
# The scripts share the drawing procedures in layout/lib, which the cell loop leaves out.
# Magic exits 0 even when a script fails, so each GDS is removed first and must come back.
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		rm -f build/layout/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null > build/layout-$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { echo "layout $$cell failed (build/layout-$$cell.log)"; exit 1; }; \
		echo "layout $$cell: build/layout/$$cell.gds"; \
	done

layout-picture: layout
	for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) tools/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# the whole filter with and without the excess-phase capacitors at slow_cold, and its plot
compensation: layout
	signoff sim $(CONFIG) compensation --corner slow_cold --out build/compensation
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	$(PYTHON) tools/plot_compensation.py doc/compensation.png build/compensation/spec/compensation/slow_cold

# the datasheet's plots and results table from the last signoff runs and the model's records
DATASHEET_RUN ?= build/signoff/jullowpass
MODEL_RECORDS ?= build/model
DATASHEET_CORNERS ?= typical slow_cold fast_hot

datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUN) $(MODEL_RECORDS) --out doc --corners $(DATASHEET_CORNERS)
	$(PYTHON) tools/results_table.py doc/datasheet.md

# main job: the whole filter at the typical corner
sim: layout
	signoff sim $(CONFIG) ac --corner typical

# one bench at one corner while designing: make bench BENCH=trim CORNER=slow_cold
bench: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: deps build
	$(PYTHON) -m pytest -q

# every configuration in signoff/, the drawn blocks first
BLOCK_CONFIGS := $(filter-out $(CONFIG) signoff/%.limits.toml,$(wildcard signoff/*.toml))

signoff: build layout
	for config in $(BLOCK_CONFIGS); do signoff run $$config || exit 1; done
	signoff run $(CONFIG)

# Every block's short bench and the whole-filter benches at the crossings of process with supply and
# temperature, outside CI. Each run has its own folder and one core, and mismatch samples are left out.
CROSSINGS_CONFIG := crossings/jullowpass.toml
CROSSINGS_CORNERS ?= slow_hot_low fast_hot_low slow_passives_low fast_passives_high
CROSSINGS_BENCHES ?= trim linearity noise ac idle count cmfb startup power_down overload transconductor bias cmfb_cell comparator kick capacitors
CROSSINGS_JOBS ?= 2

# The count benches run two long transients on the drawn cell, and they once passed their time limit with
# seven runs sharing the machine. They run first, at most CROSSINGS_LONG_JOBS at a time, with no other run
# beside them.
CROSSINGS_LONG := count count_input
CROSSINGS_LONG_JOBS ?= 2
CROSSINGS_RUN := signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 -j 1 --samples 0 --out build/crossings/$$0.$$1 \
	> build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1" >> build/crossings/failed

crossings: build layout
	mkdir -p build/crossings
	rm -f build/crossings/failed
	@date -u "+crossings started %Y-%m-%d %H:%M UTC on $(CROSSINGS_CONFIG)"

# long benches, then the rest
	for bench in $(filter $(CROSSINGS_LONG),$(CROSSINGS_BENCHES)); do for corner in $(CROSSINGS_CORNERS); do \
		echo $$bench $$corner; done; done | xargs -r -P $(CROSSINGS_LONG_JOBS) -L 1 sh -c '$(CROSSINGS_RUN)'
	for bench in $(filter-out $(CROSSINGS_LONG),$(CROSSINGS_BENCHES)); do for corner in $(CROSSINGS_CORNERS); do \
		echo $$bench $$corner; done; done | xargs -r -P $(CROSSINGS_JOBS) -L 1 sh -c '$(CROSSINGS_RUN)'

# figures and rows of every run, for the record
	@date -u "+crossings ended %Y-%m-%d %H:%M UTC"
	@for bench in $(CROSSINGS_BENCHES); do for corner in $(CROSSINGS_CORNERS); do \
		grep -h -e "^$$bench $$corner: " -e "^row " build/crossings/$$bench.$$corner.log \
			|| echo "$$bench $$corner: no figures (build/crossings/$$bench.$$corner.log)"; \
	done; done
	@if [ -s build/crossings/failed ]; then echo "failed runs:"; cat build/crossings/failed; exit 1; fi

# Model parameters from the model bench's block runs at each corner, for the records and the logic bench.
# The files are generated and committed with this target.
MODEL_CORNERS := typical slow_cold fast_hot

model-params: build layout
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model-params/$$corner || exit 1; \
		{ echo "# generated by make model-params from the model bench's block runs at $$corner, do not edit"; \
			grep -v '^#' build/model-params/$$corner/spec/model/$$corner/params.txt; } \
			> model/params/$$corner.txt || exit 1; \
	done

# long model runs outside CI, recorded in doc/model_records.rst
model-spectra:
	$(PYTHON) tools/model_records.py spectra build/model

model-trim:
	$(PYTHON) tools/model_records.py trim build/model

# Spread over mismatch, outside CI (doc/montecarlo.rst). Each entry of MC_RUNS is one signoff sim
# with its own folder under MC_OUT, its samples shared over MC_JOBS cores, one ngspice thread each.
# Each run is limited by its bench's minutes in the configuration. The seed offset 0 draws the
# seeds 1 to N. A small trial:
#   make montecarlo MC_RUNS="common_mode:typical" MC_SAMPLES=2 MC_OUT=build/mc-trial MC_DOC=build/mc-trial.rst
# The whole record took about 9.3 hours of run time (doc/montecarlo.rst), and it can be run in parts, each with its own MC_RUNS and
# MC_OUT, and put together by make montecarlo-table MC_PARTS="build/montecarlo/1 build/montecarlo/2 ...".
MC_CONFIG := montecarlo/jullowpass.toml
MC_OUT ?= build/montecarlo
MC_DOC ?= doc/montecarlo.rst
MC_SEED := 0
MC_SAMPLES ?= 64
MC_COUNT_SAMPLES ?= 16
MC_JOBS ?= 2
MC_RUNS ?= trim:typical trim:slow_cold trim:fast_hot common_mode:typical common_mode:slow_cold common_mode:fast_hot \
	startup:typical linearity:slow_cold count:typical

montecarlo: build layout
	rm -rf $(MC_OUT)
	mkdir -p $(MC_OUT)
	@{ date -u "+started %Y-%m-%d %H:%M UTC"; echo "commit $$(git rev-parse HEAD)"; \
		if [ -z "$$(git status --porcelain)" ]; then echo "tree clean"; else echo "tree modified"; fi; \
		echo "config $(MC_CONFIG)"; echo "seed $(MC_SEED)"; echo "jobs $(MC_JOBS)"; } > $(MC_OUT)/run.txt

# signoff sim exits 1 when a sample fails, which the record lists, so only its status is kept here
	@for run in $(MC_RUNS); do \
		bench=$${run%%:*}; corner=$${run#*:}; samples=$(MC_SAMPLES); \
		if [ $$bench = count ]; then samples=$(MC_COUNT_SAMPLES); fi; \
		echo "run $$bench $$corner $$samples" >> $(MC_OUT)/run.txt; \
		date -u "+%H:%M UTC $$bench at $$corner, $$samples samples"; \
		signoff sim $(MC_CONFIG) $$bench --corner $$corner --samples $$samples --seed $(MC_SEED) -j $(MC_JOBS) \
			--out $(MC_OUT)/$$bench.$$corner > $(MC_OUT)/$$bench.$$corner.log 2>&1; \
		echo $$? > $(MC_OUT)/$$bench.$$corner.status; \
	done
	@date -u "+ended %Y-%m-%d %H:%M UTC" >> $(MC_OUT)/run.txt
	$(PYTHON) tools/montecarlo_table.py $(MC_OUT) --out $(MC_DOC)

MC_PARTS ?= $(MC_OUT)

montecarlo-table:
	$(PYTHON) tools/montecarlo_table.py $(MC_PARTS) --out $(MC_DOC)

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
