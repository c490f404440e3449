# Quasip build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
PYTHON ?= python3
CONFIG := signoff/quasip.toml
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells unit model-test signoff test loop vco clean

all: cells

# Export leaf netlists from xschem
build/cells/%.spice: cells/%.sch scripts/export_cells.tcl $(wildcard cells/symbols/*.sym)
	$(TCLSH) scripts/export_cells.tcl $*

cells: $(NETLISTS)

# Measurement and bench script tests
unit:
	$(TCLSH) tests/all.tcl

# Loop model tests
model-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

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

clean:
	rm -rf build
