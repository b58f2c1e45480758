PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,slow_cold_bcs,fast_hot_wcs
CROSSING_BENCHES := vi_hd3 cmfb noise_crossing headroom startup_crossing ref_loop retime dither_ratio modulator_crossing cmfb2 startup2 modulator2
SHELL := /bin/bash

.PHONY: all venv sim sim-samples bench test pytest signoff layout layout-png crossings flow records plots clean

all: venv

venv: $(PY)

$(PY): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $(PY)

# whole modulator at one corner, with its bitstream means
sim: venv layout
	signoff sim signoff/cacus.toml modulator --corner $(CORNER) --samples 0

# the same with the offset row's fixed-seed mismatch samples beside the corner run
sim-samples: venv layout
	signoff sim signoff/cacus.toml modulator --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=cmfb CORNER=slow_cold
bench: venv layout
	signoff sim signoff/cacus.toml $(BENCH) --corner $(CORNER)

# core layout from its script, with the cells the script generates
layout: build/layout/cacus_core.mag

build/layout/cacus_core.mag: layout/cacus_core.tcl
	mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/cacus_core.tcl \
		< /dev/null > build/layout/magic.log 2>&1 || (cat build/layout/magic.log; exit 1)
	@grep -q "^CORE_BBOX" build/layout/magic.log || (cat build/layout/magic.log; exit 1)
	@test -s build/layout/cacus_core.gds

# picture of the core layout for the documents
layout-png: layout
	$(PYTHON_EXE) layout/cacus_core_png.py build/layout/cacus_core.gds doc/cacus_core_layout.png

test: pytest layout signoff

# each block's shortest bench at the crossings of the specification's ranges, outside ci
crossings: venv layout
	set -o pipefail; signoff sim crossings/cacus_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings 2>&1 | tee build/crossings.log

# the datasheet's long records from the loop model and one overload point on transistors, outside ci;
# the long dead-zone transients run beside the other steps, and the model step runs before the
# span and overload steps so that its serial comparator searches keep a core; each step writes its
# own log, and a failed step is recorded while the rest still run
RECORD_CORNERS := typical,slow_cold,fast_hot
define record_step
( start=$$(date +%s); $(2) > build/records/$(1).log 2>&1; \
	echo "$$? $$(( $$(date +%s) - start ))" > build/records/$(1).status )
endef

records: venv layout
	rm -rf build/records
	mkdir -p build/records doc/records
	$(call record_step,dead_zone,signoff sim records/cacus_records.toml dead_zone --corner typical --samples 0 -j 1 --out build/records/dead_zone) & \
	( $(call record_step,model,signoff sim signoff/cacus.toml model --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) --out build/records/model); \
	  $(call record_step,span,signoff sim records/cacus_records.toml span --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) --out build/records/span) & \
	  $(call record_step,overload,signoff sim records/cacus_records.toml overload near_overload --corner slow_cold --samples 0 -j 2 --out build/records/overload) & \
	  wait ) & \
	wait
	$(PY) -m cacus.records --jobs $(JOBS) build/records doc/records

# the datasheet's plots from the records, with no simulation
plots: venv
	$(PY) -m cacus.plots doc/records doc

# the logic through the kit's stock openroad flow, timed at the slow and fast corners
flow: venv
	$(PY) flow/run.py

pytest: venv
	$(PY) -m pytest -q tests

# the configurations run side by side, each into its own log, printed in turn once all have ended
signoff: venv layout
	@mkdir -p build/signoff-logs; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff-logs/$$name.log 2>&1; \
		  echo $$? > build/signoff-logs/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/signoff-logs/$$name.log; \
		code=$$(cat build/signoff-logs/$$name.status 2>/dev/null || echo 1); \
		[ "$$code" = 0 ] || status=$$code; \
	done; \
	exit $$status

clean:
	rm -rf build $(VENV)
