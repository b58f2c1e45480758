PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all venv sim bench test pytest signoff clean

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

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build $(VENV)
