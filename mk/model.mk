# MODEL

MODEL_DIR := build/model

.PHONY: model

model: $(MODEL_DIR)/osc_model.osdi

$(MODEL_DIR)/osc_model.osdi: model/osc_model.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@
