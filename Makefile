PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
JOBS ?= $(shell nproc)
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,slow_cold_bcs,fast_hot_wcs
CROSSING_BENCHES := vi_hd3 cmfb noise startup modulator

.PHONY: all venv sim bench test pytest signoff crossings clean

all: venv

venv: $(PY)

$(PY): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $(PY)

# whole modulator at one corner, with its bitstream means
sim: venv
	signoff sim signoff/cacus.toml modulator --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=cmfb CORNER=slow_cold
bench: venv
	signoff sim signoff/cacus.toml $(BENCH) --corner $(CORNER)

test: pytest signoff

# each block's shortest bench at the crossings of the specification's ranges, outside ci
crossings: venv
	mkdir -p build
	signoff sim crossings/cacus_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings 2>&1 | tee build/crossings.log

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build $(VENV)
