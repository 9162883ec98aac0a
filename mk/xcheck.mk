# Independent ngspice cross-check of the macro's Liberty (benches/xcheck/README.md). Not a CI stage.
#
#   make xcheck           the decks in benches/xcheck on XCHECK_NETLIST at XCHECK_CORNER, compared with
#                         XCHECK_LIB entry by entry: table in $(XCHECK_OUT)/xcheck.txt, values in
#                         $(XCHECK_OUT)/measured.json; fails on any failing or missing row
#   make xcheck-faults    no simulation: view faults planted in a copy of XCHECK_LIB, each must fail
#                         the compare on its own entry (needs make xcheck's measured.json)
#   make xcheck-test      the compare/parse logic's unit tests (seconds)
#
# The 8x8 netlist and Liberty come from `make liberty-ci`.

XCHECK_NETLIST ?= $(BUILD)/macro_ci/pex/attile_sram_8x8_m1_pex_c.spice
XCHECK_LIB ?= $(BUILD)/macro_ci/attile_sram_8x8_m1__tt_025C_1v80.lib
XCHECK_CORNER ?= tt_025C_1v80
XCHECK_OUT ?= $(BUILD)/xcheck

.PHONY: xcheck xcheck-faults xcheck-test

xcheck:
	python3 benches/xcheck/xcheck.py --netlist $(XCHECK_NETLIST) --lib $(XCHECK_LIB) --corner $(XCHECK_CORNER) --out $(XCHECK_OUT)

xcheck-faults:
	python3 benches/xcheck/xcheck.py --faults --lib $(XCHECK_LIB) --out $(XCHECK_OUT)

xcheck-test:
	python3 -m unittest discover -s benches/xcheck -p 'test_*.py'
