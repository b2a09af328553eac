# OpenROAD flow settings of the phase generator's logic, read by flow/flow.tcl

export DESIGN_NAME = phasegen_logic
export DESIGN_NICKNAME = phasegen
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/phasegen_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# slow and fast corners, the kit's views nearest the cold ends of the supply range
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About thirty cells. A die well above the cells' area keeps one met4 and one met5 strap inside it.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The ports are wired to the analog blocks beside the logic, so no port buffers.
export DONT_BUFFER_PORTS = 1

# No clock tree. The clock nets hold about ten pins within 50 um, and a tree of buffers
# would only add supply current on every edge. TritonCTS is pointed at gclk_rise alone, which
# has one pin, so it skips it and builds nothing. The clocks are still propagated for timing.
export CTS_ARGS = -clk_nets gclk_rise
