# Bunif build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/bunif.toml
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: all setup test layout sim spectrum crossed fit logic flow datasheet check clean

all: check

$(BIN)/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

setup: $(BIN)/activate

test: setup
	$(BIN)/python -m pytest tests -v

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bunif_res.tcl
	test -s build/layout/bunif_res.gds

sim: setup layout
	signoff sim $(CONFIG) modulator --corner tt
	$(BIN)/python scripts/plot_spectrum.py build/signoff/bunif.sim.modulator/spec/modulator/tt doc/spectrum.png

spectrum: setup layout
	signoff sim long/bunif_long.toml spectrum --corner tt
	$(BIN)/python scripts/plot_spectrum.py build/signoff/bunif_long.sim.spectrum/spec/spectrum/tt doc/spectrum_long.png

crossed: setup layout
	signoff run crossed/bunif_crossed.toml -j $(JOBS) | tee build/bunif_crossed.log

fit: setup layout
	$(BIN)/python scripts/fit_schematic.py

datasheet: setup
	$(BIN)/python scripts/datasheet.py

logic:
	PYTHONPATH=. $(PYTHON) benches/logic.py

flow:
	bash flow/run.sh

check: test layout
	{ git rev-parse --short HEAD 2>/dev/null || echo unknown; git status --porcelain 2>/dev/null | grep -q . && echo dirty; true; } > build/check_commit.txt
	signoff run signoff/bunif_core.toml -j $(JOBS) | tee build/bunif_core.log
	signoff run $(CONFIG) -j $(JOBS) | tee build/bunif.log

clean:
	rm -rf build
