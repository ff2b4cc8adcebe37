# LOGIC

RTL_SOURCES := rtl/pll_ctrl.sv
RTL_COSIM_DIR := build/cosim
RTL_SYNTH_DIR := build/rtl
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Port lines that vlnggen must find, in d_cosim's order.
RTL_COSIM_PORTS := VL_DATA(,in_codes,20,0) VL_DATA(,in_port,22,0) VL_DATA(,in_state,23,0) \
	VL_DATA(,out_loop,24,0) VL_DATA(,out_mode,16,0) \
	VL_DATA(,out_track7,31,0) VL_DATA(,out_track6,31,0) VL_DATA(,out_track5,31,0) VL_DATA(,out_track4,31,0) \
	VL_DATA(,out_track3,31,0) VL_DATA(,out_track2,31,0) VL_DATA(,out_track1,31,0) VL_DATA(,out_track0,31,0)

.PHONY: cosim lint

cosim: $(RTL_COSIM_DIR)/pll_ctrl_cosim.so

# vlnggen names its library after a .v source, so a .sv build comes out as ".so" and is renamed.
# It also ends with exit status 0 after a failed compile, so the library and the port order are checked.
$(RTL_COSIM_DIR)/pll_ctrl_cosim.so: rtl/pll_ctrl_cosim.sv $(RTL_SOURCES)
	rm -rf $(RTL_COSIM_DIR) && mkdir -p $(RTL_COSIM_DIR)
	cd $(RTL_COSIM_DIR) && ngspice -b vlnggen $(abspath rtl/pll_ctrl_cosim.sv $(RTL_SOURCES)) > vlnggen.log 2>&1
	test -f $(RTL_COSIM_DIR)/.so || { tail -20 $(RTL_COSIM_DIR)/vlnggen.log; exit 1; }
	test "$$(cat $(RTL_COSIM_DIR)/_obj_dir/inputs.h $(RTL_COSIM_DIR)/_obj_dir/outputs.h | grep VL_DATA | tr '\n' ' ')" = "$(RTL_COSIM_PORTS) " \
		|| { echo "d_cosim port order differs from pll_ctrl_cosim.sv"; exit 1; }
	mv $(RTL_COSIM_DIR)/.so $@

# Power-gating and isolation cells are left to the power intent, so the mapping avoids them.
lint:
	verilator --lint-only -Wall $(RTL_SOURCES)
	verilator --lint-only -Wall rtl/pll_ctrl_cosim.sv $(RTL_SOURCES)
	mkdir -p $(RTL_SYNTH_DIR)
	TMPDIR=/tmp yosys -q -l $(RTL_SYNTH_DIR)/synth.log -p "read_slang $(RTL_SOURCES); synth -top pll_ctrl; \
		dfflibmap -liberty $(RTL_LIBERTY); abc -liberty $(RTL_LIBERTY) -dont_use *lpflow*; opt_clean; \
		tee -o $(RTL_SYNTH_DIR)/cells.txt stat -liberty $(RTL_LIBERTY)"
	! grep -F '$$_' $(RTL_SYNTH_DIR)/cells.txt || { echo "cells left unmapped"; exit 1; }
	grep -E "^ +[0-9]+ +\S+ +cells$$|Chip area" $(RTL_SYNTH_DIR)/cells.txt
