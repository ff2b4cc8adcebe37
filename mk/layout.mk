# LAYOUT

GDS_DIR := build/gds

.PHONY: layout layout-plot

layout: $(GDS_DIR)/vco.gds

$(GDS_DIR)/vco.gds: layout/vco.py spice/vco.sp | build/venv/installed
	$(PYTHON) layout/vco.py --out $@

# PNG for the documents, with the klayout module of $PYTHON_EXE
layout-plot: $(GDS_DIR)/vco.gds
	$(PYTHON_EXE) scripts/plot_layout.py --gds $< --out doc/vco_layout.png
