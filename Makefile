# Kenthal track-and-hold channel

CELLS := clock_buffer boot_switch cal_switch tail_array buffer bias dac_switch test_dac bypass_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kenthal.toml
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF_SIM := signoff sim $(CONFIG)

.PHONY: all netlist typical test check corners plots clean

all: typical

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/xschem -N $*.spice $*.sch
	@grep -q "IS MISSING" $@ && { echo "$@: a symbol was not found"; rm -f $@; exit 1; } || true

# the switch cell is netlisted into the DAC
build/xschem/test_dac.spice: xschem/dac_switch.sch

# main job at typical: trim, the trimmed thru run, the untrimmed thru run and start-up
typical: netlist
	@mkdir -p build/typical
	$(SIGNOFF_SIM) trim --corner tt --samples 0 | tee build/typical/trim.txt
	$(SIGNOFF_SIM) sfdr --corner tt | tee build/typical/sfdr.txt
	$(SIGNOFF_SIM) thru --corner tt | tee build/typical/thru.txt
	$(SIGNOFF_SIM) startup --corner tt | tee build/typical/startup.txt
	$(PYTHON) -m kenthal.results build/typical | tee build/typical/results.md

test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	signoff run $(CONFIG)

# every bench at the three corners, outside CI; results go to doc/runs/
corners: netlist
	@mkdir -p build/corners
	for bench in boot_switch cal_switch buffer_dc test_dac bypass startup thru; do \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF_SIM) $$bench --corner $$corner --samples 0 | tee -a build/corners/$$bench.txt || true; \
	  done; \
	done

clean:
	rm -rf build

# datasheet plots from the runs of signoff run
plots:
	$(PYTHON) -m kenthal.plots build/signoff/kenthal/spec doc
