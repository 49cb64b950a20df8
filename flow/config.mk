# config.mk: ORFS settings for the phase controller on ihp-sg13g2

ALNOR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

# ORFS's default front end (Yosys read_verilog -sv, as flow/synth.tcl)
export VERILOG_FILES = $(ALNOR_ROOT)/rtl/ctrl.sv
export SDC_FILE      = $(ALNOR_ROOT)/flow/ctrl.sdc

# The kit's own Liberty, which the project synthesises with, in place of the
# platform's older copies (revision 0.1.3 against 0.1.4).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45

# Liberty's default_max_fanout of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
