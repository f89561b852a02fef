SHELL   := /bin/bash
PY3     ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
PKGS    := numpy scipy matplotlib pytest gdstk==1.0.2 cocotb==2.1.0   # tb/run.py lists the cases through cocotb 2.1's test generator
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM     := build/signoff/lecor.sim
comma   := ,

.PHONY: all venv loop osc logic view flow test unit signoff pending results crossings ripplecheck layout clean

all: test

$(PY):
	$(PY3) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PKGS)

venv: $(PY)

# One bench at tt through `signoff sim`, then its plot. signoff sim also exits 1 when a row has no value yet (an
# open row): the target goes on to the plot, lists the rows not met, and fails only when the bench's own run failed.
define sim_tt
	@mkdir -p build; set -o pipefail; echo "$(4)"; \
	signoff sim signoff/lecor.toml $(1) --corner tt --out $(SIM).$(1) 2>&1 | tee build/$(1)_tt.log; s=$$?; \
	failed=0; [ $$s -le 1 ] || failed=1; \
	grep -q "the command of bench $(1) exited" build/$(1)_tt.log && failed=1; \
	[ -f $(SIM).$(1)/spec/table.md ] || failed=1; \
	$(PY) benches/plot.py $(2) $(SIM).$(1)/spec/$(1)/tt $(3) || failed=1; \
	echo "== rows of bench $(1) not met at tt (open ones stand in signoff/pending):"; \
	grep -v "| met" $(SIM).$(1)/spec/table.md | tail -n +3 || true; \
	exit $$failed
endef

loop: $(PY) layout
	$(call sim_tt,loop,lock,doc/plots/lock_tt.png,== bench loop at tt: the blocks' fits$(comma) a 2 us settling run and 0.12 us of the whole loop in transistors$(comma) up to three ngspice runs at once; about 23 CPU-minutes$(comma) printed only at the end: about 15 minutes on 8 cores and 21 on 2 (Intel Xeon at 2.0 GHz))

osc: $(PY) layout
	$(call sim_tt,osc,tuning,doc/plots/tuning_tt.png,== bench osc at tt: the band ends and tuning curves at -40 and 125 C; about 7 CPU-minutes$(comma) printed at the end)

logic: $(PY)
	@mkdir -p build
	signoff sim signoff/lecor.toml logic --out $(SIM).logic

# The simulation view against the model at the three corners (the plot shows each), then
# doc/plots/startup_timing.png from those runs
view: $(PY)
	@mkdir -p build; set -o pipefail; \
	signoff sim signoff/lecor.toml view --corner tt,ss_hot,ff_cold -j 1 --out $(SIM).view 2>&1 | tee build/view.log; s=$$?; \
	failed=0; [ $$s -le 1 ] || failed=1; \
	grep -q "the command of bench view exited" build/view.log && failed=1; \
	$(PY) view/plot_startup.py doc/plots/startup_timing.png $(SIM).view || failed=1; \
	exit $$failed

# the logic through the kit's OpenROAD flow (the flow bench's figures), then doc/plots/layout_logic.png from its layout
flow: $(PY)
	@mkdir -p build
	$(PY) benches/flow.py build/flow
	flow/run.sh --no-flow --png build/flow/flow

unit: $(PY)
	$(PY) -m pytest -q tests

# Each configuration's run; every bench runs what it needs at its own corner
signoff: $(PY) layout
	@mkdir -p build; set -o pipefail; status=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/$$(basename $$c .toml).signoff.log || status=1; \
	  tail -n 1 build/$$(basename $$c .toml).signoff.log | grep -q '^SIGNOFF FAIL' && status=1; \
	done; exit $$status

results: $(PY)
	$(PY) benches/results.py build/signoff/lecor/spec doc/results.md doc/datasheet.md README.md

pending:
	@echo "== signoff/pending (open items, each still run and printed)"; cat signoff/pending

test: unit
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; s=$$?; $(MAKE) --no-print-directory pending; exit $$s

# the crossing corners, once, outside CI; CROSSING_BENCHES narrows the run to some of the benches
CROSSING_BENCHES ?= arm startup pfdcp div osc vreg ripple cpbias outen
crossings: $(PY) layout
	@mkdir -p build; set -o pipefail; \
	signoff sim signoff/crossings/lecor-crossings.toml $(CROSSING_BENCHES) -j 1 --out build/crossings \
	  --corner ss_cold,ff_hot_lv,ss_rc_low,ff_rc_high,sf_cold,sf_hot,fs_cold,fs_hot 2>&1 | tee build/crossings.log; s=$$?; \
	echo "== rows not met at the crossings:"; grep -v "| met" build/crossings/spec/table.md | tail -n +3 || true; \
	[ $$s -le 1 ] && ! grep -q "the command of bench .* exited" build/crossings.log

# The ripple bench's method against transients, once, outside CI (SR-10): the bench at the corner, then the
# oscillator with its regulator and bias, vctrl held at the bench's lock point, 20 mV pk-pk on vdd at 1 and 10 MHz;
# prints the measured pushing, the bench's bound and its static form's error. Fails when a run fails (exit 1) or
# the bound is below the measured pushing (exit 2). About 15 CPU-minutes at ss_hot.
RIPPLECHECK_CORNER ?= ss_hot
ripplecheck: $(PY) layout
	@mkdir -p build; set -o pipefail; \
	signoff sim signoff/lecor.toml ripple --corner $(RIPPLECHECK_CORNER) -j 1 --out build/ripplecheck 2>&1 \
	  | tee build/ripplecheck.log; s=$$?; \
	if [ $$s -gt 1 ] || grep -q "the command of bench ripple exited" build/ripplecheck.log; then \
	  echo "RIPPLECHECK FAIL: the ripple bench did not run at $(RIPPLECHECK_CORNER)"; exit 1; fi; \
	$(PY) benches/ripplecheck.py build/ripplecheck/spec/ripple/$(RIPPLECHECK_CORNER) 2>&1 | tee build/ripplecheck.check.log

# The array's layout: build/gds/lecor_array.gds and doc/plots/layout_array.png
layout: $(PY)
	$(PY) layout/array.py --png

clean:
	rm -rf build $(VENV)
