# ---------------------------------------------------------------------------
# Makefile   build, test and sign off the SAR converter
# ---------------------------------------------------------------------------

KIT      ?= sky130
TCLSH    ?= tclsh
MAGIC    ?= magic
SIGNOFF  ?= signoff
PYTHON   ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk

CELLS    := sar8_comparator sar8_sample sar8_delay
BUILD    := build
NETLISTS  = $(foreach cell,$(CELLS),$(BUILD)/netlist/$(KIT)/$(cell).spice) \
            $(BUILD)/netlist/$(KIT)/sar8_logic.spice $(BUILD)/netlist/$(KIT)/sar8.spice
LAYOUTS  := $(BUILD)/layout/sky130/sar8_comparator.gds
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHOAL    := $(wildcard shoal/*.tcl) $(wildcard kits/*.tcl)
XSCHEM   := xschem/xschemrc $(wildcard xschem/symbols/*.sym) $(wildcard xschem/kits/*/kit.tcl)

.PHONY: all netlist layout rules test check energy-report size sizer-report signoff-sky130 signoff-sg13g2 clean
.PHONY: logic logic-kits FORCE
.PHONY: conversion sweep

KITS     := $(basename $(notdir $(wildcard kits/*.tcl)))
ifeq ($(filter $(KIT),$(KITS)),)
$(error unknown kit '$(KIT)': known kits are $(KITS))
endif

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

all: netlist layout

netlist: $(NETLISTS)

$(BUILD)/netlist/$(KIT)/%.spice: xschem/%.sch params/$(KIT).param $(SHOAL) $(XSCHEM) bin/shoal
	$(TCLSH) bin/shoal netlist --kit $(KIT) --cell $* --out $(BUILD)/netlist/$(KIT)

# The top holds every cell below it, and the logic from the flow's netlist
TOP_CELLS := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym) xschem/sar8_logic.sym

$(BUILD)/netlist/$(KIT)/sar8.spice: xschem/sar8.sch $(TOP_CELLS) $(BUILD)/netlist/$(KIT)/sar8_logic.spice \
        params/$(KIT).param $(SHOAL) $(XSCHEM) bin/shoal
	$(TCLSH) bin/shoal netlist --kit $(KIT) --cell sar8 --out $(BUILD)/netlist/$(KIT)

# The top schematic and the logic's symbol are typed out by their
# generator, which fails on a parameter file with another k
xschem/sar8.sch xschem/sar8_logic.sym &: xschem/generate_sar8.tcl $(wildcard params/*.param)
	$(TCLSH) xschem/generate_sar8.tcl

# ---------------------------------------------------------------------------
# Logic macro
# ---------------------------------------------------------------------------

# The OpenROAD flow of rtl/sar8_logic.v runs in build/flow/KIT. The length
# of the timeout chain comes from the parameter file, or for a run before
# the sizer has set it from LOGIC_TIMEOUT_LENGTH on the command line.
FLOW_HOME       ?= /opt/orfs/flow
OPENROAD        ?= openroad
STA             ?= sta
FLOW_MAKE       ?= make
PLATFORM_sky130 := sky130hd
PLATFORM_sg13g2 := ihp-sg13g2
LIBERTY_sky130  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LIBERTY_sg13g2  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
FLOW            := $(BUILD)/flow/$(KIT)
FLOW_PLATFORM   := $(PLATFORM_$(KIT))
FLOW_RESULTS    := $(FLOW)/results/$(FLOW_PLATFORM)/sar8_logic/base
FLOW_INPUTS     := rtl/sar8_logic.v rtl/sar8_cells_$(KIT).v $(wildcard flow/*.mk flow/*.tcl) \
                   $(wildcard flow/$(FLOW_PLATFORM)/*)
FLOW_OUTPUTS    := $(addprefix $(FLOW_RESULTS)/,6_final.odb 6_final.def 6_final.v 6_final.spef 1_2_yosys.v)
LOGIC_LENGTHS   := $(if $(LOGIC_TIMEOUT_LENGTH),--timeout $(LOGIC_TIMEOUT_LENGTH))

logic: $(BUILD)/netlist/$(KIT)/sar8_logic.spice $(FLOW)/sar8_logic.sdf

logic-kits:
	$(MAKE) KIT=sky130 logic
	$(MAKE) KIT=sg13g2 logic

# Rewritten only when the parameters change, so the flow reruns only then
$(FLOW)/parameters.mk: params/$(KIT).param $(SHOAL) bin/shoal FORCE
	$(TCLSH) bin/shoal logic-params --kit $(KIT) --out $@ $(LOGIC_LENGTHS)

# The whole flow from a clean folder, on two cores. The GDS is its last
# output. The flow's make must not see this one's variables, and is not
# $(MAKE), so that make -n prints the flow without running it.
$(FLOW_RESULTS)/6_final.gds: $(FLOW)/parameters.mk $(FLOW_INPUTS)
	rm -rf $(FLOW)/logs $(FLOW)/objects $(FLOW)/reports $(FLOW)/results
	@echo "flow: sar8_logic on $(FLOW_PLATFORM), log in $(FLOW)/flow.log"
	@start=$$(date +%s); \
	cd $(FLOW) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(FLOW_MAKE) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/flow/$(FLOW_PLATFORM)/config.mk WORK_HOME=$(CURDIR)/$(FLOW) \
	    NUM_CORES=2 finish > flow.log 2>&1 || { tail -40 flow.log; exit 1; }; \
	echo "flow: sar8_logic on $(FLOW_PLATFORM) took $$(( $$(date +%s) - start )) s"

$(FLOW_OUTPUTS): $(FLOW_RESULTS)/6_final.gds ;

# The flow's 6_final.v has no supply pins
$(FLOW)/sar8_logic.v: $(FLOW_RESULTS)/6_final.odb flow/final_netlist.tcl
	FINAL_ODB=$< NETLIST=$@ $(OPENROAD) -no_init -no_splash -exit flow/final_netlist.tcl \
	    > $(FLOW)/final_netlist.log 2>&1 || { cat $(FLOW)/final_netlist.log; exit 1; }

$(BUILD)/netlist/$(KIT)/sar8_logic.spice: $(FLOW)/sar8_logic.v $(FLOW_RESULTS)/1_2_yosys.v \
        rtl/sar8_logic.v $(SHOAL) bin/shoal
	$(TCLSH) bin/shoal logic-netlist --kit $(KIT) --netlist $< \
	    --synth $(FLOW_RESULTS)/1_2_yosys.v --out $(BUILD)/netlist/$(KIT)

# SDF at the kit's typical Liberty for gate-level simulation: of the final
# netlist with its extracted parasitics, or of any netlist under build/
# (make KIT=sg13g2 build/copy/netlist.sdf from build/copy/netlist.v)
$(FLOW)/sar8_logic.sdf: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef flow/sdf.tcl
	LIBERTY=$(LIBERTY_$(KIT)) NETLIST=$< SPEF=$(FLOW_RESULTS)/6_final.spef SDF=$@ \
	    $(STA) -no_init -no_splash -exit flow/sdf.tcl

$(BUILD)/%.sdf: $(BUILD)/%.v flow/sdf.tcl
	LIBERTY=$(LIBERTY_$(KIT)) NETLIST=$< SDF=$@ $(STA) -no_init -no_splash -exit flow/sdf.tcl

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(LAYOUTS)

$(BUILD)/layout/sky130/%.gds: layout/sky130/%.tcl params/sky130.param $(SHOAL)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/$*.tcl < /dev/null

# ---------------------------------------------------------------------------
# Sizer
# ---------------------------------------------------------------------------

# The only target that rewrites a parameter file, so a fault planted in a
# copy of one survives the build of that copy. It needs the comparator
# alone, since the other cells take sizes that it writes.
size: $(BUILD)/netlist/$(KIT)/sar8_comparator.spice
	$(TCLSH) bin/shoal size --kit $(KIT)

# ---------------------------------------------------------------------------
# Transistor-level conversions, outside CI
# ---------------------------------------------------------------------------

# RUNS takes any of main, quarter (a quarter of both time steps) and
# default (the default solver)
RUNS ?= main

conversion: $(BUILD)/netlist/$(KIT)/sar8.spice
	$(TCLSH) benches/conversion.tcl --kit $(KIT) --runs "$(RUNS)"

# The sweep bench at one corner, as signoff runs it, into build/sweep/
CORNER ?= tt
sweep: $(BUILD)/netlist/$(KIT)/sar8.spice
	$(TCLSH) benches/sweep.tcl --kit $(KIT) --corner $(CORNER) --out $(BUILD)/sweep/$(KIT)/$(CORNER)

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

energy-report:
	$(TCLSH) doc/energy_model.tcl --out doc

sizer-report:
	$(TCLSH) doc/sizer.tcl --out doc

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(TCLSH) tests/all.tcl

rules: $(LAYOUTS)
	$(PYTHON) rules/structure.py $(BUILD)/layout/sky130/sar8_comparator.gds --cell sar8_comparator

signoff-sky130:
	$(MAKE) KIT=sky130 netlist layout
	$(SIGNOFF) run signoff/sar8_sky130.toml

signoff-sg13g2:
	$(MAKE) KIT=sg13g2 netlist
	$(SIGNOFF) run signoff/sar8_sg13g2.toml

# The logic of both kits comes first, since a test compares its subcircuit
# with the routed DEF and fails in CI where the flow has not run. Both
# sign-off runs go side by side, since each is held up by its slowest
# sweep corner, and each one's output is printed once it ends.
check: logic-kits test rules
	$(MAKE) -j2 --output-sync=target signoff-sky130 signoff-sg13g2

clean:
	rm -rf $(BUILD)
