# model targets

MODEL_DIR := build/model
OPENVAF ?= openvaf

.PHONY: model

# Verilog-A model, compiled by OpenVAF
model: $(MODEL_DIR)/thresh_channel.osdi

$(MODEL_DIR)/thresh_channel.osdi: model/thresh_channel.va
	mkdir -p $(MODEL_DIR)
	$(OPENVAF) $< -o $@

# Studies too long for CI, on the model. MODEL_CONFIG must hold the model and model_groups benches.
MODEL_CONFIG ?= signoff/bei_thresh.toml
MODEL_SAMPLES ?= 200
MODEL_CORNERS := tt ss_cold ff_hot
YIELD_DIR := build/model_yield

.PHONY: model-yield model-gradient

# nominal model bench at each corner, then the group currents of every sample on its nominal
# transfer and operating point, three runs at a time
model-yield: model venv
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(YIELD_DIR)/nominal
	for corner in $(MODEL_CORNERS); do \
		MODEL_OPERATING_POINT=$(CURDIR)/$(YIELD_DIR)/nominal/spec/model/$$corner/operating_point.dat \
		$(SIGNOFF) sim $(MODEL_CONFIG) model_groups --corner $$corner --samples $(MODEL_SAMPLES) -j 3 \
			--out $(YIELD_DIR)/$$corner || exit 1; \
	done
	$(PYTHON) -m thresh.model_study yield --runs $(YIELD_DIR) --out $(YIELD_DIR) --figure doc/model_yield.png

# gradients on the model at tt, from the nominal model bench run of model-yield
model-gradient: model venv
	test -f $(YIELD_DIR)/nominal/spec/model/tt/model_transfer.dat || \
		$(SIGNOFF) sim $(MODEL_CONFIG) model --corner tt --samples 0 --out $(YIELD_DIR)/nominal
	$(PYTHON) -m thresh.model_study gradient --nominal $(YIELD_DIR)/nominal/spec/model/tt \
		--out build/model_gradient --figure doc/model_gradient.png
