# Bitcell benches and the specification table (issue 3).
#
#   make bench          full form: every section at -40/27/85 C x 1.62/1.8/1.98 V, 40-run MC, seed check
#   make bench-short    the CI form: the table's corners (typical + extremes) and the 40-run seeded MC
#   make spec           bench-short, then the spec checker: build/reports/spec.json, non-zero on any miss
#   make yield          1000-run Monte Carlo per corner (one ngspice process per corner), spec checked on it
#   make spec-fault     the pull-down narrowed to cell ratio 1 must fail `spec` on a read SNM row at every
#                       seed of FAULT_SEEDS (1 2 3)
#   make bitline-fault  the read cell's bl-side access device left out must fail `spec` on the
#                       bitline_diff row with a measured figure (tt corner decks only)
#   make bitline-load-fault  the bitlines loaded ten times over, every corner: reports whether
#                       the bitline_diff row fails (it is not required to)
#   make bench-netlist  the corner benches on a netlist file (the post-layout hook, fed the schematic
#                       netlist now), printed beside the schematic run in the post-layout column
#   make bench-pex      the same on the extracted $(BUILD)/pex/attile_bitcell_pex.spice (from `make pex`)
#   make bench-pex-ci   the CI form: the seeded Monte Carlo on the extracted cell, its read SNM rows
#                       checked against their limits post-layout (--post-layout-must-pass)
#
# Plots (butterfly, N-curve, bitlines) land in $(BUILD)/reports/*.png.

SPEC_TABLE := spec/spec.toml
REPORTS := $(BUILD)/reports
PLOT_FONT := /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
BENCH_SEED ?= 1

.PHONY: fonts bench bench-short spec yield spec-fault bitline-fault bitline-load-fault bench-netlist bench-pex bench-pex-ci

# The plots' font (Debian fonts-dejavu-core, installed by scripts/deps.sh).
fonts:
	@test -f $(PLOT_FONT) || scripts/deps.sh
	@test -f $(PLOT_FONT) || { echo "fonts: $(PLOT_FONT) still missing" >&2; exit 1; }

bench: compiler fonts
	$(BIN) --build $(BUILD) bench --spec $(SPEC_TABLE) --full --mc-runs 40 --seed $(BENCH_SEED) --verify-seed

BENCH_SHORT = $(BIN) --build $(BUILD) bench --spec $(SPEC_TABLE) --mc-runs 40 --seed $(BENCH_SEED) --verify-seed
SCHEMATIC_FIGURES := $(REPORTS)/bitcell_schematic_figures.json

bench-short: compiler fonts
	$(BENCH_SHORT)

# The targets that only read the schematic figures depend on the file: a later
# CI stage reuses the run `make spec` made, and a lone `make bench-pex` still
# runs the short bench. (`make spec` always reruns it.)
$(SCHEMATIC_FIGURES): $(SPEC_TABLE) | compiler fonts
	$(BENCH_SHORT)

spec: bench-short
	$(BIN) --build $(BUILD) spec --spec $(SPEC_TABLE) --figures $(SCHEMATIC_FIGURES) --out $(REPORTS)/spec.json

yield: compiler fonts
	$(BIN) --build $(BUILD) bench --spec $(SPEC_TABLE) --mc-runs 1000 --seed $(BENCH_SEED) --tag yield
	$(BIN) --build $(BUILD) spec --spec $(SPEC_TABLE) --figures $(REPORTS)/bitcell_yield_figures.json --out $(REPORTS)/spec_yield.json

# Passes only if, at every seed of FAULT_SEEDS, the checker fails on a read
# SNM row with a measured figure below its limit (not on a figure that went
# missing). Only the Monte Carlo decks run: the read rows are decided there.
FAULT_SEEDS ?= 1 2 3
spec-fault: compiler fonts
	scripts/faults/cell_ratio_seeds.sh $(BIN) $(BUILD) $(SPEC_TABLE) "$(FAULT_SEEDS)"

# Passes only if the checker fails the bitline row with a measured figure
# below its limit (the corners not run fail as not measured and do not count).
BITLINE_FAULT := $(BUILD)/faults/bitline-no-access
bitline-fault: compiler fonts
	$(BIN) --build $(BITLINE_FAULT) bench --spec $(SPEC_TABLE) --no-mc --sections tt --plant-fault bitline-no-access
	@if $(BIN) --build $(BITLINE_FAULT) spec --spec $(SPEC_TABLE) --rows bitline_diff \
	    --figures $(BITLINE_FAULT)/reports/bitcell_fault_bitline_no_access_figures.json \
	    --out $(BITLINE_FAULT)/reports/spec.json > $(BITLINE_FAULT)/spec.log 2>&1; then \
	  cat $(BITLINE_FAULT)/spec.log; echo "bitline-fault: no access device PASSED the spec; the bitline row catches nothing" >&2; exit 1; fi
	@cat $(BITLINE_FAULT)/spec.log
	@sed '/^second methods:/,$$d' $(BITLINE_FAULT)/spec.log | grep -E '^bitline_diff .* FAIL ' | grep -v 'FAILED TO MEASURE' > /dev/null || \
	  { echo "bitline-fault: the spec failed, but not on a measured bitline figure" >&2; exit 1; }
	@echo "bitline-fault: bitline-no-access caught on:"; sed '/^second methods:/,$$d' $(BITLINE_FAULT)/spec.log | grep -E '^bitline_diff .* FAIL ' | grep -v 'FAILED TO MEASURE'

# A measurement, not a gate: prints the row at every corner with the load ten times over.
BITLINE_LOAD := $(BUILD)/faults/bitline-load-10x
bitline-load-fault: compiler fonts
	$(BIN) --build $(BITLINE_LOAD) bench --spec $(SPEC_TABLE) --no-mc --plant-fault bitline-load-10x
	-$(BIN) --build $(BITLINE_LOAD) spec --spec $(SPEC_TABLE) --rows bitline_diff \
	  --figures $(BITLINE_LOAD)/reports/bitcell_fault_bitline_load_10x_figures.json --out $(BITLINE_LOAD)/reports/spec.json

# The hook test: every corner row the schematic meets, the same cell read
# from a file must meet too, in the post-layout column.
NETLIST_ROWS := hold_snm,write_trip,bitline_diff,leakage
bench-netlist: $(SCHEMATIC_FIGURES)
	$(BIN) --build $(BUILD) netlist --cell bitcell --out $(BUILD)/netlist-hook
	$(BIN) --build $(BUILD)/netlist-hook bench --spec $(SPEC_TABLE) --no-mc --bitcell-netlist $(BUILD)/netlist-hook/attile_bitcell.spice
	$(BIN) --build $(BUILD) spec --spec $(SPEC_TABLE) --figures $(SCHEMATIC_FIGURES) \
	  --post-layout $(BUILD)/netlist-hook/reports/bitcell_netlist_figures.json --rows $(NETLIST_ROWS) \
	  --post-layout-must-pass --out $(REPORTS)/spec_with_netlist.json

# The extracted lone cell names its storage nodes q and qb (labels in the
# bitcell layout); the extracted C already holds the cell's own bitline wire,
# so the column bench takes it off the block's per-cell figure (--cell-caps).
PEX_STORAGE_NODES ?= q,qb
bench-pex: $(SCHEMATIC_FIGURES) pex-attile_bitcell
	$(BIN) --build $(BUILD)/pex-bench bench --spec $(SPEC_TABLE) --mc-runs 40 --seed $(BENCH_SEED) --bitcell-netlist $(BUILD)/pex/attile_bitcell_pex.spice \
	  --storage-nodes $(PEX_STORAGE_NODES) --cell-caps $(BUILD)/pex/attile_bitcell_caps.txt --tag pex
	$(BIN) --build $(BUILD) spec --spec $(SPEC_TABLE) --figures $(SCHEMATIC_FIGURES) \
	  --post-layout $(BUILD)/pex-bench/reports/bitcell_pex_figures.json --out $(REPORTS)/spec_post_layout.json

# The read SNM rows are the ones a layout moves most (device mismatch and the
# storage nodes' wiring); the corner rows on the extracted cell stay in bench-pex.
MC_ROWS := read_snm_tt,read_snm_ss_cold
bench-pex-ci: $(SCHEMATIC_FIGURES) pex-attile_bitcell
	$(BIN) --build $(BUILD)/pex-bench bench --spec $(SPEC_TABLE) --mc-runs 40 --seed $(BENCH_SEED) --mc-only \
	  --bitcell-netlist $(BUILD)/pex/attile_bitcell_pex.spice --storage-nodes $(PEX_STORAGE_NODES) --cell-caps $(BUILD)/pex/attile_bitcell_caps.txt --tag pex
	$(BIN) --build $(BUILD) spec --spec $(SPEC_TABLE) --figures $(SCHEMATIC_FIGURES) --rows $(MC_ROWS) --post-layout-must-pass \
	  --post-layout $(BUILD)/pex-bench/reports/bitcell_pex_figures.json --out $(REPORTS)/spec_post_layout.json

STAGES_LEAF += spec bench-pex-ci
