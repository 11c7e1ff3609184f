# jullowpass: simulation, tests and sign-off

CONFIG := signoff/jullowpass.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typical
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build layout layout-picture sim bench cell test pytest signoff clean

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

test: layout pytest cell signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
