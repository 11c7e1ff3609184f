# jullowpass: simulation, tests and sign-off

CONFIG := signoff/jullowpass.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typical
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build layout layout-picture compensation sim bench test pytest signoff clean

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

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
