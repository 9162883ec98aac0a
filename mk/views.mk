# Views for the tools that consume a compiled block: LEF and the datasheet.
#
#   make lef-check    the LEF tests: abstract of the tiler's block (pins equal, no obstruction on a
#                     pin), `compile`'s LEF read by OpenROAD with the kit's nominal tech LEF (size,
#                     pins, pin and obstruction rectangles compared with ours, any warning fails),
#                     and a pin moved to an undefined layer that the same check must refuse
#   make datasheet    $(BUILD)/datasheet/<name>_datasheet.md and plots/ for the default
#                     MACRO_ROWS x MACRO_COLS (mux MACRO_MUX) macro, from what earlier targets wrote:
#                     area from the macro's LEF (`make macro`), spec tables from `make spec` and
#                     `make bench-pex-ci` (or `make bench-pex`), timing from `make macro-views`
#                     (or `make liberty`); a section with no source says "not measured:
#                     run `make X`". DATASHEET_FLAGS=--require-all fails on any such section.
#
# The LEF tests also run in `make unit` (cargo test --workspace), so they add no CI stage of their own.

DATASHEET_DIR := $(BUILD)/datasheet
DATASHEET_FLAGS ?=
MACRO_NAME = attile_sram_$(MACRO_ROWS)x$(MACRO_COLS)_m$(MACRO_MUX)

.PHONY: lef-check datasheet

lef-check: compiler
	$(CARGO) test --release --locked -p attile-sram --test lef

datasheet: compiler fonts
	$(BIN) --build $(BUILD) datasheet --rows $(MACRO_ROWS) --cols $(MACRO_COLS) --mux $(MACRO_MUX) \
	  --lef $(BUILD)/macro/$(MACRO_NAME).lef --liberty-dir $(BUILD)/macro --out $(DATASHEET_DIR) $(DATASHEET_FLAGS)
