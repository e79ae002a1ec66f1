# Decoder through the stock flow on sky130hd; lawn/flow.py sets LAWN_ROOT, LAWN_SDC and LAWN_LIB
export DESIGN_NAME = lawn_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(LAWN_ROOT)/rtl/lawn_decoder.sv
export SDC_FILE = $(LAWN_SDC)
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30

export CORNERS = slow fast
export SLOW_LIB_FILES = $(LAWN_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LAWN_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# No port buffers: the default delay cells added 0.45 ns to every output at the slow corner, and
# the register's own output drives the one driver input at each port.
export DONT_BUFFER_PORTS = 1
