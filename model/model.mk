# model targets

MODEL_DIR := build/model
OPENVAF ?= openvaf

.PHONY: model

# Verilog-A model, compiled by OpenVAF
model: $(MODEL_DIR)/thresh_channel.osdi

$(MODEL_DIR)/thresh_channel.osdi: model/thresh_channel.va
	mkdir -p $(MODEL_DIR)
	$(OPENVAF) $< -o $@
