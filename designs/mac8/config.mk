# ---------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts set-up of mac8 on sky130hd
# ---------------------------------------------------------------------------

DESIGN_SOURCE := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME      = mac8
export DESIGN_NICKNAME  = mac8
export PLATFORM         = sky130hd

export VERILOG_FILES    = $(DESIGN_SOURCE)mac8.v
export SDC_FILE         = $(DESIGN_SOURCE)constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
