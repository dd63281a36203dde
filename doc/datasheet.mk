DATASHEET_DIR := build/datasheet
TRIM_CURVE_RUN := $(DATASHEET_DIR)/trim_curve/spec/trim_spread/tt

.PHONY: datasheet-plots trim-curve power-blocks datasheet-noise inband-curve

# the plots of doc/datasheet.rst from the sign-off run in build/signoff/elvane and
# the runs below; PLOTS=settle,levels makes a subset
datasheet-plots: setup trim-curve datasheet-noise
	python doc/plots.py $(if $(PLOTS),--only $(PLOTS))

# full scale at each of the 32 trim codes on nominal devices, tt, 27 C, 1.8 V,
# with the trim spread's bench of the sweep
trim-curve: setup layout array-netlist
	signoff sim sweep/crossings.toml trim_spread --corner tt --samples 0 --out $(DATASHEET_DIR)/trim_curve
	grep -E '^full_scale[0-9]+ = ' $(TRIM_CURVE_RUN)/codes.log \
	    | sed -E 's/^full_scale([0-9]+) = /\1 /' | sort -n > $(DATASHEET_DIR)/trim_curve.tmp
	test $$(wc -l < $(DATASHEET_DIR)/trim_curve.tmp) -eq 32
	{ echo "code full_scale_a"; cat $(DATASHEET_DIR)/trim_curve.tmp; } > $(DATASHEET_DIR)/trim_curve.txt
	rm $(DATASHEET_DIR)/trim_curve.tmp

# output noise from .noise of the static circuit at the three corners
datasheet-noise: setup layout array-netlist
	signoff sim signoff/elvane.toml noise --corner tt,ss_cold,ff_hot -j 2 --out $(DATASHEET_DIR)/noise

# power by block with the test modulator at tt, over the power bench's 128 cycles
# in about a minute, or over CYCLES=N
power-blocks: setup cosim layout array-netlist
	@mkdir -p $(DATASHEET_DIR)
	start=$$(date +%s); \
	signoff sim signoff/elvane.toml power_blocks --corner tt $(if $(CYCLES),--at cycles=$(CYCLES)) \
	    --out $(DATASHEET_DIR)/power_blocks && \
	awk -F ' = ' -v seconds=$$(( $$(date +%s) - start )) ' \
	    BEGIN { print "| Block | Power (mW) |"; print "|---|---|" } \
	    /^cycles = / { cycles = $$2 } \
	    /_mw = / { name = $$1; sub(/_mw$$/, "", name); printf "| %s | %.4f |\n", name, $$2; count++ } \
	    END { if (count < 8) exit 1; printf "\n%d cycles at tt, run in %d s\n", cycles, seconds }' \
	    $(DATASHEET_DIR)/power_blocks/spec/power_blocks/tt*/post.log > $(DATASHEET_DIR)/power_blocks.tmp
	mv $(DATASHEET_DIR)/power_blocks.tmp $(DATASHEET_DIR)/power_blocks.md
	cat $(DATASHEET_DIR)/power_blocks.md

# in-band error of the model against input level, with the transition tie-break
# and with index ties, on the element parameters of in-band runs
INBAND_CURVE_TT ?= build/signoff/elvane/spec/inband/tt_sample_1/parameters.txt
INBAND_CURVE_SS_COLD ?= build/signoff/elvane/spec/inband/ss_cold_sample_1/parameters.txt

inband-curve: setup
	python doc/inband_curve.py tt=$(INBAND_CURVE_TT) ss_cold=$(INBAND_CURVE_SS_COLD)
