MODEL_DIR ?= build/model
MODEL_INBAND_SOURCES := rtl/shaper.sv tb/modulator.sv model/elvane_model.sv tb/inband_tb.sv
MODEL_CODES_SOURCES := model/elvane_model.sv tb/model_codes_tb.sv

# the same flags as VERILATOR_FLAGS in elvane/model.py, which builds the record in its own run folder
MODEL_VERILATOR_FLAGS := --binary --timing --timescale 1ns/1ps -j 1 -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

.PHONY: model model-clean
model: $(MODEL_DIR)/inband_tb.vvp $(MODEL_DIR)/inband_tb/Vinband_tb $(MODEL_DIR)/model_codes_tb.vvp

$(MODEL_DIR)/inband_tb.vvp: $(MODEL_INBAND_SOURCES) model/model.mk
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -s inband_tb -o $@ $(MODEL_INBAND_SOURCES)

$(MODEL_DIR)/inband_tb/Vinband_tb: $(MODEL_INBAND_SOURCES) model/model.mk
	rm -rf $(MODEL_DIR)/inband_tb
	verilator $(MODEL_VERILATOR_FLAGS) --top-module inband_tb -Mdir $(MODEL_DIR)/inband_tb $(MODEL_INBAND_SOURCES)

$(MODEL_DIR)/model_codes_tb.vvp: $(MODEL_CODES_SOURCES) model/model.mk
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -s model_codes_tb -o $@ $(MODEL_CODES_SOURCES)

model-clean:
	rm -rf $(MODEL_DIR)
