CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/../..)
CTRL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = fib3x_ctrl
export DESIGN_NICKNAME = fib3x_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CTRL_ROOT)/rtl/fib3x_ctrl.sv
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc

# timing is repaired at both corners. every stage reads the kit's own Liberty, which is newer
# than the platform's copy.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CTRL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(CTRL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# the power ring takes 16.5 um outside the core, and its stripes need a core of about 100 um.
# the core's corners sit on the site and row grid.
export DIE_AREA = 0 0 141 146
export CORE_AREA = 20.16 22.68 120.48 124.74

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW)/fastroute.tcl

export OR_SEED = 1

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
