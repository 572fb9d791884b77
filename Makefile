# Saulen build: layouts from Python through Magic, netlists from xschem.

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LAYOUTS := gain_cell finger_resistor termination bias_mirror bias_generator driver40_core
SCHEMATICS := guard_ring gain_cell finger_resistor termination bias_mirror bias_generator driver40_core
CONFIG := signoff/driver40.toml

GDS := $(LAYOUTS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/netlists/%.spice)
LAYOUT_SOURCES := $(filter-out saulen/view.py saulen/netlist.py,$(wildcard saulen/*.py saulen/cells/*.py)) \
  designs/driver40.toml

.PHONY: all install layouts netlists models views study study-check termination-study test check clean check-guard-rings \
  sparam-plot cas-window

all: install layouts netlists models

install:
	@cd / && $(PYTHON) -c "import numpy, saulen; assert saulen.__file__ == '$(CURDIR)/saulen/__init__.py'" \
	  2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -e $(CURDIR)

layouts: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m saulen.build $*

# blocks read their cells' built GDS
build/gds/termination.gds: build/gds/finger_resistor.gds
build/gds/bias_generator.gds: build/gds/bias_mirror.gds
build/gds/driver40_core.gds: build/gds/gain_cell.gds build/gds/termination.gds build/gds/bias_generator.gds

build/netlists/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o ../build/netlists -N $*.spice $*.sch
	@test -s $@
	@if grep -n 'IS MISSING' $@; then rm -f $@; echo "$@: a symbol was not found" >&2; exit 1; fi

build/netlists/termination.spice: xschem/finger_resistor.sch xschem/finger_resistor.sym
build/netlists/bias_generator.spice: xschem/bias_mirror.sch xschem/bias_mirror.sym
build/netlists/driver40_core.spice: xschem/gain_cell.sch xschem/gain_cell.sym xschem/termination.sch \
  xschem/termination.sym xschem/finger_resistor.sch xschem/finger_resistor.sym xschem/bias_generator.sch \
  xschem/bias_generator.sym xschem/bias_mirror.sch xschem/bias_mirror.sym

models: build/models/driver40_lines.spice

build/models/driver40_lines.spice: saulen/lines.py saulen/design.py saulen/pdk.py designs/driver40.toml
	$(PYTHON) -m saulen.lines $@

views: layouts
	@for cell in $(LAYOUTS); do $(PYTHON) -m saulen.view build/gds/$$cell.gds doc/views/$$cell.png || exit 1; done

# not part of CI: about 20 minutes on 8 cores
study: install netlists
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m saulen.studies.cell_count

# reads the termination_dc figures of the last signoff run
termination-study: install layouts
	$(PYTHON) -m saulen.studies.termination

# not part of CI: THD at the slow-hot corners against the CAS drop, 10 runs
cas-window: install netlists models
	$(PYTHON) -m saulen.studies.cas_window

study-check: install netlists
	$(PYTHON) -m saulen.studies.cell_count --check

# reads the Touchstone files that the sparam bench of the last signoff run wrote
sparam-plot: install
	$(PYTHON) -m saulen.measure.plot build/sparam doc/views/driver40_sparam.png

# every npn13G2 and MOS device of every built GDS in a closed ptap ring tied to VSS
check-guard-rings: layouts
	$(PYTHON) -m saulen.checks.guard_ring build/gds

test: all
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q

check: test study-check check-guard-rings
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build
