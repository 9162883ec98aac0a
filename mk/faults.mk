# The planted faults (the original specification's and the flow's own), one table: the last CI stage.
#
#   make faults    each fault planted into $(BUILD)/faults (never into sources) and run
#                  through the check that must catch it; table in $(BUILD)/faults/table.txt
.PHONY: faults
faults: compiler
	scripts/faults/run.sh $(BUILD)

# The fault targets run here once, not also as stages of their own fragments.
STAGES_FAULTS += faults
