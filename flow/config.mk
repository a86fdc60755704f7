# bound_ctrl on sky130hd

export DESIGN_NAME = bound_ctrl
export DESIGN_NICKNAME = bound_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BOUND_ROOT)/rtl/bound_ctrl.sv
export SDC_FILE = $(BOUND_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Fixed floorplan
# The block holds a handful of cells, so a die sized from utilization would be narrower than the power straps' pitch.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.3

# Timing corners
# The slow corner is the Liberty at the lowest supply in the kit (1.28 V), nearest to VDDC in operation.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Feedthrough buffers
# PGOOD and TRIM_T0 follow an input directly. The platform's buf_4 for such ports slows every transistor bench by about
# a tenth, and a static output needs no drive, so buf_1 is set with override, which the platform's own later
# assignment would otherwise replace.
override export MIN_BUF_CELL_AND_PORTS = sky130_fd_sc_hd__buf_1 A X
