# attile-sram flow. Each target is one step a reader can repeat.
# Tools (ngspice, magic, netgen, klayout) and the PDK come from the machine;
# $PDK_ROOT defaults to /opt/pdk.

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
# cargo here is a rustup proxy: with an empty HOME it finds no toolchain
# unless RUSTUP_HOME points at the machine's (shared/toolchain-notes.md).
ifeq ($(RUSTUP_HOME)$(wildcard $(HOME)/.rustup),)
export RUSTUP_HOME := /root/.rustup
endif
# Processes at once (ngspice runs, make -j): the cores this shell may use unless given.
export JOBS ?= $(shell nproc)
BUILD ?= build
BIN := target/release/attile-sram
CARGO ?= cargo

.PHONY: all datasheet-main compiler views probe test unit fixtures deps unmet release clean

# The main job on its embedded default, the 16x16 (mux 2) macro: its SPICE,
# GDS, LEF, Verilog and Liberty at the four standard corners (mk/macro.mk
# `macro-views`), the bitcell benches and specification table before and after
# extraction (mk/bench.mk `spec`, `bench-pex-ci`), and the datasheet from all of
# them (mk/views.mk); also the array block alone, the leaf bitcell's netlist and
# the single-device reference report. Each step runs after the one before.
# `make bench-main` (mk/throughput.mk) times these steps one by one.
MAIN_STEPS := compiler compile macro-views views probe spec bench-pex-ci datasheet-main
all:
	$(MAKE) $(MAIN_STEPS)

datasheet-main:
	$(MAKE) datasheet DATASHEET_FLAGS=--require-all

compiler:
	$(CARGO) build --release --locked

$(BIN): compiler

views: compiler
	$(BIN) --build $(BUILD) netlist --cell bitcell --out $(BUILD)/views

# Single-device reference bench against the course currents.
probe: compiler
	$(BIN) --build $(BUILD) probe

# Re-take the reference lines from the course seed (committed output in tests/fixtures/).
fixtures:
	scripts/fixtures.sh ../shared/seeds

unit: compiler
	$(CARGO) test --release --locked --workspace

# The machine's tools checked, the Debian packages the flow uses installed
# (CI runs this first; a fresh machine needs it once).
deps:
	scripts/deps.sh

# CI stages in level order: unit and netlist, leaf cells, arrays, macro,
# faults. Each flow fragment in mk/ adds its own targets and appends its
# stages to the level they belong to.
STAGES_UNIT := unit probe
STAGES_LEAF :=
STAGES_ARRAY :=
STAGES_MACRO :=
STAGES_FAULTS :=
include $(sort $(wildcard mk/*.mk))
TEST_STAGES = $(STAGES_UNIT) $(STAGES_LEAF) $(STAGES_ARRAY) $(STAGES_MACRO) $(STAGES_FAULTS)

# Stages run in order with a timing line each (scripts/ci/stages.sh).
test:
	@scripts/ci/stages.sh "$(MAKE)" $(TEST_STAGES)

# The unmet list (spec/unmet.toml and the goal rows this build's checker
# found unmet) under its fixed heading; CI prints it after every run.
unmet: compiler
	@$(BIN) --build $(BUILD) unmet

# A release is refused while the unmet list holds a row; otherwise the main
# job's views and datasheet are packed into $(BUILD)/release.
release: compiler
	$(BIN) --build $(BUILD) unmet --require-empty
	$(MAKE) all
	scripts/release.sh $(BIN) $(BUILD)

clean:
	rm -rf $(BUILD)
