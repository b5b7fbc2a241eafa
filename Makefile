SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := sram_bitcell sram_precharge_write sram_sense sram_header sram_level_shifter sram_predecoder sram_row_driver sram_control
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all main netlists generate check-generated pytest signoff pending test sweeps crossings clean

all: main

# MAIN JOB
main: netlists cosim
	signoff sim signoff/ebenrow.toml macro_full --corner tt

# LEAF CELLS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no .subckt $* in $@"; exit 1; }

build/xschem/sram_control.spice: xschem/sram_level_shifter.sym

# DRAWN COLUMN
.PHONY: layout layout-png
layout:
	@mkdir -p build/layout && rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/sram_column.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep '^bit cell' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }

# LAYOUT PICTURE (doc/img, outside CI)
layout-png: layout
	$(PYTHON_EXE) layout/plot_column.py build/layout/sram_column.gds doc/img/sram_column_layout.png \
	  $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# WAKE-UP SEQUENCER FOR D_COSIM
.PHONY: cosim
cosim: build/cosim/sram_wake_seq_cosim.vvp

build/cosim/sram_wake_seq_cosim.vvp: benches/cosim/sram_wake_seq_cosim.sv rtl/sram_wake_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s sram_wake_seq_cosim -o $@ $^

# BUTTERFLY PICTURE (doc/img, outside CI)
.PHONY: butterfly-png
butterfly-png: netlists
	signoff sim signoff/ebenrow.toml hold_snm --corner tt,fs_hot --samples 0 --out build/butterfly
	python3 -m ebenrow.plot_butterfly doc/img/hold_butterfly.png tt=build/butterfly/spec/hold_snm/tt/hold_snm.txt \
	  fs_hot=build/butterfly/spec/hold_snm/fs_hot/hold_snm.txt

# MODEL PLOTS (doc/img, outside CI)
# The bench word line does not rise at 0.5 V at the cold corners, so those runs fail; the script
# leaves them out and names them, and fails on any other missing run.
MODEL_SUPPLIES := 0.5,0.6,0.7,0.8,0.9
.PHONY: model-plots
model-plots: netlists layout
	-signoff sim signoff/ebenrow.toml model --corner tt,ss_cold,sf_cold,fs_cold,fs_hot --at vdd=$(MODEL_SUPPLIES) -j 3 --out build/model_plots/supply
	-signoff sim signoff/ebenrow.toml model --corner tt --at vdd=$(MODEL_SUPPLIES) --at temp=0,27,70 -j 3 --out build/model_plots/temperature
	python3 -m ebenrow.model_plots build/model_plots/supply build/model_plots/temperature doc/img

# GENERATED NETLISTS AND BENCHES
generate:
	python3 spice/gen_netlists.py
	python3 benches/gen_benches.py

check-generated: generate
	@git diff --exit-code -- spice benches || { echo "generated files differ from the committed ones"; exit 1; }

# ONE BENCH WHILE DESIGNING (make bench-read CORNER=ss_cold)
bench-%: netlists cosim
	signoff sim signoff/ebenrow.toml $* --corner $(CORNER)

sweeps: netlists
	python3 sweeps/run_sweeps.py

# CROSSINGS (outside CI)
# Each block's shortest bench once at the corners of crossings/corners.toml. The cell is held at vret
# or written at 0.6 V, so its benches skip the 0.9 V crossings and add ss_cold, where the write margin
# is not locked; hold runs its 40 samples since they take seconds.
CROSSINGS := sf_hot,ff_hot_low,ss_cold_high,ss_cold_passives_low,ff_hot_passives_high
CELL_CROSSINGS := sf_hot,ff_hot_low,ss_cold
CROSSING_BENCHES := level_shifter word_line sense_trip keeper header_drop write_latch

crossings: netlists layout
	@mkdir -p build/crossings
	set -o pipefail; signoff sim crossings/ebenrow.toml hold_snm --corner $(CELL_CROSSINGS) --samples 40 2>&1 | tee build/crossings/hold_snm.log
	set -o pipefail; signoff sim crossings/ebenrow.toml write_margin --corner $(CELL_CROSSINGS) --samples 0 2>&1 | tee build/crossings/write_margin.log
	set -o pipefail; status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/ebenrow.toml $$bench --corner $(CROSSINGS) --samples 0 2>&1 | tee build/crossings/$$bench.log || status=1; \
	done; \
	signoff sim crossings/column.toml read_column --corner $(CROSSINGS) --samples 0 2>&1 | tee build/crossings/read_column.log || status=1; \
	exit $$status

pytest:
	python3 -m pytest -q tests

signoff: netlists layout cosim
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	  table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
	  if [ -f $$table ]; then echo "Spec table of $$config:"; cat $$table; \
	  else echo "no spec table for $$config"; status=1; fi; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending || true

test: netlists cosim check-generated pytest signoff pending

clean:
	rm -rf build
