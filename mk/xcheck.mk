# Independent ngspice cross-check of the macro's Liberty (benches/xcheck/README.md).
#
#   make xcheck           the decks in benches/xcheck on XCHECK_NETLIST at XCHECK_CORNER, compared with
#                         XCHECK_LIB entry by entry: table in $(XCHECK_OUT)/xcheck.txt, values in
#                         $(XCHECK_OUT)/measured.json; fails on any failing or missing row
#   make xcheck-faults    no simulation: view faults planted in a copy of XCHECK_LIB, each must fail
#                         the compare on its own entry (needs make xcheck's measured.json)
#   make xcheck-test      the compare/parse logic's unit tests (seconds)
#   make xcheck-ci        CI stage: the three on the 8x8 tt post-layout Liberty of the macro-ci stage
#
# The 8x8 netlist and Liberty come from `make liberty-ci` (run first when they are missing). Any other
# macro the compiler writes may be named instead: the decks take its cell name and its address and data
# widths from the netlist's top .subckt (within the limits of benches/xcheck/README.md).

XCHECK_NETLIST ?= $(BUILD)/macro_ci/pex/attile_sram_8x8_m1_pex_c.spice
XCHECK_LIB ?= $(BUILD)/macro_ci/attile_sram_8x8_m1__tt_025C_1v80.lib
XCHECK_CORNER ?= tt_025C_1v80
XCHECK_OUT ?= $(BUILD)/xcheck

.PHONY: xcheck xcheck-faults xcheck-test xcheck-ci

LIBERTY_CI_FILES := $(BUILD)/macro_ci/pex/attile_sram_8x8_m1_pex_c.spice $(BUILD)/macro_ci/attile_sram_8x8_m1__tt_025C_1v80.lib
$(LIBERTY_CI_FILES):
	$(MAKE) --no-print-directory liberty-ci

xcheck: $(XCHECK_NETLIST) $(XCHECK_LIB)
	python3 benches/xcheck/xcheck.py --netlist $(XCHECK_NETLIST) --lib $(XCHECK_LIB) --corner $(XCHECK_CORNER) --out $(XCHECK_OUT)

$(XCHECK_OUT)/measured.json:
	$(MAKE) --no-print-directory xcheck

xcheck-faults: $(XCHECK_OUT)/measured.json
	python3 benches/xcheck/xcheck.py --faults --lib $(XCHECK_LIB) --out $(XCHECK_OUT)

xcheck-test:
	python3 -m unittest discover -s benches/xcheck -p 'test_*.py'

xcheck-ci: xcheck-test
	$(MAKE) --no-print-directory xcheck
	$(MAKE) --no-print-directory xcheck-faults

STAGES_MACRO += xcheck-ci
