# Drawn core

PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: layout layout-plot

layout: build/layout/pvs_core.gds

build/layout/pvs_core.gds: layout/core.py layout/pcells.py analog/pvs_core.spice | $(PYDEPS)
	$(PYTHON) layout/core.py $@

layout-plot: build/layout/pvs_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/pvs_core_layout.png
