# Bunif build and checks

PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/bunif.toml
# one job more than cores, so the long typical spectrum starts beside the corner runs
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: all setup test sim spectrum crossed fit check clean

all: check

$(BIN)/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

setup: $(BIN)/activate

test: setup
	$(BIN)/python -m pytest tests -v

sim: setup
	signoff sim $(CONFIG) modulator --corner tt
	$(BIN)/python scripts/plot_spectrum.py build/signoff/bunif.sim.modulator/spec/modulator/tt doc/spectrum.png

spectrum: setup
	signoff sim long/bunif_long.toml spectrum --corner tt
	$(BIN)/python scripts/plot_spectrum.py build/signoff/bunif_long.sim.spectrum/spec/spectrum/tt doc/spectrum_long.png

fit: setup
	$(BIN)/python scripts/fit_schematic.py

check: test
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
