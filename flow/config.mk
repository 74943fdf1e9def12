# ---------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for decflash_cal on sky130hd
# ---------------------------------------------------------------------------

# DECFLASH_ROOT is the repository root, set by benches/flow.tcl.
export DESIGN_NAME        = decflash_cal
export DESIGN_NICKNAME    = decflash_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DECFLASH_ROOT)/rtl/decflash_cal.sv
export SDC_FILE           = $(DECFLASH_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The lowest kit supply at or under the specification's 1.7 V for the slow
# corners, the highest for the fast one. The macro's slow corner is cold
# (-40 C), and at 1.60 V the kit's -40 C Liberty is the slower for some
# cells, so the slow process is timed hot and cold.
KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow slow_cold fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# not a flow variable: the Liberty of the power report
export TYPICAL_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.6
export OR_SEED            = 1
