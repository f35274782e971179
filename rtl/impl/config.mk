# OpenROAD-flow-scripts configuration: trim_sr on IHP SG13G2 standard cells.
# Run via `make -C rtl impl` (all outputs under build/rtl/impl, WORK_HOME there).
IMPL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = trim_sr
export DESIGN_NICKNAME = trim_sr
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(IMPL_DIR)/../trim_sr.v
export SDC_FILE      = $(IMPL_DIR)/constraint.sdc

# 100 x 100 um block; core inset by the platform's CORE_MARGIN (17.5 um) so the
# TopMetal1/2 power ring fits between core and die edge.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.55

# Filler cells only: the decap cells break rule M1.b of the kit's full DRC deck
# when abutted (observed on this machine).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# no metal fill: density is met at chip level
export USE_FILL = 0

# All pins on the east edge, >= 3 um apart (the tile routes them from there; rtl/impl/io.tcl)
export IO_CONSTRAINTS   = $(IMPL_DIR)/io.tcl
export PLACE_PINS_ARGS  = -min_distance 3
