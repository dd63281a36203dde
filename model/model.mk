MODEL_DIR ?= build/model
MODEL_INBAND_SOURCES := rtl/shaper.sv tb/modulator.sv model/elvane_model.sv tb/inband_tb.sv
MODEL_CODES_SOURCES := model/elvane_model.sv tb/model_codes_tb.sv

.PHONY: model model-clean
model: $(MODEL_DIR)/inband_tb.vvp $(MODEL_DIR)/model_codes_tb.vvp

$(MODEL_DIR)/inband_tb.vvp: $(MODEL_INBAND_SOURCES) model/model.mk
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -s inband_tb -o $@ $(MODEL_INBAND_SOURCES)

$(MODEL_DIR)/model_codes_tb.vvp: $(MODEL_CODES_SOURCES) model/model.mk
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -s model_codes_tb -o $@ $(MODEL_CODES_SOURCES)

model-clean:
	rm -rf $(MODEL_DIR)
