# ---------------------------------------------------------------------------
# layout.mk    Drawn core GDS and its plot
# ---------------------------------------------------------------------------
# Run from the project root: make -f mk/layout.mk layout

KLAYOUT      ?= klayout
LAYOUT_BUILD := build/gds

.PHONY: layout layout-plot

layout: $(LAYOUT_BUILD)/filtamp_core.gds

$(LAYOUT_BUILD)/filtamp_core.gds: layout/filtamp_core.py
	@mkdir -p $(LAYOUT_BUILD)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd out=$@

layout-plot: $(LAYOUT_BUILD)/filtamp_core.gds
	$(PYTHON_EXE) doc/plots/plot_layout.py $< doc/plots/layout.png
