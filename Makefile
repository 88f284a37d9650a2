# ==============================================================================
# Makefile  crest-tile library build and tests
# ==============================================================================

SPEC    ?= spec/hitcnt.toml
BUILD   ?= build
CREST   := target/release/crest
STAGE   := scripts/stage.sh
CARGO   ?= cargo

.PHONY: all library views test unit cli readback signoff pending clean

all: library

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

$(CREST): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml
	$(STAGE) cargo $(CARGO) build --release --locked
	@touch $@

library: $(CREST)
	$(STAGE) cells $(CREST) build --spec $(SPEC) --out $(BUILD)

# Refreshes the committed LEF and CDL from the last build.
views: library
	mkdir -p lef cdl
	cp $(BUILD)/lef/crt_*.lef lef/
	cp $(BUILD)/cdl/crt_*.cdl cdl/

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit cli readback signoff

unit: $(CREST)
	$(STAGE) unit $(CARGO) test --release --locked --lib --bins

cli: $(CREST)
	$(STAGE) cli tests/cli/spec_errors.sh

readback: library
	$(STAGE) readback scripts/readback.sh $(BUILD)/gds
	$(STAGE) planted tests/readback/planted_move.sh $(BUILD)/gds/crt_ce2_x1.gds

# Exits non-zero on SIGNOFF FAIL or ERROR; OPEN means every failure is pending.
signoff: library pending
	$(STAGE) signoff signoff run signoff/crest.toml

pending:
	@echo "signoff/pending: items not met or not built yet"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf $(BUILD)
