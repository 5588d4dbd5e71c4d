SHELL := /bin/bash
BASE_PYTHON := $(shell command -v python3)
VENV := .venv

# The venv's python3 is also the one that signoff's command benches and fault builds start.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
BENCHES := pulse noise supply loop powerup
TABLE := design/csa/sizes.yaml

# each stage prints its own time, which .ci/run collects
define timed
	@start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.NOTPARALLEL: run test crossings

.PHONY: run test setup build schematic netlist benches models layout pytest signoff crossings margins worst pending clean

run: setup netlist benches models
	$(call timed,run,$(PYTHON) -m inigm.cli run --corner tt -j $(JOBS))

# signoff records no time in its report, so the start of the run is stamped beside it for make worst
SIGNOFF_RUN = started=$$(date -u '+%Y-%m-%d %H:%M UTC'); signoff run signoff/csa.toml -j $(JOBS) && \
	echo "$$started $$(sha256sum build/signoff/csa/report.json | cut -c1-64)" > build/signoff/csa/run.txt

test: setup build
	$(call timed,pytest,$(PYTHON) -m pytest -q)
	$(call timed,signoff,$(SIGNOFF_RUN))
	@$(MAKE) --no-print-directory pending

# the venv is made again whenever pyproject.toml changes
setup: $(VENV)/installed
	@mkdir -p "$$HOME/.xschem"

$(VENV)/installed: pyproject.toml
	$(call timed,setup,rm -rf $(VENV) && $(BASE_PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install -q -e . && touch $@)

build: netlist benches models layout

# the committed design/csa/csa.sch and csa.sym, which pytest holds to the table
schematic:
	$(PYTHON) -m inigm.schematic render

# drawn again from the table beside the netlist, so an edit of the table needs no other step
netlist: build/csa/csa.spice
build/csa/csa.spice: $(TABLE) $(wildcard inigm/templates/*) inigm/schematic.py inigm/devices.py
	$(call timed,netlist,$(PYTHON) -m inigm.schematic netlist)

benches: $(BENCHES:%=build/benches/%.spice)
build/benches/%.spice: cace/templates/%.sch design/csa/csa.sym inigm/runner.py
	$(call timed,bench $*,$(PYTHON) -m inigm.runner netlist $* > /dev/null)

# The corner files name the kit's files, so they are written again whenever PDK_ROOT changes.
models: build/models/tt.spice
build/models/tt.spice: signoff/csa.limits.toml inigm/corners.py build/models/pdk_root
	$(call timed,models,$(PYTHON) -m inigm.corners > /dev/null)

build/models/pdk_root: FORCE
	@mkdir -p $(@D)
	@echo "$(PDK_ROOT)" | cmp -s - $@ || echo "$(PDK_ROOT)" > $@

FORCE:

# Magic works in build/csa/magic, and its GDS replaces build/csa/csa.gds only once it is whole,
# so a table that fails its check or cannot be drawn leaves the last good layout in place.
layout: build/csa/csa.gds
build/csa/csa.gds: $(wildcard layout/*.tcl) $(TABLE) inigm/devices.py
	@$(PYTHON) -m inigm.devices --check $(TABLE) > /dev/null
	@mkdir -p build/csa/magic
	$(call timed,layout,magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa.tcl < /dev/null > build/csa/magic.log 2>&1 || { tail -20 build/csa/magic.log; exit 1; })
	@test -s build/csa/magic/csa.gds || { echo "layout: magic wrote no build/csa/magic/csa.gds"; exit 1; }
	@mv build/csa/magic/csa.gds $@

pytest:
	$(call timed,pytest,$(PYTHON) -m pytest -q)

signoff: build
	$(call timed,signoff,$(SIGNOFF_RUN))

# every bench case at the 36 corner points of the specified ranges, on the extracted netlist; outside CI
crossings: setup build
	$(call timed,extract,signoff extract signoff/csa.toml)
	$(call timed,crossings,$(PYTHON) -m inigm.crossings -j $(JOBS))

# the saturation margins of doc/margins.rst, at the two points where headroom is least; outside CI
margins: setup netlist
	$(call timed,margins,$(PYTHON) -m inigm.margins ff_low_1v62_100c ss_high_1v62_0c --codes 3 7 9 15 --out doc/margins.rst)

# the worst figure of each row of doc/worst.rst, from doc/crossings.csv and the last signoff report; outside CI
worst: setup
	$(call timed,worst,$(PYTHON) -m inigm.worst)

pending:
	@echo "signoff/pending, the items not met or not built yet:"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
