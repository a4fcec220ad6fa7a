# -----------------------------------------------------------------------------
# Makefile  build, benches and tests of oshskewread
# -----------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/oshskewread.toml
CORNER  ?= tt
SKEW    ?= 2
SAMPLES ?= 50
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
RUNS    := runs

.PHONY: all rtl stimulus pattern pattern200 trip skew-sweep read power rblcap decode unit test clean

all: rtl

# =============================================================================
# Build
# =============================================================================

rtl: build/rdctl.vvp

build/rdctl.vvp: rtl/rdctl_cosim.sv rtl/rdctl.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/rdctl_cosim.sv rtl/rdctl.sv

# The stimulus files are committed; this remakes them from the sequence.
stimulus:
	$(PYTHON) -m tools.stimulus

# =============================================================================
# Benches at one corner
# =============================================================================

pattern pattern200 read power rblcap decode: rtl
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) $@ --corner $(CORNER)

trip:
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) trip --corner $(CORNER) --samples $(SAMPLES) --at skew=$(SKEW)

# Every setting is recorded, a failing one too.
skew-sweep:
	mkdir -p $(RUNS)
	for skew in 1 2 3; do \
	  record=$(RUNS)/skew_sweep_$(CORNER)_s$$skew.txt; \
	  echo "# make skew-sweep CORNER=$(CORNER) SAMPLES=$(SAMPLES), skew S$$skew, schematic" > $$record; \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) trip --corner $(CORNER) --samples $(SAMPLES) --at skew=$$skew >> $$record 2>&1; \
	  echo "# exit status $$?" >> $$record; \
	done

# =============================================================================
# Tests and sign-off
# =============================================================================

unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit
	set -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
