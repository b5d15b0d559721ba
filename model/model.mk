# Verilog-A model of the macro, compiled for ngspice

OPENVAF ?= openvaf
MODEL_OSDI := $(BUILD)/model/haulshield.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/haulshield.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

all: model
