# KLayout batch script: copy a GDS, dropping the well and substrate labels and
# pin shapes (nwell 64/5 64/16, pwell/substrate 64/59 122/16) of every cell
# except the top cell.
#   klayout -b -r strip_well_labels.py -rd input=IN.gds -rd output=OUT.gds -rd top=CELL
# Why: a leaf cell without taps must label its wells with its supply names so
# that it can be extracted alone, and Magic then joins every same-named port
# of that cell. Inside a block that would tie each well to its supply by name
# and hide a missing tap; with the labels gone the block's wells reach vdd and
# vss only through the tap cells actually drawn.
import klayout.db as db

WELL_LABEL_LAYERS = [(64, 5), (64, 16), (64, 59), (122, 16)]

layout = db.Layout()
layout.read(input)
top_cell = layout.cell(top)
if top_cell is None:
    raise SystemExit(f"strip_well_labels.py: no cell {top} in {input}")
removed = 0
for cell in layout.each_cell():
    if cell.cell_index() == top_cell.cell_index():
        continue
    for layer, datatype in WELL_LABEL_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            removed += cell.shapes(index).size()
            cell.shapes(index).clear()
layout.write(output)
print(f"strip_well_labels.py: {removed} well/substrate label or pin shapes removed below {top}")
