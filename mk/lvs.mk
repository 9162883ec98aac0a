# LVS (Magic extraction + netgen) and post-layout R+C extraction.
# Every cell: GDS and reference SPICE from the compiler, layout flattened,
# W and L compared, pins matched; pass only on a unique match with no property
# errors (scripts/lvs/check.py). Work dirs: $(BUILD)/lvs/<cell>, $(BUILD)/pex.
#
#   make lvs                       all cells in CELLS
#   make lvs CELLS=attile_bitcell  one cell
#   make pex                       R+C netlists $(BUILD)/pex/<cell>_pex.spice
#   make lvs-faults                planted layout faults must fail LVS for the right reason
#   make lvs-selftest              the flow on a kit standard cell, and a W change it must catch
#   make lvs-gds LVS_CELL=top LVS_GDS=file.gds LVS_REF=file.spice    any block (e.g. a compiled
#   make pex-gds LVS_CELL=top LVS_GDS=file.gds LVS_REF=file.spice    16x16) without regenerating it

CELLS ?= attile_bitcell attile_tap attile_array2x2
PEX_CELLS ?= attile_bitcell attile_array2x2
GDS_DIR := $(BUILD)/gds
REF_DIR := $(BUILD)/views
# The compiler's --cell name is the cell name without the project prefix.
short = $(patsubst attile_%,%,$(1))

.PHONY: lvs pex lvs-faults lvs-selftest lvs-gds pex-gds $(addprefix lvs-,$(CELLS)) $(addprefix pex-,$(PEX_CELLS))

lvs: $(addprefix lvs-,$(CELLS))

# GDS and reference netlist are regenerated on every run, so LVS always sees
# the compiler's current views.
$(addprefix lvs-,$(CELLS)): lvs-%: compiler
	$(BIN) --build $(BUILD) gds --cell $(call short,$*) --out $(GDS_DIR)
	$(BIN) --build $(BUILD) netlist --cell $(call short,$*) --out $(REF_DIR)
	scripts/lvs/run.sh $* $(GDS_DIR)/$*.gds $(REF_DIR)/$*.spice $(BUILD)/lvs/$*

# A post-layout netlist only means something for a layout that passes LVS;
# it is extracted from the LVS run's prepared layout ($(BUILD)/lvs/<cell>/layout.gds).
pex: $(addprefix pex-,$(PEX_CELLS))

$(addprefix pex-,$(PEX_CELLS)): pex-%: lvs-%
	scripts/pex/run.sh $* $(BUILD)/lvs/$* $(REF_DIR)/$*.spice $(BUILD)/pex/run/$* $(BUILD)/pex

lvs-gds:
	scripts/lvs/run.sh $(LVS_CELL) $(LVS_GDS) $(LVS_REF) $(BUILD)/lvs/$(LVS_CELL)

pex-gds: lvs-gds
	scripts/pex/run.sh $(LVS_CELL) $(BUILD)/lvs/$(LVS_CELL) $(LVS_REF) $(BUILD)/pex/run/$(LVS_CELL) $(BUILD)/pex

# Each planted fault, written into $(BUILD)/faults only, must fail LVS of the
# bitcell with the named reason (check.py's tokens).
LVS_FAULTS := bl-br-short:nets open-net:nets missized-pulldown:properties
lvs-faults: compiler
	scripts/lvs/faults.sh $(BIN) $(BUILD) $(LVS_FAULTS)

# The flow itself on a kit cell read where it lies: must pass as drawn, and
# must fail on properties when the reference's nfet W is changed.
lvs-selftest:
	scripts/lvs/selftest.sh $(BUILD)/lvs/selftest

STAGES_LEAF += lvs-selftest lvs pex
