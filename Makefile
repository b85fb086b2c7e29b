CELLS := lna_input lna_tank bias_mirror bias_ref rfin_pad src_pad
BENCHES := ac noise sp startup function loop iip3 model
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON := $(shell readlink -f "$$(command -v python3)")
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := lna_input lna_tank bias_mirror lna_core bias_ref rfin_pad src_pad klaro_lna
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
# The kit's PCell library writes each preprocessed PCell module to the temporary folder under a fixed name and
# removes it after loading, so two KLayout runs that start together on one temporary folder break each other's
# load, and KLayout then skips the script and exits 0. Each run therefore has a temporary folder of its own,
# named by its target; the folder's path is absolute, for a copy of the tree as much as for the tree itself.
KLAYOUT = mkdir -p $(CURDIR)/build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PDK_ROOT ?= /opt/pdk

CROSSINGS := ff_hot_low ss_cold_bcs ff_cold_wcs ss_hot_bcs

.PHONY: all netlists layout lef rules pictures venv model sim touchstone crossings records spread coupling modes plots check test signoff clean

all: netlists layout model venv lef

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/%.sym design/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no .subckt $* in $@"; exit 1; }

# LAYOUT
# Each drawn cell is a KLayout script on the kit's PCells. lna_core reads the GDS of its three blocks, and
# klaro_lna that of lna_core, bias_ref and both pads.
layout: $(LAYOUTS)

build/gds/lna_core.gds: build/gds/lna_input.gds build/gds/lna_tank.gds build/gds/bias_mirror.gds
build/gds/klaro_lna.gds: build/gds/lna_core.gds build/gds/bias_ref.gds build/gds/rfin_pad.gds build/gds/src_pad.gds
build/gds/rfin_pad.gds build/gds/src_pad.gds: layout/pad.py

# The old GDS goes first, so that a run that writes nothing cannot leave it standing, and an ERROR in KLayout's
# log fails the cell even where KLayout exits 0.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	@rm -f $@
	$(KLAYOUT) -r $< -rd output=$@ >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "no GDS from $<"; exit 1; }
	@! grep -q 'ERROR' build/gds/$*.log || { cat build/gds/$*.log; echo "KLayout reported an error on $<"; rm -f $@; exit 1; }

# The IP's LEF abstract: a PIN on each port's labelled metal, and OBS over the rest of the metal.
lef: build/lef/klaro_lna.lef

build/lef/klaro_lna.lef: build/gds/klaro_lna.gds layout/lef.py $(VENV)/.done
	@mkdir -p build/lef
	$(PYTHON) layout/lef.py $< $@

# A small PNG of each drawn cell for the docs, committed.
pictures: $(LAYOUTS)
	@for cell in $(DRAWN); do \
		$(KLAYOUT) -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

# Substrate-tie distance (LU.b) and the space beside wide lines, on every drawn GDS.
rules: $(LAYOUTS) venv
	$(PYTHON) layout/rules.py $(LAYOUTS)

# MODEL
model: build/klaro_lna.osdi

build/klaro_lna.osdi: model/klaro_lna.va
	@mkdir -p build
	openvaf $< -o $@ >build/openvaf.log 2>&1 || { cat build/openvaf.log; exit 1; }

# PYTHON
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# RUNS
# Every bench of the whole amplifier at tt, side by side, without mismatch samples.
sim: netlists layout model venv
	signoff sim signoff/klaro_lna.toml $(BENCHES) --corner tt --samples 0

# The whole IP's two-port in each band at the four CI corners, from the sp bench, as
# build/touchstone/klaro_lna_BAND_CORNER.s2p.
comma := ,
TOUCHSTONE_CORNERS := tt,ss_cold,ss_hot,ff_cold
TOUCHSTONE_BANDS := l2 l1 l5

touchstone: netlists layout model venv
	signoff sim signoff/klaro_lna.toml sp --corner $(TOUCHSTONE_CORNERS) --samples 0 --out build/touchstone_run
	@rm -rf build/touchstone && mkdir -p build/touchstone
	@missing=0; \
	for corner in $(subst $(comma), ,$(TOUCHSTONE_CORNERS)); do for band in $(TOUCHSTONE_BANDS); do \
		source=build/touchstone_run/spec/sp/$$corner/sp_$$band.s2p; \
		if test -s $$source; then cp $$source build/touchstone/klaro_lna_$${band}_$$corner.s2p; \
		else echo "no $$source"; missing=1; fi; \
	done; done; \
	exit $$missing

# Run once outside CI before the corners close, and record the result in doc/crossings.rst.
crossings: netlists venv
	@for corner in $(CROSSINGS); do for bench in ac noise sp startup function enable; do \
		signoff sim records/crossings.toml $$bench --corner $$corner --samples 0 | grep -v '^row' || exit 1; \
	done; done

# Long records on the model, outside CI. Results go to doc/records.rst, the curves to build/records.
records: netlists layout model venv
	$(PYTHON) records/records.py

# IREF's spread over the kit's statistical models, and the whole amplifier at its extremes, into doc/spread.rst.
spread: netlists layout venv
	$(PYTHON) records/spread.py

# The ac bench with the RFIN and Ls bond wires coupled, into doc/coupling.rst.
coupling: netlists layout venv
	$(PYTHON) records/coupling.py

# BAND, L5 and EN changed at run time with a tone at the band centre, on the extraction at tt, into doc/modes.rst.
modes: netlists layout model venv
	$(PYTHON) records/modes.py

# The datasheet's plots, from the last records run.
plots: $(VENV)/.plots
	$(PYTHON) doc/plots.py

$(VENV)/.plots: $(VENV)/.done doc/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the .limits.toml files are included by them. klaro_lna takes most of
# the time, so the configurations run side by side, each into its own log, which is printed whole once all end.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout model venv lef
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ signoff run $$config >build/logs/$$name.log 2>&1; echo $$? >build/logs/$$name.status; } & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

# The tests and the rule script run beside the sign-off runs.
check:
	$(MAKE) --no-print-directory -j3 test rules signoff

clean:
	rm -rf build
