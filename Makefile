# ----------------------------------------------------------------------------
# Makefile   Build, run and sign off the UWB low-band LNA
# ----------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD    := build
PDK_ROOT ?= /opt/pdk

.PHONY: all logic layout lef merged wire-caps typical crossings standby-mismatch powerup-mismatch mismatch-share replica-reference test signoff pytest plots clean

# ============================================================================
# Build
# ============================================================================

all: logic layout lef merged

logic: $(BUILD)/logic/trim_sar_cosim.vvp

$(BUILD)/logic/trim_sar_cosim.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv benches/logic/build_cosim.sh
	sh benches/logic/build_cosim.sh $(BUILD)/logic

# ============================================================================
# Layout
# ============================================================================
# The drawn cells come from their scripts on every build, and the GDS is never
# committed. They are drawn one at a time: the kit's PCell library writes
# /tmp/bondpad_code_pre.py as it loads, and two KLayout runs at once trip
# over that file (seen with make -j4).

DRAWN := lna_core bias_dac gm_replica gm_comparator
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.NOTPARALLEL: layout lef merged

layout: $(foreach cell,$(DRAWN) lna_macro,$(BUILD)/layout/$(cell).gds)

$(BUILD)/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(BUILD)/layout
	$(KLAYOUT) -r layout/$*.py -rd out=$(BUILD)/layout

# The macro reads the blocks' GDS and writes its LEF abstract beside its own.

lef: $(BUILD)/lef/lna_macro.lef

$(BUILD)/layout/lna_macro.gds $(BUILD)/lef/lna_macro.lef &: layout/lna_macro.py layout/draw.py \
        $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds)
	@mkdir -p $(BUILD)/layout $(BUILD)/lef
	$(KLAYOUT) -r layout/lna_macro.py -rd out=$(BUILD)/layout -rd lef=$(BUILD)/lef

# ============================================================================
# Merged netlists
# ============================================================================
# The macro simulates each block from Magic's extraction with the parallel
# fingers of every device joined into one instance of m fingers, which the
# kit's mismatch model then draws once, as it does for a multi-finger device.
# signoff matches these netlists against the schematics before it runs them.

merged: $(foreach cell,$(DRAWN) lna_macro,$(BUILD)/merged/$(cell).spice)

# signoff extract writes build/extracted/CELL.spice whatever BUILD is. The
# macro's extraction is flat, with every block's devices under the macro.

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds layout/merge_fingers.py cells/%.spice
	signoff extract signoff/lna_core.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

$(BUILD)/merged/lna_macro.spice: $(BUILD)/layout/lna_macro.gds layout/merge_fingers.py \
        $(foreach cell,$(DRAWN) lna_macro,cells/$(cell).spice)
	signoff extract signoff/lna_macro.toml lna_macro
	python3 layout/merge_fingers.py build/extracted/lna_macro.spice $@

# ============================================================================
# Capacitance of the wires between the blocks
# ============================================================================

wire-caps: merged
	python3 layout/wire_caps.py build/extracted cells/lna_macro.spice > $(BUILD)/wire_caps.rst
	@cat $(BUILD)/wire_caps.rst

# ============================================================================
# Whole circuit at the typical corner
# ============================================================================

# Rows with mismatch samples are left out (--samples 0), because signoff sim
# judges a row at the corner it simulates whatever corners the row names.

typical: all
	signoff sim signoff/uwb_lna.toml function lna --corner tt --samples 0

# ============================================================================
# Crossings, outside CI
# ============================================================================

# Every corner of signoff/crossings.toml but the sign-off corners, which it
# repeats for the mismatch studies.

SIGNOFF_CORNERS := tt ss_cold ss_hot ff_cold
CROSSINGS := $(filter-out $(SIGNOFF_CORNERS),$(shell awk '/^\[\[corner\]\]/ {corner = 1; next} \
                 corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3; corner = 0}' signoff/crossings.toml))

# CROSSING_BENCHES picks the benches, for example CROSSING_BENCHES=powerup.
# Each crossing's folder is emptied first, so doc/make_tables.py needs a
# run of all four benches again afterwards.

CROSSING_BENCHES ?= lna standby wake powerup
empty :=
space := $(empty) $(empty)

crossings: all
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(CROSSINGS) | xargs -P 8 -I NAME sh -c \
	    'signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner NAME --samples 0 -j 1 --out $(BUILD)/crossings/NAME \
	        > $(BUILD)/crossings/NAME.log 2>&1; grep -E "^($(subst $(space),|,$(strip $(CROSSING_BENCHES)))) NAME" $(BUILD)/crossings/NAME.log'

# ============================================================================
# Rows over mismatch, outside CI
# ============================================================================

standby-mismatch: all
	signoff sim benches/mismatch.toml standby wake --samples 20 -j 8 --out $(BUILD)/standby_mismatch

powerup-mismatch: all
	signoff sim benches/mismatch.toml powerup --samples 20 -j 8 --out $(BUILD)/powerup_mismatch

# ============================================================================
# Share of the settled spread, outside CI
# ============================================================================
# The settle bench over 20 samples at tt and ff_cold with mismatch in every
# block, in gm_replica alone, and in every block but gm_replica. The macro's
# flat extraction cannot tell the blocks apart, so a view is the macro's
# schematic around the blocks' own extractions, with the kit's mismatch
# switched off by mm_ok=0 on each device line of the blocks that it leaves
# out. signoff/crossings.toml reads it as lna_macro's netlist, without the
# wires between the blocks.

SHARE_VIEWS           := all replica not_replica
SHARE_OFF_all         :=
SHARE_OFF_replica     := lna_core bias_dac gm_comparator
SHARE_OFF_not_replica := gm_replica

mismatch-share: all
	@$(foreach view,$(SHARE_VIEWS), mkdir -p $(BUILD)/mismatch_share/$(view); \
	    $(foreach cell,$(DRAWN), \
	        $(if $(filter $(cell),$(SHARE_OFF_$(view))), \
	            sed -E '/^X/ s/$$/ mm_ok=0/', cat) \
	        $(BUILD)/merged/$(cell).spice > $(BUILD)/mismatch_share/$(view)/$(cell).spice;) \
	    cat cells/lna_macro.spice $(foreach cell,$(DRAWN),$(BUILD)/mismatch_share/$(view)/$(cell).spice) \
	        > $(BUILD)/mismatch_share/$(view)/lna_macro.spice;)
	@for view in $(SHARE_VIEWS); do for corner in tt ff_cold; do echo $$view $$corner; done; done | \
	    xargs -P 6 -L 1 sh -c 'signoff sim signoff/crossings.toml settle -D netlists=$(BUILD)/mismatch_share/$$0 \
	        --corner $$1 --samples 20 -j 1 --out $(BUILD)/mismatch_share/$$0_$$1 \
	        > $(BUILD)/mismatch_share/$$0_$$1.log 2>&1; \
	        echo "$$0: $$(grep "^settle $$1 mismatch" $(BUILD)/mismatch_share/$$0_$$1.log)"'

# ============================================================================
# Schematic references of the replica row
# ============================================================================
# benches/replica_reference.txt is committed and holds fingerprints of the
# files that it came from, so the replica row fails until this target is run
# again after either of them changes.

replica-reference:
	python3 benches/replica_reference.py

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
#
# Configurations without planted faults run side by side, each with a
# temporary folder of its own for the kit's PCell library, and their logs are
# printed in order once all have ended. Those with faults run one at a time
# afterwards, because a fault copies the project's build folder, which the
# others would be writing.

FAULTED  := $(shell grep -l '^\[\[fault\]\]' $(CONFIGS))
PARALLEL := $(filter-out $(FAULTED),$(CONFIGS))

test: signoff pytest

signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@rm -rf $(BUILD)/signoff_logs; mkdir -p $(BUILD)/signoff_logs; \
	for config in $(PARALLEL); do \
	    name=$$(basename $$config .toml); \
	    ( TMPDIR=$$(mktemp -d) signoff run $$config > $(BUILD)/signoff_logs/$$name.log 2>&1; \
	      echo $$? > $(BUILD)/signoff_logs/$$name.rc ) & \
	done; wait; \
	status=0; \
	for config in $(PARALLEL); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat $(BUILD)/signoff_logs/$$name.log; \
	    [ "$$(cat $(BUILD)/signoff_logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	for config in $(FAULTED); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pytest:
	python3 -m pytest -q tests

plots:
	python3 doc/plots/make_plots.py $(BUILD)/signoff/uwb_lna $(BUILD)/crossings "sign-off run of $$(git rev-parse --short HEAD)"

clean:
	rm -rf $(BUILD)
