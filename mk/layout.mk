# ---------------------------------------------------------------------------
# layout.mk    Drawn core GDS and its LVS schematic
# ---------------------------------------------------------------------------
# Run from the project root: make -f mk/layout.mk layout

KLAYOUT      ?= klayout
LAYOUT_BUILD := build/gds
LVS_BUILD    := build/lvs
CORE_SPICE   := spice/filtamp_core.spice spice/delay_chain.spice spice/arbiter.spice spice/pin_gates.spice

.PHONY: layout layout-plot

layout: $(LAYOUT_BUILD)/filtamp_core.gds $(addprefix $(LVS_BUILD)/,$(notdir $(CORE_SPICE)))

$(LAYOUT_BUILD)/filtamp_core.gds: layout/filtamp_core.py
	@mkdir -p $(LAYOUT_BUILD)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd out=$@

# The schematic's estimated wire loads (Cw_ lines) stand in for the drawn
# wiring, which LVS cannot match, so LVS reads copies without them.
$(LVS_BUILD)/%.spice: spice/%.spice
	@mkdir -p $(LVS_BUILD)
	sed '/^Cw_/d' $< > $@

layout-plot: $(LAYOUT_BUILD)/filtamp_core.gds
	$(PYTHON_EXE) doc/plots/plot_layout.py $< doc/plots/layout.png
