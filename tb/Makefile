# glarcwire logic: unit testbench, lint and synthesis

RTL_DIR   := ../rtl
BUILD     := ../build/tb
PACKAGE   := $(RTL_DIR)/link_pkg.sv
COMMON    := $(RTL_DIR)/reset_sync.sv $(RTL_DIR)/sideband.sv
TX_FILES  := $(PACKAGE) $(COMMON) $(RTL_DIR)/prbs7.sv $(RTL_DIR)/scrambler.sv $(RTL_DIR)/tx_framer.sv $(RTL_DIR)/tx_ctrl.sv \
             $(RTL_DIR)/ser16to4.sv
RX_FILES  := $(PACKAGE) $(COMMON) $(RTL_DIR)/scrambler.sv $(RTL_DIR)/align_detect.sv $(RTL_DIR)/rx_framer.sv \
             $(RTL_DIR)/rx_duty.sv $(RTL_DIR)/rx_ctrl.sv $(RTL_DIR)/des4to16.sv
ALL_FILES := $(PACKAGE) $(COMMON) $(RTL_DIR)/prbs7.sv $(RTL_DIR)/scrambler.sv $(RTL_DIR)/align_detect.sv \
             $(RTL_DIR)/ser16to4.sv $(RTL_DIR)/des4to16.sv $(RTL_DIR)/tx_framer.sv $(RTL_DIR)/rx_framer.sv \
             $(RTL_DIR)/tx_ctrl.sv $(RTL_DIR)/rx_duty.sv $(RTL_DIR)/rx_ctrl.sv

.PHONY: unit lint synth

# unit testbench in Icarus; fails unless it ends with no failures
unit: $(BUILD)/rtl_unit.vvp
	vvp -n $(BUILD)/rtl_unit.vvp | tee $(BUILD)/rtl_unit.log
	grep -q '^rtl_unit: 0 failures$$' $(BUILD)/rtl_unit.log

$(BUILD)/rtl_unit.vvp: $(ALL_FILES) rtl_unit_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(ALL_FILES) rtl_unit_tb.sv

# Verilator lint of each top with the files below it
lint:
	verilator --lint-only -Wall --top-module sideband $(RTL_DIR)/sideband.sv
	verilator --lint-only -Wall --top-module ser16to4 $(RTL_DIR)/reset_sync.sv $(RTL_DIR)/ser16to4.sv
	verilator --lint-only -Wall --top-module des4to16 $(RTL_DIR)/reset_sync.sv $(RTL_DIR)/des4to16.sv
	verilator --lint-only -Wall --top-module tx_ctrl $(filter-out $(RTL_DIR)/ser16to4.sv,$(TX_FILES))
	verilator --lint-only -Wall --top-module rx_ctrl $(filter-out $(RTL_DIR)/des4to16.sv,$(RX_FILES))

# generic synthesis of each controller and gearbox, cell counts only
synth:
	mkdir -p $(BUILD)
	for top in tx_ctrl ser16to4 rx_ctrl des4to16; do \
	  yosys -q -p "read_slang $(RTL_DIR)/*.sv --top $$top; synth -top $$top; tee -o $(BUILD)/$$top.stat stat" || exit 1; \
	done
