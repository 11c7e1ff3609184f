# jullowpass: simulation, tests and sign-off

CONFIG := signoff/jullowpass.toml
PYTHON ?= python3
CORNER ?= typical

.PHONY: all deps build sim bench cell test pytest signoff crossings clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# RTL object that ngspice loads through d_cosim
build:
	bash rtl/build_cosim.sh

# main job: the whole filter at the typical corner
sim:
	signoff sim $(CONFIG) ac --corner typical

# one bench at one corner while designing: make bench BENCH=trim CORNER=slow_cold
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: deps build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

# the transconductor alone, for the record (no row uses it)
cell:
	signoff sim $(CONFIG) transconductor --corner typical

# Every block's short bench and the whole-filter benches at the crossings of process with supply and
# temperature, outside CI. Each run has its own folder and one core, and mismatch samples are left out.
CROSSINGS_CONFIG := crossings/jullowpass.toml
CROSSINGS_CORNERS ?= slow_hot_low fast_hot_low slow_passives_low fast_passives_high
CROSSINGS_BENCHES ?= trim linearity count cmfb startup transconductor bias cmfb_cell comparator kick capacitors
CROSSINGS_JOBS ?= 2

crossings: build
	mkdir -p build/crossings
	rm -f build/crossings/failed
	for bench in $(CROSSINGS_BENCHES); do for corner in $(CROSSINGS_CORNERS); do \
		echo $$bench $$corner; done; done | xargs -P $(CROSSINGS_JOBS) -L 1 sh -c \
		'signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 -j 1 --samples 0 --out build/crossings/$$0.$$1 \
			> build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1" >> build/crossings/failed'
	@if [ -s build/crossings/failed ]; then echo "failed runs:"; cat build/crossings/failed; exit 1; fi

test: pytest cell signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
