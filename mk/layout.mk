# Drawn blocks: GDS, pictures and the core's sense-path table

PYTHON_EXE ?= python3
DRAWN := core bank varactor divider

.PHONY: layout latchup layout-png layout-sense tank-png

# The sign-off configurations read the GDS, so the default target builds them.
all: layout

layout: $(DRAWN:%=build/gds/%.gds) build/extracted/varactor_rf.spice

# Each block's script draws the subcircuit of its schematic and checks the sizes against it.
build/gds/%.gds: layout/%.py layout/core.py circuits/%.sp
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/$*.py --out $@

# The varactor is judged on Magic's netlist with the fingers of each RF device joined into the
# one device that is drawn; Magic's own extraction goes to build/extracted/magic.
build/extracted/varactor_rf.spice: build/gds/varactor.gds circuits/varactor.sp layout/varactor_netlist.py
	signoff extract signoff/vco_varactor.toml varactor -D rf= --to build/extracted/magic --out build/signoff/varactor_magic
	$(PYTHON_EXE) layout/varactor_netlist.py --extracted build/extracted/magic/varactor.spice --out $@

# LU.b on each part of N+Activ, since the kit's deck in sign-off judges a whole shape at a time
latchup: $(DRAWN:%=build/gds/%.gds) layout/latchup.py
	$(PYTHON_EXE) layout/latchup.py $(DRAWN:%=build/gds/%.gds)

layout-png: build/gds/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/core.gds doc/img/core_layout.png

layout-sense: layout/core.py layout/sense.py
	$(PYTHON_EXE) layout/sense.py

# core and tank in their floorplan, for the picture only
build/gds/tank.gds: $(DRAWN:%=build/gds/%.gds) layout/floorplan.py
	$(PYTHON_EXE) layout/floorplan.py --gds build/gds --out $@

tank-png: build/gds/tank.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/tank.gds doc/img/tank_layout.png --width 560
