COSIM_DIR := build/cosim
COSIM_SHAPER_SOURCES := rtl/shaper.sv tb/shaper_cosim.sv
COSIM_MODULATOR_SOURCES := rtl/shaper.sv tb/modulator.sv tb/modulator_cosim.sv

.PHONY: cosim cosim-clean shaper-check shaper-equivalence
cosim: $(COSIM_DIR)/shaper_cosim.so $(COSIM_DIR)/modulator_cosim.so

# vlnggen names its library after the first .v source and writes a bare .so
# for .sv sources, so each top is built in its own folder and renamed.
# ngspice exits with 0 when vlnggen fails, so the library itself is checked.
define cosim_library
	rm -rf $(COSIM_DIR)/$(1) $(COSIM_DIR)/$(1).so
	mkdir -p $(COSIM_DIR)/$(1)
	cd $(COSIM_DIR)/$(1) && ngspice vlnggen -- --top-module $(1) \
		$(addprefix ../../../,$(2)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/$(1)/.so || { cat $(COSIM_DIR)/$(1)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/$(1)/.so $(COSIM_DIR)/$(1).so
endef

$(COSIM_DIR)/shaper_cosim.so: $(COSIM_SHAPER_SOURCES) tb/cosim.mk
	$(call cosim_library,shaper_cosim,$(COSIM_SHAPER_SOURCES))

$(COSIM_DIR)/modulator_cosim.so: $(COSIM_MODULATOR_SOURCES) tb/cosim.mk
	$(call cosim_library,modulator_cosim,$(COSIM_MODULATOR_SOURCES))

cosim-clean:
	rm -rf $(COSIM_DIR)

# random-level check of the shaper against its reference and of the model it drives, in Icarus
SHAPER_CHECK_SOURCES := rtl/shaper.sv tb/shaper_reference.sv model/elvane_model.sv tb/shaper_tb.sv
SHAPER_CHECK_PARAMETERS := tests/cases/model_parameters.txt

shaper-check: $(SHAPER_CHECK_SOURCES) $(SHAPER_CHECK_PARAMETERS)
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/shaper_tb.vvp $(SHAPER_CHECK_SOURCES)
	vvp -n build/logic/shaper_tb.vvp +parameters=$(SHAPER_CHECK_PARAMETERS) $(SHAPER_CHECK_ARGS)

# the shaper against its direct one-cycle form, from reset with free level and
# reset inputs, as a 24-cycle bounded check and an unbounded proof
SHAPER_EQUIVALENCE_SOURCES := rtl/shaper.sv tb/shaper_reference.sv tb/shaper_equivalence.sv

shaper-equivalence: $(SHAPER_EQUIVALENCE_SOURCES) tb/shaper_equivalence.sby
	mkdir -p build/equivalence
	sby -f --prefix build/equivalence/shaper tb/shaper_equivalence.sby
