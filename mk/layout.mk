# ---------------------------------------------------------------------------
# layout.mk  Drawn stage-1 MDAC core
# ---------------------------------------------------------------------------
# Included by the project Makefile; paths are from the project root.

LAYOUT_BUILD := build/layout
MAGIC_TECH   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
PYTHON_EXE   ?= python3
CORE_SPICE   := spice/mdac1_core.spice spice/ota_stage1.spice \
                spice/booster_n.spice spice/booster_p.spice

.PHONY: layout layout-plot layout-wiring

layout: $(LAYOUT_BUILD)/mdac1_core.gds $(LAYOUT_BUILD)/mdac1_core.spice

# The kit's .magicrc loads the technology and its device generators
$(LAYOUT_BUILD)/mdac1_core.gds: layout/mdac1_core.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGIC_TECH)/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/mdac1_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -E 'bbox|magic drc' $(@D)/magic.log
	$(PYTHON_EXE) layout/add_extblock.py $@

# Schematic for LVS: the estimated wire loads (cparasitic) are left out,
# because the drawn cell replaces them with its own extraction
$(LAYOUT_BUILD)/mdac1_core.spice: $(CORE_SPICE)
	@mkdir -p $(@D)
	cat $^ | grep -v -i '^X[^ ]* .* cparasitic ' > $@

# Picture for the datasheet, committed by hand after a layout change
layout-plot: $(LAYOUT_BUILD)/mdac1_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/mdac1_core_layout.png

# Wiring capacitance of the summing nodes, outputs and bottom plates
layout-wiring: layout
	signoff extract signoff/mdac1_core.toml
	$(PYTHON_EXE) layout/wiring.py build/extracted/mdac1_core.spice
