# Core layout: GDS, picture and sense-path table

PYTHON_EXE ?= python3

.PHONY: layout layout-png layout-sense

# The sign-off configuration of the core reads the GDS, so the default target builds it.
all: layout

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py circuits/core.sp
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py --out $@

layout-png: build/gds/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/core.gds doc/img/core_layout.png

layout-sense: layout/core.py layout/sense.py
	$(PYTHON_EXE) layout/sense.py
