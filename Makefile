# Quasip build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
PYTHON ?= python3
CONFIG := signoff/quasip.toml
VENV := build/venv
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells venv unit model-test signoff test loop vco model push pump-offset drift dividers pumps crossings plots coldstart logic flow jitter-check ring-noise ci-time wires clean

all: cells venv

# Export leaf netlists from xschem
build/cells/%.spice: cells/%.sch scripts/export_cells.tcl $(wildcard cells/symbols/*.sym)
	$(TCLSH) scripts/export_cells.tcl $*

cells: $(NETLISTS)

# Model environment, pinned
$(VENV)/installed: model/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --requirement model/requirements.txt
	touch $@

venv: $(VENV)/installed

# Measurement, bench script and model tests
unit: venv
	$(TCLSH) tests/all.tcl
	$(MAKE) model-test PYTHON=$(VENV)/bin/python3

# Loop model tests
model-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Whole sign-off run, then the pending list
signoff: cells venv
	signoff validate $(CONFIG)
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit signoff

# Typical-corner loop at N = 18, the main job
loop: cells venv
	signoff sim $(CONFIG) loop --corner tt --at ndiv=18

vco: cells
	signoff sim $(CONFIG) vco --corner tt

model: cells venv
	signoff sim $(CONFIG) model --corner tt

# Supply pushing near 4.5 GHz at one corner (CORNER=tt, ss or ff)
CORNER ?= tt
push: cells
	signoff sim $(CONFIG) push --corner $(CORNER)

# Pump currents and the nominal static phase offset, without mismatch, at
# one corner
pump-offset: cells
	signoff sim $(CONFIG) pumps --corner $(CORNER)

# Drift over temperature at fixed bands, written to doc/results/drift.md
drift: cells
	$(TCLSH) benches/quasip.tcl drift

# Control logic bench, and cold start at every corner and N written to
# doc/results/coldstart.md
logic:
	signoff sim $(CONFIG) logic

coldstart:
	$(TCLSH) benches/quasip.tcl coldstart

# Control logic through the OpenROAD flow, with its slacks at the kit's slow
# and fast corners and the route violations
flow:
	signoff sim $(CONFIG) flow

# Transient check of the ring's phase-noise estimate at ss, written to
# doc/results/jitter-check.md (not part of CI)
jitter-check: cells venv
	SIGNOFF_CORNER=ss SIGNOFF_DIR=build/jitter-check $(TCLSH) benches/quasip.tcl jitter_check

# Datasheet plots from the last sign-off run's logs, with RUN_NAME on each
# plot (such as RUN_NAME="clean-clone sign-off run of commit 1234abc")
plots: venv
	@[ -n "$(RUN_NAME)" ] || { echo "plots needs RUN_NAME=NAME, the name of the sign-off run in build/signoff/quasip"; exit 1; }
	$(VENV)/bin/python3 scripts/plots.py build/signoff/quasip/spec doc/plots "$(RUN_NAME)"

# One ring stage's noise by device at ss, written as one section of
# doc/results/ring-noise.md (SECTION=before or after)
SECTION ?= after
ring-noise: cells
	SIGNOFF_CORNER=ss SIGNOFF_DIR=build/ring-noise/$(SECTION) RING_NOISE_SECTION=$(SECTION) \
	    $(TCLSH) benches/quasip.tcl ring_noise

# CPU time of a finished CI run by bench and corner, written to
# doc/results/ci-time.md (CI_LOG=the saved output of .ci/run, COMMIT=the
# commit that it ran, RUN=its sign-off folder)
RUN ?= build/signoff/quasip
ci-time:
	@[ -n "$(CI_LOG)" ] && [ -n "$(COMMIT)" ] || { echo "ci-time needs CI_LOG=FILE and COMMIT=HASH"; exit 1; }
	$(PYTHON) scripts/ci_time.py $(RUN) $(CI_LOG) --commit $(COMMIT)

# Whole sign-off run with 0.30 fF on every net in place of 0.15 fF, into
# build/wires/0.30f, and the margins of both runs written to
# doc/wire-loads.md (not part of CI). WIRE_BASE is the report.json of a run
# at 0.15 fF, such as a clean-clone CI run; without it the run at 0.15 fF
# is made first, into build/wires/0.15f. WIRE_BASE_NAME and WIRE_NAME name
# the two runs in the report.
WIRE_BASE ?=
WIRE_BASE_NAME ?= sign-off run at 0.15 fF (make wires)
WIRE_NAME ?= sign-off run at 0.30 fF (make wires)
wires: cells venv
	@base="$(WIRE_BASE)"; \
	if [ -z "$$base" ]; then \
	    signoff run $(CONFIG) --out build/wires/0.15f; \
	    base=build/wires/0.15f/report.json; \
	fi; \
	signoff run $(CONFIG) -D wires=-wires2x --out build/wires/0.30f; \
	$(VENV)/bin/python3 scripts/wire_loads.py "$$base" build/wires/0.30f/report.json \
	    --base-name "$(WIRE_BASE_NAME)" --name "$(WIRE_NAME)" --output doc/wire-loads.md

# Divider and buffer block testbenches at the corners and crossings; the
# counter's start-state runs are long, so the crossings run div2 and outbuf only
DIVIDER_RUNS := tt:tt:: ss:ss:: ff:ff:: ss_cold:ss:-40: ff_hot:ff:125:0.665

dividers: cells
	@failed=""; \
	for run in $(DIVIDER_RUNS); do \
	    IFS=: read name corner temp vdd <<< "$$run"; \
	    settings="SIGNOFF_CORNER=$$corner"; \
	    [ -n "$$temp" ] && settings="$$settings SIGNOFF_TEMP=$$temp"; \
	    [ -n "$$vdd" ] && settings="$$settings SIGNOFF_VDD=$$vdd"; \
	    benches="div2_block outbuf_block"; \
	    [ "$$name" = "$$corner" ] && benches="$$benches tspc_div_block"; \
	    for bench in $$benches; do \
	        echo "running $$bench at $$name"; \
	        env $$settings SIGNOFF_DIR=build/dividers/$$name/$$bench \
	            $(TCLSH) benches/quasip.tcl $$bench || failed="$$failed $$bench@$$name"; \
	    done; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	echo "every divider and buffer bench passed"

# Detector and pump block testbenches at the corners and crossings
PUMP_RUNS := tt:tt:: ss:ss:: ff:ff:: ss_cold:ss:-40: ff_hot:ff:125:0.665

pumps: cells
	@failed=""; \
	for run in $(PUMP_RUNS); do \
	    IFS=: read name corner temp vdd <<< "$$run"; \
	    settings="SIGNOFF_CORNER=$$corner"; \
	    [ -n "$$temp" ] && settings="$$settings SIGNOFF_TEMP=$$temp"; \
	    [ -n "$$vdd" ] && settings="$$settings SIGNOFF_VDD=$$vdd"; \
	    for bench in cp_block pfd_block; do \
	        echo "running $$bench at $$name"; \
	        env $$settings SIGNOFF_DIR=build/pumps/$$name/$$bench \
	            $(TCLSH) benches/quasip.tcl $$bench || failed="$$failed $$bench@$$name"; \
	    done; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	echo "every detector and pump bench ran"

# Each block's shortest bench once at each of the four crossings and the
# loop bench at ss_rc_low (N = 10) and ff_rc_high (N = 18), three at a time,
# each in build/crossings/CROSSING/BENCH, then the logic's band search on
# each crossing's band table and doc/crossings.md (not part of CI). Fails if
# any run or search did not run to the end.
crossings: cells venv
	@rm -rf build/crossings && mkdir -p build/crossings
	@git describe --always --dirty --abbrev=7 > build/crossings/commit
	@set -o pipefail; status=0; \
	$(PYTHON) scripts/crossings.py --list | TCLSH=$(TCLSH) xargs -P 3 -L 1 scripts/crossing_run.sh || status=1; \
	$(PYTHON) scripts/crossings.py build/crossings --output doc/crossings.md || status=1; \
	exit $$status

clean:
	rm -rf build
