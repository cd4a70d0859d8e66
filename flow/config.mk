export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(GUASAR_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(GUASAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# abc maps against the 3.25 ns that falling-edge controls have to reach their
# ports, since the clock period would let it map for area alone
export ABC_CLOCK_PERIOD_IN_PS = 2000

# four-high stacks take 1.5 ns at the slow corner on the driver decode
export DONT_USE_CELLS += $(foreach cell,or4 or4b or4bb nor4 nor4b nor4bb,$(foreach size,1 2 4,sky130_fd_sc_hd__$(cell)_$(size)))

# the default port buffer is a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
