# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow of the SAR logic macro on ihp-sg13g2
# ---------------------------------------------------------------------------

# Run from the project's Makefile (make netlist KIT=sg13g2), which passes
# WORK_HOME under build/flow/sg13g2 and writes the parameters file there.

SAR8_HOME := $(abspath $(dir $(DESIGN_CONFIG))/../..)
include $(SAR8_HOME)/flow/common.mk

export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(SAR8_HOME)/rtl/sar8_logic.v $(SAR8_HOME)/rtl/sar8_cells_sg13g2.v
export SDC_FILE      = $(SAR8_HOME)/flow/ihp-sg13g2/constraint.sdc

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.65

# The kit's grid draws a core ring for a chip, which needs 17.5 um of
# margin on every side. A macro needs no ring.
export PDN_TCL = $(SAR8_HOME)/flow/ihp-sg13g2/pdn.tcl

# Fill cells alone, without the kit's decap cells that the platform adds
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
