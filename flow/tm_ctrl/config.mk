# ------------------------------------------------------------------------------
# config.mk        Stock-flow settings of tm_ctrl on sky130hd
# ------------------------------------------------------------------------------

PROJECT                   = $(abspath $(dir $(DESIGN_CONFIG))../..)

export DESIGN_NAME        = tm_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/tm_ctrl.sv
export SDC_FILE           = $(PROJECT)/flow/tm_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# ---------------------------------------------------------------- repair
# CORNERS, SLOW_LIB_FILES and FAST_LIB_FILES come from tools/flow.tcl, which
# times the routed design at the same Liberty files.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- routing
# Detailed routing reuses the pin access of global routing, because its own
# pass repeats the same work for about 100 CPU-seconds on this block. The
# other arguments are the flow's defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# ---------------------------------------------------------------- run
export NUM_CORES          = 1
export EQUIVALENCE_CHECK  = 0
