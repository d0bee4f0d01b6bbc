PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3

HD_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY := $(HD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   := $(HD_CELLS)/spice/sky130_fd_sc_hd.spice

.PHONY: seq
seq: build/raife_seq.spice

# Wake sequencer netlist
build/raife_seq.spice: rtl/raife_seq.sv scripts/raife_seq.ys scripts/seq_netlist.py
	mkdir -p build
	ln -sf $(HD_LIBERTY) build/
	$(YOSYS) -q -l build/raife_seq.yosys.log -s scripts/raife_seq.ys
	$(PYTHON) scripts/seq_netlist.py --cells $(HD_SPICE) build/raife_seq.json $@
