# VCO behavioural model

OPENVAF ?= openvaf

MODEL_BUILD := build/model

.PHONY: model

# Compile the model for ngspice
model: $(MODEL_BUILD)/vco.osdi

$(MODEL_BUILD)/vco.osdi: model/vco.va
	@mkdir -p $(MODEL_BUILD)
	@echo "compiling vco_model for ngspice"
	$(OPENVAF) model/vco.va -o $@
