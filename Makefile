# ==============================================================================
# Makefile   Main job, tests and sign-off of cestwopathhold
# ==============================================================================

PYTHON   ?= python3
KLAYOUT  ?= klayout
IVERILOG ?= iverilog
VVP      ?= vvp
CONFIG   := signoff/cestwopathhold.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM      := build/signoff/cestwopathhold.sim.spectrum_fast/spec/spectrum_fast/tt
DRAWN    := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
MERGED   := $(patsubst layout/%.py,build/merged/%.spice,$(wildcard layout/*.py))

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all spectrum test pytest model-test signoff generated layout extracted crossed pictures setup clean \
        model-fits model-records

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

# layout picture for the documents, committed as doc/layout_core.png
pictures: setup layout
	$(KLAYOUT) -zz -r scripts/layout_png.py -rd cells="sampler bootstrap ota cmfb" \
	  -rd folder=build/gds -rd output=build/layout_core.png
	$(PYTHON) scripts/plot.py layout build/layout_core.png sampler bootstrap ota cmfb
	cp build/layout_core.png doc/layout_core.png

# Magic writes every finger as a device of its own, which made the function
# bench 71 % slower; the whole-circuit benches simulate the same extraction
# with the fingers of each schematic instance merged.
extracted: $(MERGED)

build/merged/%.spice: build/gds/%.gds spice/%.spice scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice spice/$*.spice $@

# signoff's Magic extraction has no device for the kit's isolation box and
# refuses a schematic that holds one, so the bootstrap is extracted and checked
# against its schematic without the two box lines; merge_fingers.py adds them
# back with their junctions.
build/merged/bootstrap.spice: build/gds/bootstrap.gds build/standin/bootstrap.toml scripts/merge_fingers.py
	signoff extract build/standin/bootstrap.toml bootstrap
	$(PYTHON) scripts/merge_fingers.py build/extracted/bootstrap.spice spice/bootstrap.spice $@

build/standin/bootstrap.toml: signoff/bootstrap.toml spice/bootstrap.spice
	mkdir -p build/standin
	grep -v -i isolbox spice/bootstrap.spice > build/standin/bootstrap.spice
	sed -e '/^extracted = /d' -e 's#^schematic = .*#schematic = "build/standin/{cell}.spice"#' \
	    -e 's#^kind .*#name = "bootstrap-standin"\n&#' signoff/bootstrap.toml > $@

# ------------------------------------------------------------------------------
# Main job: fast-mode spectrum at the typical corner
# ------------------------------------------------------------------------------

spectrum: setup extracted
	signoff sim $(CONFIG) spectrum_fast --corner tt --samples 0
	$(PYTHON) scripts/plot.py spectrum $(SIM)/spectrum.raw build/spectrum_fast_tt.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest model-test signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

model-test:
	mkdir -p build/model
	$(IVERILOG) -g2012 -o build/model/testbench.vvp model/cestwopathhold_model_tb.sv model/cestwopathhold_model.sv
	cd build/model && { $(VVP) -n testbench.vvp > testbench.log 2>&1; status=$$?; cat testbench.log; \
	  [ $$status -eq 0 ] || { echo "vvp exited with status $$status" >&2; exit 1; }; \
	  tail -n 1 testbench.log | grep -Eq '^model testbench: ([1-9][0-9]*) of \1 cases passed$$' \
	    || { echo "the model testbench did not pass every case" >&2; exit 1; }; }

signoff: setup layout extracted build/standin/bootstrap.toml
	status=0; for config in $(CONFIGS) build/standin/bootstrap.toml; do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Crossed corners, a design check outside sign-off
# ------------------------------------------------------------------------------

CROSSED := sf_cold,sf_hot,fs_cold,ff_hot_low,ss_cold_high,ff_cold_rcwcs,ss_hot_rcbcs
SHORTEST := cestwopathhold:function ota:ota_loop cmfb:cm sampler:match bootstrap:ron

crossed: setup layout extracted
	mkdir -p build/crossed
	for pair in $(SHORTEST); do \
	  config=$${pair%%:*}; bench=$${pair##*:}; \
	  { echo "include = \"signoff/$$config.toml\""; echo "name = \"crossed-$$config\""; cat corners/crossed.toml; } \
	    > build/crossed/$$config.toml; \
	  signoff sim build/crossed/$$config.toml $$bench --corner $(CROSSED) --samples 0 \
	    --out build/crossed/$$config > build/crossed/$$config.log 2>&1; \
	  tail -n 30 build/crossed/$$config.log; \
	done

# ------------------------------------------------------------------------------
# Long model records, on fits at every corner in both modes
# ------------------------------------------------------------------------------
# A fit that fails is written into the results as a failed record, so the
# records are made from whatever fits there are.

CORNERS := tt,ss_hot,ss_cold,ff_cold,fs_hot

model-fits: setup extracted
	for mode in fast slow; do \
	  mkdir -p build/model/fits/$$mode; \
	  signoff sim corners/model.toml model_fit_$$mode --corner $(CORNERS) --samples 0 \
	    --out build/model/fits/$$mode > build/model/fits/$$mode.log 2>&1 \
	    || echo "model fits in $$mode mode: signoff sim failed, see build/model/fits/$$mode.log"; \
	  tail -n 3 build/model/fits/$$mode.log; \
	done

model-records: model-fits
	$(PYTHON) scripts/model_records.py build/model/fits doc/records
	$(PYTHON) scripts/plot.py frequency doc/records doc/model_frequency.png
	$(PYTHON) scripts/plot.py duty doc/records doc/model_duty.png
	$(PYTHON) scripts/plot.py mismatch doc/records doc/model_mismatch.png

clean:
	rm -rf build
