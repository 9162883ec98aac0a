# DRC: the kit's full KLayout deck (feol, beol, offgrid and floating_met groups)
# on every leaf cell and the 2x2 tiled block; fails on any violation, on a run
# that checked zero rule categories, or on one without the floating-metal checks.
# Magic's drc(full) count is reported beside it.
#
#   make drc              bitcell, tap, 2x2 block; table in $(BUILD)/reports/drc.txt
#   make layout-png       $(BUILD)/png/<cell>.png of each cell, to check the layout by eye
#   make drc-faults       a poly spacing cut below the rule must fail the deck on poly.2,
#                         a met1 square joined to nothing on m1.x (drc-fault-floating-met),
#                         and a deck run with its rule groups off, or with floating_met
#                         off, must fail the count

DRC_CELLS ?= attile_bitcell attile_tap attile_array2x2
DRC_DIR := $(BUILD)/drc

.PHONY: drc drc-faults drc-fault-floating-met layout-png $(addprefix drc-,$(DRC_CELLS))

drc: $(addprefix drc-,$(DRC_CELLS))
	@mkdir -p $(BUILD)/reports
	@{ echo "cell klayout_violations magic_drc_full magic_other_than_tap_rules seconds"; \
	   for c in $(DRC_CELLS); do sed 's/[a-z_]*=//g' $(DRC_DIR)/$$c.summary; done; } | \
	  awk '{printf "%-18s %-19s %-15s %-27s %s\n", $$1, $$2, $$3, $$4, $$5}' | tee $(BUILD)/reports/drc.txt

$(addprefix drc-,$(DRC_CELLS)): drc-%: compiler
	$(BIN) --build $(BUILD) gds --cell $(patsubst attile_%,%,$*) --out $(BUILD)/gds
	scripts/drc/run.sh $* $(BUILD)/gds/$*.gds $(DRC_DIR)

layout-png: $(addprefix drc-,$(DRC_CELLS))
	for c in $(DRC_CELLS); do klayout -zz -r scripts/layout/png.py -rd gds=$(BUILD)/gds/$$c.gds -rd png=$(BUILD)/png/$$c.png; done

drc-faults: compiler drc-fault-floating-met
	$(BIN) --build $(BUILD) gds --cell bitcell --plant-fault poly-spacing --out $(BUILD)/faults/poly-spacing
	scripts/drc/drc.sh $(BUILD)/faults/poly-spacing/attile_bitcell.gds attile_bitcell $(BUILD)/faults/poly-spacing/drc poly.2
	scripts/drc/groups_off.sh $(BUILD)/faults/poly-spacing/attile_bitcell.gds attile_bitcell $(BUILD)/faults/poly-spacing/drc-off

drc-fault-floating-met: compiler
	$(BIN) --build $(BUILD) gds --cell bitcell --plant-fault floating-met --out $(BUILD)/faults/floating-met
	scripts/drc/drc.sh $(BUILD)/faults/floating-met/attile_bitcell.gds attile_bitcell $(BUILD)/faults/floating-met/drc m1.x

STAGES_LEAF += drc
