# Quasip build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
CONFIG := signoff/quasip.toml
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells unit signoff test loop vco push drift clean

all: cells

# Export leaf netlists from xschem
build/cells/%.spice: cells/%.sch scripts/export_cells.tcl $(wildcard cells/symbols/*.sym)
	$(TCLSH) scripts/export_cells.tcl $*

cells: $(NETLISTS)

# Measurement and bench script tests
unit:
	$(TCLSH) tests/all.tcl

# Whole sign-off run, then the pending list
signoff: cells
	signoff validate $(CONFIG)
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit signoff

# Typical-corner loop at N = 18, the main job
loop: cells
	signoff sim $(CONFIG) loop --corner tt --at ndiv=18

vco: cells
	signoff sim $(CONFIG) vco --corner tt

# Supply pushing near 4.5 GHz at one corner (CORNER=tt, ss or ff)
CORNER ?= tt
push: cells
	SIGNOFF_CORNER=$(CORNER) $(TCLSH) benches/quasip.tcl push

# Drift over temperature at fixed bands, written to doc/results/drift.md
drift: cells
	$(TCLSH) benches/quasip.tcl drift

clean:
	rm -rf build
