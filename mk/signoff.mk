# Layout sign-off of the periphery leaf cells and of whole compiled blocks.
#
#   make periphery-check   each periphery leaf (word-line driver, precharge, write driver,
#                          column mux 1/2/4): KLayout full deck + Magic drc(full), LVS
#   make periphery-pex     their R+C netlists (after LVS)
#   make block-check SIGNOFF_SIZES="16:16:4"
#                          compile each ROWS:COLS:MUX into $(BUILD)/signoff/<name>, then DRC
#                          and LVS of the whole block (GDS and SPICE from the same compile)
#   make signoff           periphery leaves DRC + LVS + PEX, DRC + LVS + PEX of 8x8 (mux 2) and 16x16 (mux 4),
#                          the pattern tests (mk/pattern.mk) on the schematic and extracted
#                          netlists, and the no-taps fault
#   make pattern-pex       the pattern test on the extracted (R+C) block netlists: 8x8 mux 2 at
#                          tt/ss/ff flat and bounce, 16x16 mux 4 short at tt (run block-pex first);
#                          the block names its probed nets (x<bit>.q/qb, bl[c], br[c], wl[r]) so the
#                          extracted netlist is probed exactly as the schematic
#   make signoff-ci        periphery-ci then block-ci, the two CI stages: the periphery leaves'
#                          DRC + LVS + PEX (leaf level) and the 16x16 block's (array level, with
#                          the column wire check against spec/column_wire.toml); the
#                          no-taps fault runs in the CI stage `faults`, mk/faults.mk
#   make fault-no-taps     a block compiled with its taps removed must be refused by the
#                          compiler's latch-up rule (LU.2/LU.3), with nothing written
# Run times per step land in $(BUILD)/reports/signoff_times.txt.

PERIPHERY_CELLS := wl_driver precharge write_driver col_mux1 col_mux2 col_mux4
SIGNOFF_SIZES ?= 8:8:2 16:16:4
SIGNOFF_DIR := $(BUILD)/signoff
SIGNOFF_TIMES := $(BUILD)/reports/signoff_times.txt

.PHONY: pattern-pex signoff signoff-ci periphery-ci block-ci periphery-check periphery-pex block-check block-pex fault-no-taps \
  $(addprefix periphery-,$(PERIPHERY_CELLS)) $(addprefix periphery-pex-,$(PERIPHERY_CELLS))

periphery-check: $(addprefix periphery-,$(PERIPHERY_CELLS))

$(addprefix periphery-,$(PERIPHERY_CELLS)): periphery-%: compiler
	@mkdir -p $(BUILD)/reports
	$(BIN) --build $(BUILD) gds --cell $* --out $(GDS_DIR)
	$(BIN) --build $(BUILD) netlist --cell $* --out $(REF_DIR)
	scripts/signoff/timed.sh $(SIGNOFF_TIMES) "drc attile_$*" scripts/drc/run.sh attile_$* $(GDS_DIR)/attile_$*.gds $(DRC_DIR)
	scripts/signoff/timed.sh $(SIGNOFF_TIMES) "lvs attile_$*" scripts/lvs/run.sh attile_$* $(GDS_DIR)/attile_$*.gds $(REF_DIR)/attile_$*.spice $(BUILD)/lvs/attile_$*

# R+C netlists of the leaves, after their LVS: $(BUILD)/pex/attile_<cell>_pex.spice.
periphery-pex: $(addprefix periphery-pex-,$(PERIPHERY_CELLS))

$(addprefix periphery-pex-,$(PERIPHERY_CELLS)): periphery-pex-%: periphery-%
	scripts/signoff/timed.sh $(SIGNOFF_TIMES) "pex attile_$*" scripts/pex/run.sh attile_$* $(BUILD)/lvs/attile_$* $(REF_DIR)/attile_$*.spice $(BUILD)/pex/run/attile_$* $(BUILD)/pex

block-check: compiler
	@mkdir -p $(BUILD)/reports
	scripts/signoff/blocks.sh $(BIN) $(SIGNOFF_DIR) $(SIGNOFF_TIMES) check $(SIGNOFF_SIZES)

block-pex: compiler
	@mkdir -p $(BUILD)/reports
	scripts/signoff/blocks.sh $(BIN) $(SIGNOFF_DIR) $(SIGNOFF_TIMES) pex $(SIGNOFF_SIZES)

PEX_NETLIST = $(SIGNOFF_DIR)/attile_sram_$(1)/pex/attile_sram_$(1)_pex.spice
pattern-pex: compiler
	$(BIN) --build $(BUILD)/pattern-pex pattern --rows 8 --cols 8 --mux 2 $(PATTERN_CORNERS) --bounce \
	  --netlist $(call PEX_NETLIST,8x8_m2)
	$(BIN) --build $(BUILD)/pattern-pex pattern --rows 16 --cols 16 --mux 4 --short --corner tt \
	  --netlist $(call PEX_NETLIST,16x16_m4)

fault-no-taps: compiler
	scripts/signoff/no_taps.sh $(BIN) $(BUILD)/faults/no-taps

signoff: periphery-check periphery-pex fault-no-taps
	$(MAKE) block-check block-pex SIGNOFF_SIZES="8:8:2 16:16:4"
	$(MAKE) pattern pattern-pex
	@cat $(SIGNOFF_TIMES)

periphery-ci: periphery-check periphery-pex

# The column bench's committed wire figures (spec/column_wire.toml) against
# this extraction: fails if one is optimistic or stale.
block-ci: compiler
	$(MAKE) block-check block-pex SIGNOFF_SIZES="16:16:4"
	$(BIN) --build $(BUILD) column-wire --caps $(SIGNOFF_DIR)/attile_sram_16x16_m4/pex/attile_sram_16x16_m4_caps.txt
	@cat $(SIGNOFF_TIMES)

signoff-ci: periphery-ci block-ci

STAGES_LEAF += periphery-ci
STAGES_ARRAY += block-ci
