# Arrays from the tiler and the transistor-level pattern test.
#
#   make compile ROWS=16 COLS=16 MUX=2     netlist into $(BUILD)/array
#   make pattern                           8x8 (mux 2) and 16x16 (mux 4), tt/ss/ff, flat and bounce
#   make pattern-ci                        CI form: 8x8 at tt/ss/ff flat and bounce, 16x16 short at tt
#                                          (side by side; the planted faults run in the CI stage `faults`)
#   make pattern-faults                    each planted fault must fail the test for its own reason
#   make perf                              compile time and peak memory, 8x8 to 64x64
#
# Corners: tt 27 C 1.8 V; ss -40 C 1.62 V (weakest write); ff 125 C 1.98 V (strongest disturb).

ROWS ?= 16
COLS ?= 16
MUX ?= 2
PATTERN_CORNERS := --corner tt --corner ss:-40:1.62 --corner ff:125:1.98
PATTERN := $(BIN) --build $(BUILD) pattern

.PHONY: compile pattern pattern-ci pattern-faults perf

compile: compiler
	$(BIN) --build $(BUILD) compile --rows $(ROWS) --cols $(COLS) --mux $(MUX) --out $(BUILD)/array

pattern: compiler
	$(PATTERN) --rows 8 --cols 8 --mux 2 $(PATTERN_CORNERS) --bounce
	$(PATTERN) --rows 16 --cols 16 --mux 4 $(PATTERN_CORNERS) --bounce

# The two runs share JOBS (scripts/pattern/parallel.sh); each runs its corners in parallel.
pattern-ci: compiler
	scripts/pattern/parallel.sh \
	  "$(PATTERN) --rows 8 --cols 8 --mux 2 $(PATTERN_CORNERS) --bounce" \
	  "$(PATTERN) --rows 16 --cols 16 --mux 4 --short --corner tt --bounce"

pattern-faults: compiler
	scripts/pattern/faults.sh $(BIN) $(BUILD)

perf: compiler
	scripts/pattern/perf.sh $(BIN) $(BUILD)/perf

STAGES_ARRAY += pattern-ci
