# ORFS design configuration for one die's logic (DIE = tx or rx)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
DIE      ?= tx

export PLATFORM        = asap7
export DESIGN_NAME     = $(DIE)_logic
export DESIGN_NICKNAME = glarcwire_$(DIE)

# Sources, read together by the slang front end
COMMON_FILES  = $(RTL_DIR)/link_pkg.sv $(RTL_DIR)/reset_sync.sv $(RTL_DIR)/sideband.sv $(RTL_DIR)/scrambler.sv
TX_FILES      = $(RTL_DIR)/prbs7.sv $(RTL_DIR)/tx_framer.sv $(RTL_DIR)/tx_ctrl.sv $(RTL_DIR)/ser16to4.sv
RX_FILES      = $(RTL_DIR)/align_detect.sv $(RTL_DIR)/rx_framer.sv $(RTL_DIR)/rx_duty.sv $(RTL_DIR)/rx_ctrl.sv $(RTL_DIR)/des4to16.sv
export VERILOG_FILES      = $(COMMON_FILES) $(if $(filter tx,$(DIE)),$(TX_FILES),$(RX_FILES)) $(FLOW_DIR)/$(DIE)_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/$(DIE).sdc

# Synthesis at the slow corner, repair at both
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 5

# The fast SIMPLE Liberty has other arcs on XOR2 and XNOR2 than the slow one (STA-1111
# on reading), so their fast timing can't be trusted and neither is used
DONT_USE_XOR = XOR2x* XNOR2x*

# The router reaches the pins of these wide AND-OR and OR-AND gates badly: on the RX
# die's first routing pass each drew 0.5 to 2.5 violations, against 0.03 for an inverter
# or a NAND2
DONT_USE_PIN_ACCESS = AO221x* AO222x* AO32x* AO33x* OA33x* OA211x* OA222x* AND5x*

override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* $(DONT_USE_XOR) $(DONT_USE_PIN_ACCESS)

# One thread unless NUM_CORES is given on the make command line; flow/run.py gives each die
# up to four threads from the cores that it may run on
export NUM_CORES = 1

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2

# Spread the cells over the whole core. A fixed PLACE_DENSITY of 0.60 packed them at 50
# to 65% in the middle of the RX die and left its corners empty.
export PLACE_DENSITY_LB_ADDON = 0.10

# Global-route layer capacities
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Timing-driven global placement stopped on an OpenSTA assertion on the TX die with both
# corners loaded; the repairs after placement and after the tree still see both corners
export GPL_TIMING_DRIVEN = 0
