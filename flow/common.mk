# ---------------------------------------------------------------------------
# common.mk   flow settings of the SAR logic macro on both kits
# ---------------------------------------------------------------------------

export DESIGN_NAME = sar8_logic

# Parameters of the RTL, written by the project's Makefile from the kit's
# parameter file
SAR8_PARAMETERS ?= $(WORK_HOME)/parameters.mk
ifeq ($(wildcard $(SAR8_PARAMETERS)),)
$(error no parameters file $(SAR8_PARAMETERS): run the flow through make netlist)
endif
include $(SAR8_PARAMETERS)

# The tools on PATH, since the flow has no build of its own here. Each is
# looked up once: a lazy $(shell) in an exported variable runs again for
# every recipe, which made each step of the flow seconds slower.
OPENROAD_EXE ?= $(shell command -v openroad)
OPENSTA_EXE  ?= $(shell command -v sta)
YOSYS_EXE    ?= $(shell command -v yosys)
export OPENROAD_EXE := $(OPENROAD_EXE)
export OPENSTA_EXE  := $(OPENSTA_EXE)
export YOSYS_EXE    := $(YOSYS_EXE)

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# Fewest cells rather than speed, since each transistor costs simulation
# time in the transistor-level benches
export ABC_AREA = 1

# An output that is also an internal net, such as D[7] and the sign, gets
# no buffer of its own
export SYNTH_INSBUF = 0

# dont_touch on the wrappers' cells and their nets, stored in 1_synth.odb
export POST_SYNTH_TCL = $(SAR8_HOME)/flow/keep.tcl

# ---------------------------------------------------------------------------
# Floorplan and repair
# ---------------------------------------------------------------------------

# One tie cell for every constant input. The flow would give each load its
# own, eight of them on SG13G2 where the latches' resets are tied high.
export SKIP_REPAIR_TIE_FANOUT = 1

# The macro's ports face the converter's own drivers and switches a few um
# away, so the flow adds no port buffers.
export DONT_BUFFER_PORTS = 1

# Timing is relaxed, so no path fails and repair_timing has nothing to do.
# These skip the passes that could still move or add cells: buffer removal
# before timing-driven placement, repair of timing after CTS, and repair of
# design and timing on the global route. The resizer's repair_design after
# placement still runs, for slew and capacitance, and finds nothing.
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1

# ---------------------------------------------------------------------------
# Finish
# ---------------------------------------------------------------------------

# Every pin drawn in metal under its label
export PRE_FINAL_REPORT_TCL = $(SAR8_HOME)/flow/pins.tcl
