# sagpixelcells: build every cell from source, test, sign off.
PYTHON ?= python3
CELLS  := pfm_comparator
GDS    := $(CELLS:%=build/gds/%.gds)
LEF    := $(CELLS:%=build/lef/%.lef)

.PHONY: pixel gds lef test pytest signoff lef-commit unit-cost clean

# the default pixel: today every cell that exists
pixel: gds lef

gds: $(GDS)

build/gds/%.gds: sagpixel/cells/%.py cells/%.spice $(wildcard sagpixel/*.py sagpixel/prim/*.py)
	$(PYTHON) -m sagpixel.cells.$* $@

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds sagpixel/views/lef.py
	$(PYTHON) -m sagpixel.views.lef $* --gds $< --out $@

# refresh the committed LEF views from a fresh build
lef-commit: lef
	cp $(LEF) lef/

# extracted netlists for benches run outside signoff (never committed)
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/pixel.toml $*

# unit costs of simulation (design review R1): load time, cost of a clock cycle;
# one core (CPU=N, default the last), one ngspice thread
unit-cost: build/extracted/pfm_comparator.spice
	$(PYTHON) -m sagpixel.unitcost $(if $(CPU),--cpu $(CPU))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds lef
	signoff run signoff/pixel.toml

# what CI does: build everything, unit tests, the whole sign-off run
test: gds lef pytest signoff

clean:
	rm -rf build spec
