# The synchronous 1RW macro: netlist, behavioural Verilog, Liberty per corner,
# and the vector test (transistor level at each corner against Icarus).
#
#   make macro                      MACRO_ROWS x MACRO_COLS (mux MACRO_MUX) .spice, .gds and .lef into $(BUILD)/macro
#                                   (no .v: the Verilog carries the tt Liberty's clk->dout, which this does not measure)
#   make macro-views                + Liberty at the four standard corners, datasheet form (2 x 3 tables),
#                                   on the C-only extraction of the layout after its LVS, and the .v
#                                   carrying the tt Liberty's largest clk->dout (the main job)
#   make liberty                    the same with full tables (4 x 4, slow)
#   make liberty-pex                the extraction and Liberty (LIBERTY_PEX_FLAGS, datasheet form by default;
#                                   LIBERTY_PEX=rc simulates the R+C extraction, C-only by default)
#   make liberty-schematic          the datasheet form on the schematic netlist (pre-layout, to compare)
#   make liberty-ci                 8x8 post-layout (C-only extraction), 1x2 tables (one slew, two loads),
#                                   tt only; OpenSTA reads the file
#   make macro-vectors              generated pattern on 8x8 (tt/ss/ff) and 16x16 (tt), checked against Icarus
#                                   (clk->dout from the main job's tt Liberty of that size where it exists)
#   make macro-period-fault         the back-to-back minimum-period check must refuse a far too short clock
#   make macro-ci                   CI stage: liberty-ci, then the vector test in its short form with that Liberty's clk->dout
#   make macro-check                the macro's layout (MACRO_CHECK sizes, ROWS:COLS:MUX): KLayout full
#                                   deck + Magic drc(full), LVS of the whole macro against its netlist
#   make macro-pex                  + R+C netlist of each (after its LVS)
#   make macro-check-ci             CI stage: macro-check of the 8x8 (mux 1) macro
#   make macro-vectors-pex          the smoke vectors on the extracted 8x8 (mux 1) macro at tt, against Icarus

MACRO_ROWS ?= 16
MACRO_COLS ?= 16
MACRO_MUX ?= 2
MACRO := $(BIN) --build $(BUILD) macro
MACRO_CORNERS := --corner tt:25:1.8 --corner ss:-40:1.62 --corner ff:-40:1.98

MACRO_CHECK ?= 8:8:1 16:16:2
MACRO_CHECK_DIR := $(BUILD)/macro_check

.PHONY: macro-views macro-extract liberty-pex liberty-schematic macro-check macro-check-ci macro-ci-drc macro-ci-lvs macro-pex macro-vectors-pex macro liberty liberty-ci macro-vectors macro-vectors-ci macro-vectors-fault \
  macro-period-fault macro-ci

macro: compiler
	$(MACRO) --rows $(MACRO_ROWS) --cols $(MACRO_COLS) --mux $(MACRO_MUX) --out $(MACRO_VIEWS_DIR)

# Post-layout Liberty: the macro's layout through LVS, then its extraction
# is the netlist characterized in place of the schematic's. LIBERTY_PEX=c
# (one node per net, no resistor networks) by default; rc keeps the wire
# resistance, but Magic's R+C extraction also counts coupling capacitance
# about 1.6x, so it bounds what resistance adds from above (docs/macro.md).
MACRO_VIEWS_NAME = attile_sram_$(MACRO_ROWS)x$(MACRO_COLS)_m$(MACRO_MUX)
MACRO_VIEWS_DIR := $(BUILD)/macro
LIBERTY_PEX ?= c
MACRO_PEX_NETLIST = $(MACRO_VIEWS_DIR)/pex/$(MACRO_VIEWS_NAME)_pex$(if $(filter c,$(LIBERTY_PEX)),_c).spice

macro-extract: macro
	scripts/lvs/run.sh $(MACRO_VIEWS_NAME) $(MACRO_VIEWS_DIR)/$(MACRO_VIEWS_NAME).gds $(MACRO_VIEWS_DIR)/$(MACRO_VIEWS_NAME).spice $(MACRO_VIEWS_DIR)/lvs
	PEX=$(LIBERTY_PEX) scripts/pex/run.sh $(MACRO_VIEWS_NAME) $(MACRO_VIEWS_DIR)/lvs $(MACRO_VIEWS_DIR)/$(MACRO_VIEWS_NAME).spice $(MACRO_VIEWS_DIR)/pex-run $(MACRO_VIEWS_DIR)/pex

LIBERTY_PEX_FLAGS ?= --form datasheet
liberty-pex: macro-extract
	$(MACRO) --rows $(MACRO_ROWS) --cols $(MACRO_COLS) --mux $(MACRO_MUX) --out $(MACRO_VIEWS_DIR) --liberty $(LIBERTY_PEX_FLAGS) --netlist $(MACRO_PEX_NETLIST)

# The main job's views: every view of the default macro, Liberty at the four
# standard corners in the datasheet form (2 slews x 3 loads) on the C-only
# extraction of its layout.
macro-views: liberty-pex

liberty: compiler
	$(MAKE) --no-print-directory liberty-pex LIBERTY_PEX_FLAGS="--form full"

liberty-schematic: compiler
	$(MACRO) --rows $(MACRO_ROWS) --cols $(MACRO_COLS) --mux $(MACRO_MUX) --out $(MACRO_VIEWS_DIR) --liberty --form datasheet

# CI keeps one corner (tt) of the 8x8 so the stage stays within the CI budget
# on 2 cores; `make liberty` characterizes all four. Post-layout, as they are.
liberty-ci: compiler
	$(MAKE) --no-print-directory liberty-pex MACRO_ROWS=8 MACRO_COLS=8 MACRO_MUX=1 MACRO_VIEWS_DIR=$(BUILD)/macro_ci \
	  LIBERTY_PEX_FLAGS="--form ci --corner tt_025C_1v80"

# The behavioural Verilog's clk->dout: the main job's tt Liberty of that size
# (ROWSxCOLS_mMUX) where it exists; without it, the time after the edge at
# which the transistor-level bench samples dout (the command says which).
MACRO_VECTORS_LIB = $(addprefix --liberty ,$(wildcard $(MACRO_VIEWS_DIR)/attile_sram_$(1)__tt_025C_1v80.lib))

macro-vectors: compiler
	$(BIN) --build $(BUILD) macro-vectors --rows 8 --cols 8 --mux 1 $(MACRO_CORNERS) --out $(BUILD)/macro_vectors/8x8 $(call MACRO_VECTORS_LIB,8x8_m1)
	$(BIN) --build $(BUILD) macro-vectors --rows 8 --cols 8 --mux 2 $(MACRO_CORNERS) --out $(BUILD)/macro_vectors/8x8_m2 $(call MACRO_VECTORS_LIB,8x8_m2)
	$(BIN) --build $(BUILD) macro-vectors --rows 16 --cols 16 --mux 2 $(MACRO_CORNERS) --out $(BUILD)/macro_vectors/16x16 $(call MACRO_VECTORS_LIB,16x16_m2)

# CI form at tt (the array's corners are covered by pattern-ci); `make macro-vectors` runs tt/ss/ff.
# The Verilog carries clk->dout of the tt Liberty liberty-ci wrote.
macro-vectors-ci: compiler
	$(BIN) --build $(BUILD) macro-vectors --rows 8 --cols 8 --mux 1 --vectors tests/cases/macro/smoke_8x8.vec --corner tt:25:1.8 \
	  --liberty $(BUILD)/macro_ci/attile_sram_8x8_m1__tt_025C_1v80.lib

# The swapped-sense and short-clock faults run in the CI stage `faults` (scripts/faults/run.sh).
# One after the other, also under make -j: the vector test reads liberty-ci's Liberty.
macro-ci: compiler
	$(MAKE) --no-print-directory liberty-ci
	$(MAKE) --no-print-directory macro-vectors-ci

STAGES_MACRO += macro-ci

# The vector test must catch a read path wired the wrong way round.
macro-vectors-fault: compiler
	@if $(BIN) --build $(BUILD) macro-vectors --rows 8 --cols 8 --mux 1 --vectors tests/cases/macro/smoke_8x8.vec \
	    --plant-fault swapped-sense > $(BUILD)/macro_fault.log 2>&1; then \
	  echo "macro-vectors-fault: the swapped-sense fault was NOT caught"; exit 1; \
	else grep -q "mismatches against Icarus" $(BUILD)/macro_fault.log || \
	    { cat $(BUILD)/macro_fault.log; echo "macro-vectors-fault: failed, but not on a dout mismatch"; exit 1; }; \
	  grep "dout" $(BUILD)/macro_fault.log | tail -3; echo "macro-vectors-fault: caught"; fi

# Layout sign-off of whole macros: each size compiled into its own folder,
# then DRC (zero KLayout and Magic errors) and LVS (unique match, pins, no
# property errors); step times in $(BUILD)/reports/signoff_times.txt.
macro-check: compiler
	BLOCK=macro scripts/signoff/blocks.sh $(BIN) $(MACRO_CHECK_DIR) $(BUILD)/reports/signoff_times.txt check $(MACRO_CHECK)

# DRC and LVS of the one macro side by side when JOBS allows (each tool runs on one core).
MACRO_CI := attile_sram_8x8_m1
MACRO_CI_DIR := $(MACRO_CHECK_DIR)/$(MACRO_CI)
macro-check-ci: compiler
	$(BIN) --build $(BUILD) macro --rows 8 --cols 8 --mux 1 --out $(MACRO_CI_DIR)
	$(MAKE) --no-print-directory -j$(JOBS) macro-ci-drc macro-ci-lvs

macro-ci-drc:
	scripts/signoff/timed.sh $(BUILD)/reports/signoff_times.txt "drc $(MACRO_CI)" \
	  scripts/drc/run.sh $(MACRO_CI) $(MACRO_CI_DIR)/$(MACRO_CI).gds $(MACRO_CI_DIR)/drc

macro-ci-lvs:
	scripts/signoff/timed.sh $(BUILD)/reports/signoff_times.txt "lvs $(MACRO_CI)" \
	  scripts/lvs/run.sh $(MACRO_CI) $(MACRO_CI_DIR)/$(MACRO_CI).gds $(MACRO_CI_DIR)/$(MACRO_CI).spice $(MACRO_CI_DIR)/lvs

STAGES_MACRO += macro-check-ci

macro-pex: compiler
	BLOCK=macro scripts/signoff/blocks.sh $(BIN) $(MACRO_CHECK_DIR) $(BUILD)/reports/signoff_times.txt pex $(MACRO_CHECK)

# Post-layout: the same vector test on the R+C netlist (the layout labels the
# nets the bench probes, so the deck is the schematic's with the netlist swapped).
MACRO_PEX_8 := $(MACRO_CHECK_DIR)/attile_sram_8x8_m1/pex/attile_sram_8x8_m1_pex.spice
macro-vectors-pex: compiler
	$(MAKE) macro-check macro-pex MACRO_CHECK=8:8:1
	$(BIN) --build $(BUILD)/macro-pex macro-vectors --rows 8 --cols 8 --mux 1 --vectors tests/cases/macro/smoke_8x8.vec \
	  --corner tt:25:1.8 --netlist $(MACRO_PEX_8)

# The back-to-back run that confirms the Liberty's minimum period must fail
# at a clock of 0.2 + 0.2 ns (about a quarter of tt's min high + min low) on 8x8.
macro-period-fault: compiler
	@mkdir -p $(BUILD); if $(BIN) --build $(BUILD) macro-period --rows 8 --cols 8 --mux 1 --corner tt:25:1.8 \
	    --high-ns 0.2 --low-ns 0.2 --sample-ns 1.9 > $(BUILD)/macro_period_fault.log 2>&1; then \
	  echo "macro-period-fault: a 0.4 ns clock was NOT refused"; exit 1; \
	elif grep -A3 "fails back to back" $(BUILD)/macro_period_fault.log; then echo "macro-period-fault: refused"; \
	else cat $(BUILD)/macro_period_fault.log; echo "macro-period-fault: failed for another reason"; exit 1; fi
