# Drawn blocks

PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

LAYOUTS := pvs_core pvs_match pvs_qaf

.PHONY: layout layout-plot

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/pvs_core.gds: layout/core.py layout/draw.py layout/wiring.py layout/pcells.py analog/pvs_core.spice | $(PYDEPS)
	$(PYTHON) layout/core.py $@

build/layout/pvs_match.gds: layout/match.py layout/draw.py layout/wiring.py layout/pcells.py analog/pvs_match.spice | $(PYDEPS)
	$(PYTHON) layout/match.py $@

build/layout/pvs_qaf.gds: layout/qaf.py layout/draw.py layout/wiring.py layout/pcells.py analog/pvs_qaf.spice | $(PYDEPS)
	$(PYTHON) layout/qaf.py $@

# Plot each block and the floorplan for the documents
layout-plot: $(LAYOUTS:%=doc/%_layout.png) doc/floorplan.png

doc/floorplan.png: layout/floorplan.py layout/core.py layout/match.py layout/qaf.py | $(PYDEPS)
	$(PYTHON) layout/floorplan.py $@

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
