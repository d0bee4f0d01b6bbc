PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF  ?= signoff

HD_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY := $(HD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   := $(HD_CELLS)/spice/sky130_fd_sc_hd.spice

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq seq-bench layout flow plot input demo test unit signoff crossings thd-sweep wake-mismatch ecg datasheet power-blocks clean
all: seq layout

seq: build/raife_seq.spice

# Wake sequencer netlist
build/raife_seq.spice: rtl/raife_seq.sv scripts/raife_seq.ys scripts/seq_netlist.py
	mkdir -p build
	ln -sf $(HD_LIBERTY) build/
	$(YOSYS) -q -l build/raife_seq.yosys.log -s scripts/raife_seq.ys
	$(PYTHON) scripts/seq_netlist.py --cells $(HD_SPICE) build/raife_seq.json $@

# Sequencer bench around the model and reset test, in Icarus
seq-bench: seq
	$(PYTHON) benches/seq.py

# Drawn core
layout: build/raife_core.gds

build/raife_core.gds: scripts/draw_raife_core.py
	$(KLAYOUT_PYTHON) scripts/draw_raife_core.py -o $@

# Sequencer placed and routed by the stock OpenROAD flow, in build/flow
flow:
	bash scripts/flow_seq.sh

# Picture of the drawn core for the README
plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_raife_core.py build/raife_core.gds -o doc/raife_core.png

# Input network, typed out by its generator
input:
	$(PYTHON) scripts/gen_raife_input.py -o spice/raife_input.spice --holds benches/dc_holds.spice

# The whole front end waking and amplifying a 200 Hz tone at tt
demo: seq
	$(SIGNOFF) sim signoff/raife.toml wake --corner tt --at cnt=0
	$(SIGNOFF) sim signoff/raife.toml top --corner tt

# Longer runs outside CI, recorded in doc/crossings.md
CROSSINGS := shc,ss_rc_low,ff_rc_high,fs,sf,fsc,sfhl,sfhh,fshl,fshh
crossings: seq layout
	$(SIGNOFF) sim signoff/crossings/raife_crossings.toml ac noise stb gmin startup pd thd --corner $(CROSSINGS) --samples 0 --out build/crossings/raife
	$(SIGNOFF) sim signoff/crossings/raife_crossings.toml wake --corner $(CROSSINGS) --at cnt=0 --samples 0 --out build/crossings/wake
	$(SIGNOFF) sim signoff/crossings/raife_core_crossings.toml core_gain --corner $(CROSSINGS) --out build/crossings/core

# The sweep runs past 1 % THD on purpose, so the missed rows do not stop make.
TONES := 3.75m,4m,4.25m,4.5m,4.75m,5m,5.25m,5.5m
thd-sweep: seq layout
	-$(SIGNOFF) sim signoff/raife.toml thd --corner ss,fhl --at tone=$(TONES) --out build/thd_sweep

wake-mismatch: seq layout
	$(SIGNOFF) sim signoff/raife.toml wake --corner ss,sfc --at cnt=0,15 --samples 30 --out build/wake_mismatch

# A 10 s synthetic ECG record through the model, with its figures from the model bench at each corner
ECG_CORNERS := tt,ss,ff,fhl,sfc
ecg: seq layout
	$(SIGNOFF) sim signoff/raife.toml model --corner $(ECG_CORNERS) --out build/ecg/model
	$(PYTHON) tests/cases/ecg_record.py build/ecg/ecg_10s.dat
	$(PYTHON) scripts/ecg_model.py --runs build/ecg/model/spec/model --corners $(ECG_CORNERS) \
	  --record build/ecg/ecg_10s.dat --out build/ecg > build/ecg/summary.md
	cat build/ecg/summary.md

# Supply current of each block at tt, on the schematic
power-blocks: seq layout
	$(SIGNOFF) sim signoff/datasheet/raife_blocks.toml power_blocks --corner tt --schematic --out build/power_blocks

# Every bench at every corner on the extracted core and on the schematic, the seeds at tt, then
# the tables of the datasheet and the README and the datasheet's plots (with make ecg and
# make thd-sweep run first)
DATASHEET_BENCHES := ac wake top thd power pd noise stb cmrr gmin startup model icmr
datasheet: seq layout
	$(SIGNOFF) sim signoff/raife.toml $(DATASHEET_BENCHES) --corner tt,ss,ff,fhl,sfc --samples 0 --out build/ds_ext
	$(SIGNOFF) sim signoff/raife.toml wake cmrr --corner tt,sfc --out build/ds_seeds
	$(SIGNOFF) sim signoff/raife.toml $(DATASHEET_BENCHES) --corner tt,ss,ff,fhl,sfc --schematic --samples 0 --out build/ds_sch
	$(PYTHON) scripts/datasheet_table.py --extracted build/ds_ext/spec build/ds_seeds/spec \
	  --schematic build/ds_sch/spec --model build/ecg/model/spec/model --datasheet doc/datasheet.md
	$(PYTHON) scripts/datasheet_table.py --extracted build/ds_ext/spec build/ds_seeds/spec \
	  --schematic build/ds_sch/spec --datasheet README.md
	$(PYTHON) scripts/plot_datasheet.py

# Measurement scripts and generated files
unit: seq layout
	$(PYTHON) -m pytest -q tests

# Every configuration, whole
signoff: seq layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
