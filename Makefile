# attile-sram flow. Each target is one step a reader can repeat.
# Tools (ngspice, magic, netgen, klayout) and the PDK come from the machine;
# $PDK_ROOT defaults to /opt/pdk.

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
# Processes at once (ngspice runs, make -j): the cores this shell may use unless given.
export JOBS ?= $(shell nproc)
BUILD ?= build
BIN := target/release/attile-sram
CARGO ?= cargo

.PHONY: all compiler views probe test unit fixtures clean

# The main job on its embedded default, the 16x16 (mux 2) macro: its SPICE,
# GDS, LEF, Verilog and Liberty at the four standard corners (mk/macro.mk
# `macro-views`), the bitcell benches and specification table before and after
# extraction (mk/bench.mk `spec`, `bench-pex-ci`), and the datasheet from all of
# them (mk/views.mk); also the array block alone, the leaf bitcell's netlist and
# the single-device reference report. Each step runs after the one before.
all: compiler
	$(MAKE) compile macro-views views probe spec bench-pex-ci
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

# Each flow fragment in mk/ adds its own targets and appends its CI stages to TEST_STAGES.
TEST_STAGES :=
include $(sort $(wildcard mk/*.mk))

# Stages run in order with a timing line each (scripts/ci/stages.sh).
test:
	@scripts/ci/stages.sh "$(MAKE)" unit probe $(TEST_STAGES)

clean:
	rm -rf $(BUILD)
