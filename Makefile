# ----------------------------------------------------------------------------
# Makefile   Build, run and sign off the UWB low-band LNA
# ----------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD    := build
PDK_ROOT ?= /opt/pdk

.PHONY: all logic layout typical crossings test signoff pytest plots clean

# ============================================================================
# Build
# ============================================================================

all: logic layout

logic: $(BUILD)/logic/trim_sar_cosim.vvp

$(BUILD)/logic/trim_sar_cosim.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv benches/logic/build_cosim.sh
	sh benches/logic/build_cosim.sh $(BUILD)/logic

# ============================================================================
# Layout
# ============================================================================
# The drawn cells come from their scripts on every build, and the GDS is never
# committed.

DRAWN := lna_core bias_dac gm_replica gm_comparator

layout: $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds)

$(BUILD)/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$*.py -rd out=$(BUILD)/layout

# ============================================================================
# Whole circuit at the typical corner
# ============================================================================

typical: all
	signoff sim signoff/uwb_lna.toml function --corner tt
	signoff sim signoff/uwb_lna.toml lna --corner tt

# ============================================================================
# Crossings, outside CI
# ============================================================================

CROSSINGS := ss_cold_bcs ss_hot_bcs ff_hot_low ff_cold_wcs tt_iref_low tt_iref_high \
             ff_cold_iref_low ss_hot_iref_high

crossings: all
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(CROSSINGS) | xargs -P 8 -I NAME sh -c \
	    'signoff sim benches/crossings.toml lna --corner NAME -j 1 --out $(BUILD)/crossings/NAME \
	        > $(BUILD)/crossings/NAME.log 2>&1; grep "^lna NAME" $(BUILD)/crossings/NAME.log'

# ============================================================================
# Model parameters
# ============================================================================
# RUN may list several run folders, as long as each corner is in exactly one.

RUN ?= $(BUILD)/signoff/uwb_lna

.PHONY: model-parameters

model-parameters:
	python3 model/characterise.py $(RUN)

# ============================================================================
# Sign-off and tests
# ============================================================================
# signoff exits 1 on SIGNOFF FAIL and 0 on PASS or OPEN; the open items are
# printed from signoff/pending so that every run shows them.

test: signoff pytest

signoff: all
	@mkdir -p $(BUILD)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pytest:
	python3 -m pytest -q tests

plots:
	python3 doc/plots/make_plots.py $(BUILD)/signoff/uwb_lna $(BUILD)/crossings "sign-off run of $$(git rev-parse --short HEAD)"

clean:
	rm -rf $(BUILD)
