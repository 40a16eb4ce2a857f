# sagpixelcells: build every cell from source, test, sign off.
PYTHON ?= python3
CELLS  := pfm_comparator
GDS    := $(CELLS:%=build/gds/%.gds)
LEF    := $(CELLS:%=build/lef/%.lef)

.PHONY: pixel gds lef views test pytest signoff lef-commit clean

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

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds lef
	signoff run signoff/pixel.toml

# what CI does: build everything, unit tests, the whole sign-off run
test: gds lef pytest signoff

clean:
	rm -rf build spec
