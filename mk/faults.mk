# The planted faults of the original specification, one table.
#
#   make faults    each fault planted into $(BUILD)/faults (never into sources) and run
#                  through the check that must catch it; table in $(BUILD)/faults/table.txt
.PHONY: faults
faults: compiler
	scripts/faults/run.sh $(BUILD)

# The fault targets run here once, not also as stages of their own fragments.
TEST_STAGES += faults
