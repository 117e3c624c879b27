# =============================================================================
# Makefile
# Build, simulate and test cavrange
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIMRUN  := build/signoff/cavrange.sim.function

.PHONY: all deps rtl stimulus tables budget sim test pytest signoff clean

all: rtl

# Python packages the measurement code imports
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# exponent assembly, compiled for d_cosim
rtl: build/rtl/exponent.vvp

build/rtl/exponent.vvp: rtl/exponent.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

stimulus:
	$(PYTHON) -m cavrange.stimulus benches/stimulus

tables:
	$(PYTHON) -m cavrange.tables build/tables

budget:
	$(PYTHON) -m cavrange.budget

# whole circuit at tt, one line per held sample
sim: deps rtl
	$(SIGNOFF) sim signoff/cavrange.toml function --corner tt
	$(PYTHON) -m cavrange.report $$(find $(SIMRUN) -name function.txt | head -n 1)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
