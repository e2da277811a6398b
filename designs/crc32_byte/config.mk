# ---------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts set-up of crc32_byte on sky130hd
# ---------------------------------------------------------------------------

DESIGN_SOURCE := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME      = crc32_byte
export DESIGN_NICKNAME  = crc32_byte
export PLATFORM         = sky130hd

export VERILOG_FILES    = $(DESIGN_SOURCE)crc32_byte.v
export SDC_FILE         = $(DESIGN_SOURCE)constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
