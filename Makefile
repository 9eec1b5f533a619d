# Kenthal track-and-hold channel

CELLS := clock_buffer boot_switch cal_switch tail_array buffer bias dac_switch test_dac bypass_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kenthal.toml
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF_SIM := signoff sim $(CONFIG)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(or $(PYTHON_EXE),python3)

BLOCK_BENCHES := boot_switch cal_switch buffer_dc test_dac bypass startup
CROSSED := ss_hot,ff_hot_low,ss_bcs,ff_wcs

.PHONY: all netlist layout latchup extract typical test check corners crossed crossed_trim mismatch sfdr_frequency plots clean logic flow record cosim settle_full

all: typical

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/xschem -N $*.spice $*.sch
	@grep -q "IS MISSING" $@ && { echo "$@: a symbol was not found"; rm -f $@; exit 1; } || true

# subcells are netlisted into their parents
build/xschem/test_dac.spice: xschem/dac_switch.sch
build/xschem/buffer.spice: xschem/tail_array.sch

# the buffer and the bias drawn from the kit's PCells; the kit is named here, so nothing in HOME is read
LAYOUTS := buffer bias

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	$(KLAYOUT) $<

# LU.b for each part of the drawn cells' N+Activ: the kit's deck judges each active shape as a whole
latchup: layout
	$(or $(PYTHON_EXE),$(PYTHON)) -m kenthal.latchup $(LAYOUTS:%=build/gds/%.gds)

# Magic's extraction of the drawn buffer, with its parallel fingers merged into multiplied devices
# The merge is exact and cuts the buffer's devices from about 2000 to 260, which sets the channel runs' time.
extract: build/extracted/buffer_merged.spice

build/extracted/buffer_merged.spice: build/gds/buffer.gds build/xschem/buffer.spice kenthal/reduce.py
	signoff extract layout/extract.toml buffer
	$(PYTHON) -m kenthal.reduce build/extracted/buffer.spice $@

doc/%_layout.png: layout/%.py layout/kit.py
	$(KLAYOUT) $< --picture $@

# main job at typical: trim, the trimmed and untrimmed thru runs, and start-up, side by side
# A row that is still pending makes signoff sim exit non-zero, so the figures are checked by the results step.
typical: netlist extract
	@mkdir -p build
	-$(SIGNOFF_SIM) trim sfdr thru startup --corner tt --samples 0 --out build/typical | tee build/typical.txt
	$(PYTHON) -m kenthal.results build/typical/spec | tee build/typical_results.md

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside
check: netlist layout latchup extract test
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# every deck bench at the three corners without mismatch, outside CI
corners: netlist extract
	-$(SIGNOFF_SIM) $(BLOCK_BENCHES) thru --corner tt,ss_cold,ff_hot --samples 0 --out build/corners | tee build/corners.txt

# block benches at the crossed corners of benches/crossed.toml, outside CI; misses are recorded too
crossed: netlist
	-signoff sim benches/crossed.toml $(BLOCK_BENCHES) --corner $(CROSSED) --samples 0 --out build/crossed | tee build/crossed.txt
	{ echo "# Blocks at crossed corners"; echo; \
	  echo "Written by \`make crossed\` from the schematics (signoff sim benches/crossed.toml, corners $(CROSSED))."; echo; \
	  cat build/crossed/spec/table.md; } > doc/crossed_corners.md

# the trim at the twelve crossings of typical, slow and fast devices with 1.14 and 1.26 V and 0 and 85 C, nominal devices,
# on JOBS cores, outside CI; misses are recorded too
crossed_trim: netlist extract
	-$(SIGNOFF_SIM) trim --corner tt,ss_cold,ff_hot --at vdd=1.14,1.26 --at temp=0,85 --samples 0 -j $(JOBS) --out build/crossed_trim | tee build/crossed_trim.txt

# 30 fixed-seed mismatch samples at tt through trim and confirmation, on JOBS cores, outside CI
JOBS ?= 3
mismatch: netlist extract
	-signoff sim $(CONFIG) trim --corner tt --samples 30 -j $(JOBS) --out build/mismatch | tee build/mismatch.txt
	$(PYTHON) -m kenthal.spread build/mismatch/spec/trim | tee build/mismatch_spread.txt
	$(PYTHON) -m kenthal.plots doc --mismatch build/mismatch/spec/trim

# the model's SFDR over input frequency on the parameters and codes of sfdr runs, outside CI
SFDR_RUNS ?= $(addprefix build/signoff/kenthal/spec/sfdr/,tt ss_cold ff_hot)
sfdr_frequency:
	$(PYTHON) -m kenthal.frequency build/sfdr_frequency $(SFDR_RUNS) | tee build/sfdr_frequency.txt
	$(PYTHON) -m kenthal.plots doc --frequency build/sfdr_frequency

# the whole sequence of one iteration at the three corners, against which the settle bench's subset is checked, outside CI
settle_full: netlist extract
	-signoff sim benches/settle_full.toml settle_full --corner tt,ss_cold,ff_hot --samples 0 --out build/settle_full | tee build/settle_full.txt

clean:
	rm -rf build

# calibration logic: the replay bench with its reset test, and the stock flow
logic:
	$(PYTHON) -m kenthal.logic

flow:
	$(PYTHON) flow/run_flow.py

# search cases from transistor sweeps into build/record, outside CI, for example CORNER=ff_hot SAMPLES=0
CORNER ?= tt
SAMPLES ?= 0
record: netlist
	@mkdir -p build/record
	signoff sim benches/record.toml record --corner $(CORNER) --samples $(SAMPLES) --out build/record_run

# the logic drives the transistor channel through one self-measurement at tt (d_cosim)
cosim: netlist extract
	signoff sim benches/cosim.toml cosim --corner tt --out build/cosim_run | tee build/cosim.txt

# datasheet plots and results table from a run of signoff run, by default the last one
RUN ?= build/signoff/kenthal/spec
RUN_NAME ?= The figures come from `signoff run signoff/kenthal.toml` in the CI run of this version.
plots:
	$(PYTHON) -m kenthal.plots doc --run $(RUN)
	$(PYTHON) -m kenthal.datasheet $(RUN)/values.csv doc/datasheet.md --run '$(RUN_NAME)'
