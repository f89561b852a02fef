# Lecor: eight-phase 3.2 GHz clock generator on SKY130.
#   make loop   the loop bench at the typical corner (signoff sim), its figures, doc/plots/lock_tt.png
#   make osc    the oscillator bench at the typical corner, doc/plots/tuning_tt.png
#   make test   unit tests, then `signoff run` whole on every configuration in signoff/, then signoff/pending
#   make results  doc/results.md from the last sign-off run's tables
# Each target installs what it needs (a virtual environment in .venv) on a fresh machine.

SHELL   := /bin/bash
PY3     ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
PKGS    := numpy scipy matplotlib pytest cocotb
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM     := build/signoff/lecor.sim

.PHONY: all venv loop osc test unit signoff pending results clean

all: test

$(PY):
	$(PY3) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PKGS)

venv: $(PY)

loop: $(PY)
	signoff sim signoff/lecor.toml loop --corner tt
	$(PY) benches/plot.py lock $(SIM).loop/spec/loop/tt doc/plots/lock_tt.png

osc: $(PY)
	signoff sim signoff/lecor.toml osc --corner tt
	$(PY) benches/plot.py tuning $(SIM).osc/spec/osc/tt doc/plots/tuning_tt.png

unit: $(PY)
	$(PY) -m pytest -q tests

signoff: $(PY)
	@mkdir -p build; set -o pipefail; status=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/$$(basename $$c .toml).signoff.log || status=1; \
	  tail -n 1 build/$$(basename $$c .toml).signoff.log | grep -q '^SIGNOFF FAIL' && status=1; \
	done; exit $$status

results: $(PY)
	$(PY) benches/results.py build/signoff/lecor/spec doc/results.md

pending:
	@echo "== signoff/pending (open items, each still run and printed)"; cat signoff/pending

test: unit
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; s=$$?; $(MAKE) --no-print-directory pending; exit $$s

clean:
	rm -rf build $(VENV)
