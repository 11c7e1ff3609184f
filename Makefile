# jullowpass: simulation, tests and sign-off

CONFIG := signoff/jullowpass.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typical
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build layout layout-picture compensation datasheet sim bench test pytest signoff crossings clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# RTL object that ngspice loads through d_cosim
build:
	bash rtl/build_cosim.sh

# drawn transconductor, written to build/layout/transconductor.gds
# Magic exits 0 even when the script fails, so the GDS is removed first and must come back.
layout:
	rm -f build/layout/transconductor.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/transconductor.tcl </dev/null
	test -s build/layout/transconductor.gds

layout-picture: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/transconductor.gds doc/transconductor_layout.png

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

# every configuration in signoff/, the drawn cell first
signoff: build layout
	signoff run signoff/transconductor.toml
	signoff run $(CONFIG)

# Every block's short bench and the whole-filter benches at the crossings of process with supply and
# temperature, outside CI. Each run has its own folder and one core, and mismatch samples are left out.
CROSSINGS_CONFIG := crossings/jullowpass.toml
CROSSINGS_CORNERS ?= slow_hot_low fast_hot_low slow_passives_low fast_passives_high
CROSSINGS_BENCHES ?= trim linearity count cmfb startup transconductor bias cmfb_cell comparator kick capacitors
CROSSINGS_JOBS ?= 2

crossings: build layout
	mkdir -p build/crossings
	rm -f build/crossings/failed
	for bench in $(CROSSINGS_BENCHES); do for corner in $(CROSSINGS_CORNERS); do \
		echo $$bench $$corner; done; done | xargs -P $(CROSSINGS_JOBS) -L 1 sh -c \
		'signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 -j 1 --samples 0 --out build/crossings/$$0.$$1 \
			> build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1" >> build/crossings/failed'
	@if [ -s build/crossings/failed ]; then echo "failed runs:"; cat build/crossings/failed; exit 1; fi

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
