# crossldo build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := bias error_amp gain_stage transconductor pass_unit divider baseline_amp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
OPENVAF ?= openvaf
MODEL := build/model/crossldo.osdi
STUDY_CORNERS := tt slow_hot slow_cold

# drawn cells, one Magic script each
LAYOUTS := gain_stage error_amp transconductor
GDS := $(LAYOUTS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout rules picture bench bench-time review crossings test pytest signoff pending python-packages model study clean

all: netlist layout

# Python packages that the measurements and their tests import
PYTHON_PACKAGES := numpy pytest klayout
python-packages: build/python-packages.stamp
build/python-packages.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	@touch $@

netlist: $(NETLISTS) netlist/pass_array.spice

# xschem exits 10 on a pin it cannot connect; any non-zero exit stops the build
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

layout: $(GDS)

# Magic exits 0 even when the script stops on an error, so the GDS is removed first
# and the log is searched. Magic writes rhigh without nSD and EXTBlock, which
# layout/rhigh_layers.py adds back.
build/gds/%.gds: layout/%.tcl layout/rhigh_layers.py | build/python-packages.stamp
	@mkdir -p build/gds build/mag
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/mag/$*.log 2>&1
	@if grep -q "^Error" build/mag/$*.log || ! test -s $@; then tail -20 build/mag/$*.log; rm -f $@; exit 1; fi
	$(PYTHON) layout/rhigh_layers.py $@ || { rm -f $@; exit 1; }

# the project's own latch-up and wide-metal spacing rules
rules: $(GDS) python-packages
	$(PYTHON) layout/rules.py $(GDS)

# layout pictures for the docs, from the built GDS
picture: $(GDS) python-packages
	$(PYTHON) doc/layout_picture.py build/gds/gain_stage.gds doc/layout_gain_stage.png
	$(PYTHON) doc/layout_picture.py build/gds/error_amp.gds doc/layout_error_amp.png --script layout/error_amp.tcl
	$(PYTHON) doc/layout_picture.py build/gds/transconductor.gds doc/layout_transconductor.png \
	  --script layout/transconductor.tcl

netlist/pass_array.spice: netlist/make_pass_array.py
	$(PYTHON) netlist/make_pass_array.py $@

# behavioural model, never committed
model: $(MODEL)

$(MODEL): model/crossldo.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# behavioural fast-path study outside CI, one corner at a time (about 6 s each); runs kept in build/study/CORNER
study: netlist model
	@status=0; for corner in $(STUDY_CORNERS); do \
	  signoff sim bench/study.toml fast_path_study --corner $$corner --out build/study/$$corner || status=1; \
	done; exit $$status

# main bench: the load step at the typical corner
bench: netlist python-packages
	signoff sim signoff/crossldo.toml load_step --corner tt

# design-review runs, about 5 minutes on 8 cores
review: netlist layout
	bash bench/review.sh

# the crossings alone, on the drawn cells
crossings: netlist layout
	bash bench/review.sh crossings

pytest: python-packages
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each timed; a failure in any fails the target once all have run
signoff: netlist layout python-packages
	@failed=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || failed=1; \
	  echo "signoff run $$config: $$(( $$(date +%s) - start )) s wall"; \
	done; \
	exit $$failed

pending:
	@echo "signoff/pending:"; cat signoff/pending

# run time of the main bench at tt, against its 1 minute budget
bench-time: netlist
	@start=$$(date +%s); \
	signoff sim signoff/crossldo.toml load_step --corner tt > build/load_step_tt.log 2>&1; \
	echo "load_step at tt: $$(( $$(date +%s) - start )) s wall (budget 60 s)"

test: netlist layout pytest rules pending signoff bench-time

clean:
	rm -rf build
