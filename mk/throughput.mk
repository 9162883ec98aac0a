# Throughput benchmarks: wall times on a clean clone of HEAD (the committed
# tree, not the work tree), pinned to BENCH_CORES. Benchmarks, not tests:
# nothing fails on a time (docs/ci-time.md, docs/macro.md).
#
#   make bench-main    the main job step by step ($(MAIN_STEPS)), then the
#                      cross-check of its tt Liberty: $(BUILD)/reports/bench_main.txt
#   make bench-ci      .ci/run as CI runs it (CI=true, empty HOME): its stage table
#                      in $(BUILD)/reports/bench_ci.txt
#   make bench-main-xcheck   (run by bench-main in the clone) make xcheck on the main
#                      job's post-layout netlist and tt Liberty

BENCH_CORES ?= 0,1

.PHONY: bench-main bench-ci bench-main-xcheck print-main-steps

bench-main:
	scripts/bench/throughput.sh main $(BENCH_CORES) $(BUILD)/reports

bench-ci:
	scripts/bench/throughput.sh ci $(BENCH_CORES) $(BUILD)/reports

bench-main-xcheck:
	$(MAKE) --no-print-directory xcheck XCHECK_NETLIST=$(MACRO_PEX_NETLIST) \
	  XCHECK_LIB=$(MACRO_VIEWS_DIR)/$(MACRO_VIEWS_NAME)__tt_025C_1v80.lib XCHECK_OUT=$(BUILD)/xcheck-main

print-main-steps:
	@echo $(MAIN_STEPS)
