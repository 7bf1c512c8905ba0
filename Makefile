# ---------------------------------------------------------------------------
# Makefile   build, test and sign off the SAR converter
# ---------------------------------------------------------------------------

KIT      ?= sky130
TCLSH    ?= tclsh
MAGIC    ?= magic
SIGNOFF  ?= signoff
PYTHON   ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk

CELLS    := sar8_comparator sar8_sample
BUILD    := build
NETLISTS  = $(foreach cell,$(CELLS),$(BUILD)/netlist/$(KIT)/$(cell).spice)
LAYOUTS  := $(BUILD)/layout/sky130/sar8_comparator.gds
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHOAL    := $(wildcard shoal/*.tcl) $(wildcard kits/*.tcl)
XSCHEM   := xschem/xschemrc $(wildcard xschem/symbols/*.sym) $(wildcard xschem/kits/*/kit.tcl)

.PHONY: all netlist layout rules test check energy-report size sizer-report signoff-sky130 signoff-sg13g2 clean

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

check: test rules signoff-sky130 signoff-sg13g2

clean:
	rm -rf $(BUILD)
