CELLS := lna_input lna_tank bias_mirror bias_ref
BENCHES := ac noise sp startup function loop iip3
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON := $(shell readlink -f "$$(command -v python3)")
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := lna_input lna_tank bias_mirror lna_core
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PDK_ROOT ?= /opt/pdk

CROSSINGS := ff_hot_low ss_cold_bcs ff_cold_wcs ss_hot_bcs

.PHONY: all schematics netlists layout rules pictures venv sim crossings check test signoff clean

all: netlists layout venv

# SCHEMATICS
# The .sch and .sym files are typed out from design/src and committed beside it.
schematics:
	python3 design/schematics.py $(CELLS)

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/%.sym design/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no .subckt $* in $@"; exit 1; }

# LAYOUT
# Each drawn cell is a KLayout script on the kit's PCells. lna_core reads the GDS of the other three.
layout: $(LAYOUTS)

build/gds/lna_core.gds: build/gds/lna_input.gds build/gds/lna_tank.gds build/gds/bias_mirror.gds

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	$(KLAYOUT) -r $< -rd output=$@ >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "no GDS from $<"; exit 1; }

# A small PNG of each drawn cell for the docs, committed.
pictures: $(LAYOUTS)
	@for cell in $(DRAWN); do \
		$(KLAYOUT) -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

# Substrate-tie distance (LU.b) and the space beside wide lines, on every drawn GDS.
rules: $(LAYOUTS) venv
	$(PYTHON) layout/rules.py $(LAYOUTS)

# PYTHON
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# RUNS
sim: netlists layout venv
	@for bench in $(BENCHES); do signoff sim signoff/klaro_lna.toml $$bench --corner tt || exit 1; done

# Run once outside CI before the corners close, and record the result in doc/crossings.rst.
crossings: netlists venv
	@for corner in $(CROSSINGS); do for bench in ac noise sp startup function; do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 | grep -v '^row' || exit 1; \
	done; done

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the .limits.toml files are included by them.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout venv
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test rules signoff

clean:
	rm -rf build
