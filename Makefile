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
RUN_GB  ?= 3.8
# A whole-macro run with the extracted column holds up to 3.55 GiB (the read
# bench's three-column array, GNU time), so the runs at once are bounded by
# the free memory at 3.8 GiB a run as well as by the cores: 6 on this 23 GiB
# machine.
ifndef JOBS
JOBS    := $(shell awk -v cores=$$(nproc) -v size=$(RUN_GB) '/^MemAvailable/ { jobs = int($$2 / 1048576 / size); \
             if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)
endif
CROSSINGS := ss_hot,ff_cold,ff_low_hot,fs_cold,sf_cold,ss_cold_lowrc,ff_hot_highrc
RUNS    := runs

.PHONY: all rtl layout lvs pex maxcap-netlists layout-plot stimulus pattern pattern200 trip skew-sweep crossings read power rblcap decode model-check logic flow datasheet unit test clean

all: rtl layout

# =============================================================================
# Build
# =============================================================================

rtl: build/rdctl.vvp

build/rdctl.vvp: rtl/rdctl_cosim.sv rtl/rdctl.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/rdctl_cosim.sv rtl/rdctl.sv

# The drawn column and the blocks it is placed from, by one script from the
# kit's device generators. Each cell is written to its own GDS.
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := bitcell asa rblpre wdrv slice column columns3
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACT := build/extracted/column.spice build/extracted/slice.spice build/extracted/columns3.spice

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/column.tcl layout/bitcell.tcl layout/latchrow.tcl layout/asa.tcl layout/rblpre.tcl layout/wdrv.tcl \
              layout/draw.tcl
	mkdir -p build/layout
	rm -f $(LAYOUTS)
	$(MAGIC) layout/column.tcl > build/layout/column.log 2>&1 || { tail -n 20 build/layout/column.log; exit 1; }
	! grep -q '^Error' build/layout/column.log || { grep '^Error' build/layout/column.log; rm -f $(LAYOUTS); exit 1; }
	for gds in $(LAYOUTS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done

lvs: layout
	$(SIGNOFF) run signoff/column.toml --only lvs

# The extracted netlists that the benches simulate, and the loads cut from them
pex: build/extracted/loads.spice

$(EXTRACT) &: $(LAYOUTS) cells/column.spice cells/columns3.spice cells/slice.spice cells/asa.spice \
              cells/rblpre.spice cells/wdrv.spice cells/bitcell.spice cells/rdport.spice
	$(SIGNOFF) extract signoff/column.toml slice column columns3

build/extracted/loads.spice: $(EXTRACT) tools/loads.py tools/sequence.py
	$(PYTHON) -m tools.loads
	$(PYTHON) -m tools.loads --array build/extracted/columns3.spice --array-out build/extracted/columns3_read.spice

# The same column extracted in the kit's maximum-capacitance style, for the
# bitline check that signoff's nominal extraction cannot make
HRHC := build/hrhc/column.spice build/hrhc/columns3.spice

maxcap-netlists: $(HRHC)

$(HRHC) &: $(LAYOUTS) layout/extract_hrhc.tcl tools/hrhc.py tools/loads.py tools/sequence.py
	mkdir -p build/hrhc
	for cell in column columns3; do \
	  $(MAGIC) -T sky130A layout/extract_hrhc.tcl $$cell > build/hrhc/$$cell.log 2>&1 || { tail -n 20 build/hrhc/$$cell.log; exit 1; }; \
	  $(PYTHON) -m tools.hrhc build/hrhc/$$cell.raw.spice cells/$$cell.spice $$cell build/hrhc/$$cell.spice || exit 1; \
	done
	$(PYTHON) -m tools.loads --array build/hrhc/columns3.spice --array-out build/hrhc/columns3_read.spice

# The layout plot in doc/ is committed; this remakes it.
# The window holds the latch row and, beside it, nine rows and a tap row of
# each sector.
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/columns3.gds -rd png=doc/column_layout.png \
	  -rd box=-0.5,74.0,15.4,185.0

# The stimulus files are committed; this remakes them from the sequence.
stimulus:
	$(PYTHON) -m tools.stimulus

# =============================================================================
# Benches at one corner
# =============================================================================

pattern pattern200 read power rblcap decode: rtl pex
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) $@ --corner $(CORNER)

trip: pex
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) trip --corner $(CORNER) --samples $(SAMPLES) --at skew=$(SKEW)

# The array model's parameters from block runs, and its march against the
# transistors' own access
model-check: rtl pex
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) model --corner $(CORNER)

# The controller's own bench and reset test around the model, and its flow
logic:
	$(SIGNOFF) sim $(CONFIG) logic

flow:
	$(SIGNOFF) sim $(CONFIG) flow

# Every setting is recorded, a failing one too.
skew-sweep: pex
	mkdir -p $(RUNS)
	for skew in 1 2 3; do \
	  record=$(RUNS)/skew_sweep_$(CORNER)_s$$skew.txt; \
	  echo "# make skew-sweep CORNER=$(CORNER) SAMPLES=$(SAMPLES), skew S$$skew, extracted slice and column" > $$record; \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) trip --corner $(CORNER) --samples $(SAMPLES) --at skew=$$skew >> $$record 2>&1; \
	  echo "# exit status $$?" >> $$record; \
	done

# Crossings of supply, temperature and passives that the sign-off corners leave
# out, run once outside CI. Every record keeps its command and exit status.
crossings: rtl pex
	mkdir -p $(RUNS)/crossings
	run() { record=$(RUNS)/crossings/$$1.txt; shift; \
	  echo "# make crossings: signoff sim -j $(JOBS) runs/crossings.toml $$*" > $$record; \
	  $(SIGNOFF) sim -j $(JOBS) runs/crossings.toml "$$@" --out build/crossings/$$(basename $$record .txt) >> $$record 2>&1; \
	  echo "# exit status $$?" >> $$record; }; \
	run trip trip --corner $(CROSSINGS) --samples 0 --at sector=0,1; \
	run read read --corner $(CROSSINGS); \
	run pattern pattern --corner ss_hot,ff_cold

# =============================================================================
# Datasheet
# =============================================================================
# From the last signoff run of the macro: doc/datasheet.rst and its plots are
# committed, and this remakes them.

RUN_DIR := build/signoff/oshskewread

datasheet:
	test -s $(RUN_DIR)/report.json || { echo "datasheet: run make test first, $(RUN_DIR) holds no report"; exit 1; }
	$(PYTHON) -m tools.datasheet --run $(RUN_DIR) --template doc/datasheet.in.rst --out doc/datasheet.rst
	$(PYTHON) -m tools.plots --run $(RUN_DIR) --records $(RUNS) --out doc

# =============================================================================
# Tests and sign-off
# =============================================================================

unit:
	$(PYTHON) -m pytest -q tests

test: rtl pex maxcap-netlists unit
	set -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run -j $(JOBS) $$config | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
