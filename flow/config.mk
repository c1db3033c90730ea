# ==================================================================================================
# config.mk  Test-mode logic in the stock sky130hd flow
# ==================================================================================================

export DESIGN_NAME     = centaz_testmode
export DESIGN_NICKNAME = centaz_testmode
export PLATFORM        = sky130hd

SOURCE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# --------------------------------------------------------------------------------------------------
# Synthesis
# --------------------------------------------------------------------------------------------------

export VERILOG_FILES      = $(SOURCE_ROOT)/rtl/centaz_testmode.sv
export SDC_FILE           = $(SOURCE_ROOT)/flow/centaz_testmode.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow would read the period off the SDC in ns and hand it to abc as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# --------------------------------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------------------------------

# The stock flow repairs only the corner it loads, so both extremes go in.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# --------------------------------------------------------------------------------------------------
# Floorplan and repair
# --------------------------------------------------------------------------------------------------

export CORE_UTILIZATION = 45

# Hold is repaired to 100 ps past zero, to leave room for a different extraction at sign-off.
export HOLD_SLACK_MARGIN = 0.1
