# ==============================================================================
# Makefile   Main job, tests and sign-off of cestwopathhold
# ==============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
CONFIG  := signoff/cestwopathhold.toml
SIM     := build/signoff/cestwopathhold.sim.spectrum_fast/spec/spectrum_fast/tt
DRAWN   := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all spectrum test pytest signoff generated layout setup clean

all: spectrum

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

generated: setup
	$(PYTHON) scripts/benchgen.py

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

layout: $(DRAWN)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT) -zz -r $< -rd output=$@

# ------------------------------------------------------------------------------
# Main job: fast-mode spectrum at the typical corner
# ------------------------------------------------------------------------------

spectrum: setup
	signoff sim $(CONFIG) spectrum_fast --corner tt --samples 0
	$(PYTHON) scripts/plot.py spectrum $(SIM)/spectrum.raw build/spectrum_fast_tt.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
