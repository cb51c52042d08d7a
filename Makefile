PYTHON ?= python3
CORNER ?= tt
VENV := build/venv
BIN := $(abspath $(VENV)/bin)
SIGNOFF := PATH=$(BIN):$$PATH signoff
CONFIG := signoff/nasrel.toml

.PHONY: setup loop ico sim test signoff plots clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one bench at one corner while designing: make sim BENCH=ico CORNER=slow
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

ico: setup
	$(SIGNOFF) sim $(CONFIG) ico --corner $(CORNER)

sim: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	$(BIN)/python -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

signoff: setup
	$(SIGNOFF) run $(CONFIG)

plots: setup
	$(BIN)/pip install --quiet --disable-pip-version-check matplotlib==3.10.0
	$(BIN)/python doc/plots.py

clean:
	rm -rf build
