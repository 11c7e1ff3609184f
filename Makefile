# jullowpass: simulation, tests and sign-off

CONFIG := signoff/jullowpass.toml
PYTHON ?= python3
CORNER ?= typical

.PHONY: all deps build sim bench cell test pytest signoff clean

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

test: pytest cell signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
