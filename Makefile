PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -c "from prairie.cells import library; print(' '.join(c.name for c in library()))")
SOURCES := $(wildcard prairie/*.py)
SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
BENCHES := build/benches/codes.sp

.PHONY: all views test checks signoff crossings study setup clean

all: views

# SET-UP
setup:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout

# VIEWS
views: setup $(SPICE) $(GDS) $(LEF) build/prairie.spice build/prairie.gds build/prairie.lef $(BENCHES)

$(SPICE) build/prairie.spice &: $(SOURCES)
	$(PYTHON) -m prairie.netlist build

# The codes deck copies the block's subcells around its path, so it is written from the description
$(BENCHES) &: $(SOURCES)
	$(PYTHON) -m prairie.benches build

# The kit's PCell library writes preprocessed modules under TMPDIR and deletes them after loading,
# so two builds at once (the sign-off's fault builds) must not share that folder.
$(GDS) $(LEF) build/prairie.gds build/prairie.lef &: $(SOURCES)
	@test -d "$(KLAYOUT_PATH)" || { echo "no kit klayout folder at $(KLAYOUT_PATH): set PDK_ROOT"; exit 1; }
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r prairie/views.py -rd out=build; \
	status=$$?; rm -rf $$scratch; exit $$status

# TESTS AND CHECKS
test: setup views
	$(PYTHON) -m pytest -q tests

checks: setup views
	$(PYTHON) -m prairie.checks build $(CELLS)

signoff: views
	signoff run signoff/clkgen.toml

# OUTSIDE CI
# The crossings of the plan's operating conditions, on the shortest bench of the block
CROSSINGS := slow_cold,fast_hot_low,ss_bcs,ff_wcs
JOBS ?= 2

CROSSINGS_LATE := slow_cold_1v26,slow_cold_1v14

# Both runs go on when rows miss, and the target fails if either run did
crossings: views
	status=0; \
	signoff sim signoff/crossings.toml phases --corner $(CROSSINGS) --at code=0,3 --out build/signoff/crossings -j $(JOBS) || status=1; \
	signoff sim signoff/crossings.toml phases --corner $(CROSSINGS_LATE) --at code=2,3 --out build/signoff/crossings_late -j $(JOBS) || status=1; \
	exit $$status

study: views
	signoff sim signoff/study.toml path path_taps --out build/signoff/study -j $(JOBS)

clean:
	rm -rf build
