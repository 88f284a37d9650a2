# ==============================================================================
# Makefile  crest-tile library build and tests
# ==============================================================================

SPEC    ?= spec/hitcnt.toml
BUILD   ?= build
CREST   := target/release/crest
STAGE   := scripts/stage.sh
CARGO   ?= cargo

.PHONY: all library extract liberty models views datasheets tnul-study test unit cli readback char-check strike-check datasheet-check signoff pending clean

all: models

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

$(CREST): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml
	$(STAGE) cargo $(CARGO) build --release --locked
	@touch $@

library: $(CREST)
	$(STAGE) cells $(CREST) build --spec $(SPEC) --out $(BUILD)

# Magic's netlist of every cell, which the characteriser and sign-off simulate
extract: library
	$(STAGE) extract signoff extract signoff/crest.toml

liberty: extract
	$(STAGE) char $(CREST) char --out $(BUILD)/lib

models: liberty
	$(STAGE) verilog $(CREST) verilog --lib $(BUILD)/lib/crest_typ_1p20V_25C.lib --out $(BUILD)/verilog

# Refreshes the committed views from the last build.
views: models
	mkdir -p lef cdl lib verilog
	cp $(BUILD)/lef/crt_*.lef lef/
	cp $(BUILD)/cdl/crt_*.cdl cdl/
	cp $(BUILD)/lib/crest_*.lib lib/
	cp $(BUILD)/verilog/crt_*.v verilog/

# Regenerates the committed datasheets and their layout pictures.
datasheets: models
	for cell in $$($(CREST) cells); do \
	    klayout -zz -r scripts/cell_picture.py -rd gds=$(BUILD)/gds/$$cell.gds -rd cell=$$cell -rd out=doc/datasheets/$$cell.png || exit 1; \
	done
	$(STAGE) datasheets $(CREST) datasheet --lib $(BUILD)/lib --out doc/datasheets --figures $(BUILD)/datasheets

# Strike cases of the crt_tnul_x1 schematic at both corners, for its
# reconstruction document. Not part of CI: the flip searches take minutes.
STUDY   ?= $(BUILD)/study
CORNERS := typ_1p20V_25C slow_1p08V_125C

tnul-study: $(CREST)
	mkdir -p $(STUDY)
	for corner in $(CORNERS); do \
	    for set in levels degraded paper section4 flip; do \
	        $(STAGE) $$set-$$corner $(CREST) strike $$set --corner $$corner > $(STUDY)/$$set-$$corner.txt || exit 1; \
	    done; \
	done

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit cli readback char-check strike-check datasheet-check signoff

unit: $(CREST)
	$(STAGE) unit $(CARGO) test --release --locked --lib --bins

cli: $(CREST)
	$(STAGE) cli tests/cli/spec_errors.sh
	$(STAGE) planted-spec tests/cli/planted_spec_key.sh
	$(STAGE) cli-python tests/cli/readback_python.sh

readback: library
	$(STAGE) readback scripts/readback.sh $(BUILD)/gds
	$(STAGE) planted tests/readback/planted_move.sh $(BUILD)/gds/crt_ce2_x1.gds

# Liberty figures that sign-off never simulates, against ngspice's own measures
char-check: models
	$(STAGE) char-check $(CARGO) test --release --locked -p char --test second_simulation -- --ignored

# The latch against its reconstruction document and the paper's lists of
# struck nodes, the injection shape, and an inverter's flip charge by hand
strike-check: $(CREST)
	$(STAGE) strike-check $(CARGO) test --release --locked -p char --test reconstruction --test strike_shape --test paper_polarity -- --include-ignored --nocapture

# The datasheets' figures against a second simulation and the kit's Liberty text
datasheet-check: models
	$(STAGE) datasheet $(CREST) datasheet --lib $(BUILD)/lib --out $(BUILD)/datasheets --figures $(BUILD)/datasheets
	for cell in $$($(CREST) cells); do \
	    $(STAGE) hand-check python3 tests/datasheet/hand_check.py $$cell || exit 1; \
	done
	$(STAGE) planted-datasheet tests/datasheet/planted_swap.sh

# Exits non-zero on SIGNOFF FAIL or ERROR; OPEN means every failure is pending.
signoff: models pending
	$(STAGE) signoff signoff run signoff/crest.toml

pending:
	@echo "signoff/pending: items not met or not built yet"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf $(BUILD)
