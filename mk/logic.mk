# Sign-off of the macro's logic cells, all drawn by one generator
# (crates/cells/src/stick): flip-flop, control, read path and every gate the
# macro instantiates (cells::MACRO_CELL_LAYOUTS).
#
#   make logic-check      each cell: KLayout full deck + Magic drc(full) (zero of each), LVS
#                         (unique match, pins, no property errors); then logic-row
#   make logic-row        abutment: one row of every cell, twice over, every other one mirrored
#                         (MY), must be KLayout-clean; table in $(BUILD)/reports/logic.txt

LOGIC_CELLS := dff ctrl read_out inv_x1 inv_x2 buf_x4 nand2_x1 and2_x2 and2_x4 and3_x1 and3_x4 and4_x1 and4_x4
LOGIC_DIR := $(BUILD)/logic
LOGIC_ROW := attile_logic_row

.PHONY: logic-check logic-row $(addprefix logic-,$(LOGIC_CELLS))

# The cells are independent: JOBS at once.
logic-check:
	$(MAKE) --no-print-directory -j$(JOBS) logic-row
	@{ echo "cell klayout_violations magic_drc_full lvs"; \
	   for c in $(LOGIC_CELLS); do \
	     printf '%s %s %s %s\n' attile_$$c $$(sed 's/.*klayout=\([^ ]*\) magic=\([^ ]*\) .*/\1 \2/' $(LOGIC_DIR)/drc/attile_$$c.summary) \
	       "$$(head -1 $(LOGIC_DIR)/lvs/attile_$$c/verdict.txt | sed 's/^LVS [^:]*: //')"; \
	   done; sed -n 's/.* \([0-9]*\) violations$$/$(LOGIC_ROW) \1 - -/p' $(LOGIC_DIR)/drc/$(LOGIC_ROW).klayout.txt; } | tee $(BUILD)/reports/logic.txt

$(addprefix logic-,$(LOGIC_CELLS)): logic-%: compiler
	@mkdir -p $(BUILD)/reports
	$(BIN) --build $(BUILD) gds --cell $* --out $(LOGIC_DIR)/gds
	$(BIN) --build $(BUILD) netlist --cell $* --out $(LOGIC_DIR)/ref
	scripts/drc/run.sh attile_$* $(LOGIC_DIR)/gds/attile_$*.gds $(LOGIC_DIR)/drc
	scripts/lvs/run.sh attile_$* $(LOGIC_DIR)/gds/attile_$*.gds $(LOGIC_DIR)/ref/attile_$*.spice $(LOGIC_DIR)/lvs/attile_$*

logic-row: $(addprefix logic-,$(LOGIC_CELLS))
	klayout -b -r scripts/logic/row.py -rd gds_dir=$(LOGIC_DIR)/gds -rd top=$(LOGIC_ROW) -rd output=$(LOGIC_DIR)/gds/$(LOGIC_ROW).gds \
	  -rd cells="$(foreach c,$(LOGIC_CELLS) $(LOGIC_CELLS),attile_$(c))"
	scripts/drc/drc.sh $(LOGIC_DIR)/gds/$(LOGIC_ROW).gds $(LOGIC_ROW) $(LOGIC_DIR)/drc >$(LOGIC_DIR)/drc/$(LOGIC_ROW).klayout.txt 2>&1; \
	  rc=$$?; cat $(LOGIC_DIR)/drc/$(LOGIC_ROW).klayout.txt; exit $$rc

STAGES_LEAF += logic-check
