# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow of the SAR logic macro on sky130hd
# ---------------------------------------------------------------------------

# Run from the project's Makefile (make netlist KIT=sky130), which passes
# WORK_HOME under build/flow/sky130 and writes the parameters file there.

SAR8_HOME := $(abspath $(dir $(DESIGN_CONFIG))/../..)
include $(SAR8_HOME)/flow/common.mk

export PLATFORM      = sky130hd
export VERILOG_FILES = $(SAR8_HOME)/rtl/sar8_logic.v $(SAR8_HOME)/rtl/sar8_cells_sky130.v
export SDC_FILE      = $(SAR8_HOME)/flow/sky130hd/constraint.sdc

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.65

# Fill cells alone, which hold no devices and keep the wells and rails of
# every row whole. The kit's decap cells are left out.
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 \
                    sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
