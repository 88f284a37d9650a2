# ==============================================================================
# Makefile  crest-tile library build and tests
# ==============================================================================

SPEC    ?= spec/hitcnt.toml
BUILD   ?= build
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
CREST   := target/release/crest
STAGE   := scripts/stage.sh
CARGO   ?= cargo

.PHONY: all library extract liberty models views datasheets tnul-study study-inject study-full spacing routed test unit cli readback char-check strike-check inject-check datasheet-check transparent-check spacing-check coupling coupling-check picture-check block-sim signoff pending clean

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
	    for set in levels write degraded paper section4 flip; do \
	        $(STAGE) $$set-$$corner $(CREST) strike $$set --corner $$corner > $(STUDY)/$$set-$$corner.txt || exit 1; \
	    done; \
	done

# The inject rows and flip charges of the extracted crt_tnul_x1 and of the
# kit latch sg13g2_dlhq_1 at both corners, and the storage pairs' spacing
# beside their outcomes, for the hardening datasheet
study-inject: extract
	signoff extract signoff/crest.toml sg13g2_dlhq_1 --out $(BUILD)/signoff/kit-extract
	mkdir -p $(STUDY)
	cp $(BUILD)/extracted/crt_tnul_x1.spice $(STUDY)/inject-tnul.spice
	cp $(BUILD)/extracted/sg13g2_dlhq_1.spice $(STUDY)/inject-kit.spice
	for corner in $(CORNERS); do \
	    for latch in tnul kit; do \
	        $(STAGE) inject-$$latch-$$corner $(CREST) inject --latch $$latch --corner $$corner --netlist $(STUDY)/inject-$$latch.spice \
	            --runs $(BUILD)/runs/study-inject --outcomes $(STUDY)/inject-$$latch-$$corner.csv \
	            > $(STUDY)/inject-$$latch-$$corner.txt || exit 1; \
	    done; \
	done
	python=$$(scripts/readback.sh --python) && \
	$(STAGE) spacing-inject env PDK_ROOT=$(PDK_ROOT) $$python scripts/node_spacing.py \
	    --gds $(BUILD)/gds/crt_tnul_x1.gds --cell crt_tnul_x1 --out $(STUDY)/spacing-tnul.csv \
	    --outcomes $(foreach corner,$(CORNERS),$(STUDY)/inject-tnul-$(corner).csv) > $(STUDY)/spacing-tnul.txt

# Every triple of strikeable nodes of the extracted latch, h nodes included,
# as a score outside CI. The studies run on their own copy of the netlist, so
# that an extraction made meanwhile cannot pull it away from a run.
study-full: extract
	mkdir -p $(STUDY)
	cp $(BUILD)/extracted/crt_tnul_x1.spice $(STUDY)/full-crt_tnul_x1.spice
	for corner in $(CORNERS); do \
	    $(STAGE) full-$$corner $(CREST) inject --sets full --corner $$corner --netlist $(STUDY)/full-crt_tnul_x1.spice \
	        --runs $(BUILD)/runs/study-full > $(STUDY)/full-$$corner.txt || exit 1; \
	done

# Least diffusion distances between the storage nodes of crt_tnul_x1 and
# between its two clock rails. The 3 um rail rule is reported, not gated.
spacing: library
	python=$$(scripts/readback.sh --python) && \
	$(STAGE) spacing env PDK_ROOT=$(PDK_ROOT) $$python scripts/node_spacing.py \
	    --gds $(BUILD)/gds/crt_tnul_x1.gds --cell crt_tnul_x1 --out $(BUILD)/spacing/crt_tnul_x1.csv

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

# crest_vote_bus through OpenROAD-flow-scripts in its own run folder. Every
# run starts afresh, so the block always holds the cells as now drawn.
BLOCK_RUN     ?= $(BUILD)/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/crest_vote_bus/base
BLOCK_CORES   ?= $(shell nproc)
KIT_TYP_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
MIN_UTILISATION := 0.60

routed: liberty $(CREST)
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)/synth
	$(STAGE) block-synth env KIT_LIB=$(KIT_TYP_LIB) CREST_LIB=$(BUILD)/lib/crest_typ_1p20V_25C.lib \
	    TOP_V=flow/routed/src/crest_vote_bus.v DRIVE_V=flow/routed/src/crest_vote_bus_drive.v \
	    REPORT=$(BLOCK_RUN)/synth/stat.txt NETLIST=$(BLOCK_RUN)/synth/crest_vote_bus.v \
	    yosys -q -l $(BLOCK_RUN)/synth/yosys.log -c flow/routed/synth.tcl
	$(STAGE) block-flow sh -c 'exec "$$@" > $(BLOCK_RUN)/flow.log 2>&1' flow \
	    $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(abspath flow/routed/config.mk) WORK_HOME=$(abspath $(BLOCK_RUN)) \
	    CREST_BUILD=$(abspath $(BUILD)) NUM_CORES=$(BLOCK_CORES) \
	    || { tail -n 40 $(BLOCK_RUN)/flow.log; exit 1; }
	ODB=$(BLOCK_RESULTS)/6_final.odb OUT=$(BLOCK_RUN)/placement.txt \
	    openroad -exit -no_init -no_splash flow/routed/placement.tcl > $(BLOCK_RUN)/placement.log 2>&1 \
	    || { cat $(BLOCK_RUN)/placement.log; exit 1; }
	$(CREST) block --placement $(BLOCK_RUN)/placement.txt --min-utilisation $(MIN_UTILISATION) \
	    --design-area-log $(BLOCK_RUN)/logs/ihp-sg13g2/crest_vote_bus/base/6_report.log

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit cli readback char-check strike-check inject-check datasheet-check transparent-check spacing-check coupling-check picture-check block-sim signoff

unit: $(CREST)
	$(STAGE) unit $(CARGO) test --release --locked --lib --bins

cli: $(CREST)
	$(STAGE) cli tests/cli/spec_errors.sh
	$(STAGE) planted-spec tests/cli/planted_spec_key.sh
	$(STAGE) cli-python tests/cli/readback_python.sh
	$(STAGE) tnul-columns tests/cli/tnul_columns.sh

readback: library
	$(STAGE) readback scripts/readback.sh $(BUILD)/gds
	$(STAGE) planted tests/readback/planted_move.sh $(BUILD)/gds/crt_ce2_x1.gds

# Liberty figures that sign-off never simulates, against ngspice's own measures,
# and a table point against its deck on a fixed 1 ps step
char-check: models
	$(STAGE) char-check $(CARGO) test --release --locked -p char --test second_simulation -- --ignored

# The latch against its reconstruction document and the paper's lists of
# struck nodes, the injection shape, and an inverter's flip charge by hand
strike-check: $(CREST)
	$(STAGE) strike-check $(CARGO) test --release --locked -p upset --test reconstruction --test strike_shape --test paper_polarity -- --include-ignored --nocapture

# Restarted strike cases against their full runs, and a flip charge of the
# extracted latch against a forced ramp
inject-check: extract
	$(STAGE) inject-check $(CARGO) test --release --locked -p upset --test restart --test flip_second_method -- --include-ignored --nocapture

# The datasheets' figures against a second simulation and the kit's Liberty text
datasheet-check: models
	$(STAGE) datasheet $(CREST) datasheet --lib $(BUILD)/lib --out $(BUILD)/datasheets --figures $(BUILD)/datasheets
	for cell in $$($(CREST) cells); do \
	    $(STAGE) hand-check python3 tests/datasheet/hand_check.py $$cell || exit 1; \
	done
	$(STAGE) planted-datasheet tests/datasheet/planted_swap.sh

# The transparent supply current of the extracted crt_tnul_x1 against C V f
# of its switched nets, at the typical corner
TRANSPARENT := $(BUILD)/transparent

transparent-check: extract
	$(STAGE) transparent signoff sim signoff/crest.toml transparent --corner typ_1p20V_25C --out $(TRANSPARENT)
	$(STAGE) transparent-hand python3 tests/transparent/hand_check.py --log $(TRANSPARENT)/spec/transparent/typ_1p20V_25C/run.log
	$(STAGE) transparent-limits python3 -m unittest discover -s tests/transparent -p hand_check.py

# The spacing measure on drawn islands of known distance
spacing-check:
	python=$$(scripts/readback.sh --python) && \
	$(STAGE) spacing-check env PDK_ROOT=$(PDK_ROOT) $$python tests/spacing/test_node_spacing.py

# Share of every storage node's wiring capacitance coupled to the clock phases
coupling: extract
	$(STAGE) coupling python3 scripts/coupling.py --netlist $(BUILD)/extracted/crt_tnul_x1.spice --pending signoff/pending

coupling-check: coupling
	$(STAGE) coupling-check python3 -m unittest discover -s tests/coupling -p 'test_*.py'

# Layout pictures of a short and a long drawn cell, the long one in segments
picture-check:
	python=$$(scripts/readback.sh --python) && \
	$(STAGE) picture-check env PDK_ROOT=$(PDK_ROOT) $$python tests/picture/test_cell_picture.py

# The routed block's design and its routed netlist, with the cells' Verilog
# models. Icarus prints a 'sorry' for every ifnone of the kit's models, so
# the compile log is shown only when it fails.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
BLOCK_SIM   := $(BUILD)/runs/block-sim

block-sim: models routed
	mkdir -p $(BLOCK_SIM)
	iverilog -g2012 -o $(BLOCK_SIM)/rtl.vvp tests/routed/crest_vote_bus_tb.v \
	    flow/routed/src/crest_vote_bus.v flow/routed/src/crest_vote_bus_drive.v $(BUILD)/verilog/crt_*.v
	$(STAGE) block-sim vvp -n $(BLOCK_SIM)/rtl.vvp
	iverilog -g2012 -o $(BLOCK_SIM)/routed.vvp tests/routed/crest_vote_bus_tb.v $(BLOCK_RESULTS)/6_final.v \
	    $(BUILD)/verilog/crt_*.v $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v \
	    > $(BLOCK_SIM)/routed.compile.log 2>&1 || { cat $(BLOCK_SIM)/routed.compile.log; exit 1; }
	$(STAGE) block-sim-routed vvp -n $(BLOCK_SIM)/routed.vvp

# Exits non-zero on SIGNOFF FAIL or ERROR; OPEN means every failure is pending.
signoff: models routed pending
	$(STAGE) signoff signoff run signoff/crest.toml
	$(CREST) budget --logs $(BUILD)/signoff/crest/spec

pending:
	@echo "signoff/pending: items not met or not built yet"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf $(BUILD)
