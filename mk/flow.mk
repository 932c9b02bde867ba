# Band calibration flow: stock OpenROAD flow, figures and picture

PYTHON ?= python3
KLAYOUT ?= klayout

FLOW_WORK := build/flow
FLOW_DONE := $(FLOW_WORK)/sta/done
FLOW_GDS := $(FLOW_WORK)/results/ihp-sg13g2/band_cal/base/6_final.gds
FLOW_INPUTS := rtl/band_cal.sv flow/run.sh $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)

.PHONY: flow flow-bench logic-plot

# Whole flow, from synthesis to the corner reports
flow: $(FLOW_DONE)

$(FLOW_DONE): $(FLOW_INPUTS)
	bash flow/run.sh

# Figures of the routed logic
flow-bench: $(FLOW_DONE) measure/flow.py
	$(PYTHON) -m measure.flow $(FLOW_WORK)

# Picture of the routed logic for the documents
logic-plot: $(FLOW_DONE) doc/img/logic_plot.py
	$(KLAYOUT) -zz -r doc/img/logic_plot.py -rd gds=$(FLOW_GDS) -rd png=doc/img/logic.png
