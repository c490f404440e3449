# Quasip build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
CONFIG := signoff/quasip.toml
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells unit signoff test loop vco dividers clean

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

clean:
	rm -rf build
