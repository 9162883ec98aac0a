# Abutment check input: one row of generated logic cells side by side, every
# other one mirrored (MY), so each pair of neighbours meets R0|MY or MY|R0 and
# the same cell meets itself. The row is one GDS for the DRC deck.
# usage: klayout -b -r scripts/logic/row.py -rd gds_dir=DIR -rd cells="attile_a attile_b ..." \
#          -rd top=NAME -rd output=ROW.gds
import sys
import pya

gds_dir, top, output = globals()["gds_dir"], globals()["top"], globals()["output"]
names = globals()["cells"].split()
if len(names) < 2:
    print("row.py: give at least two cells")
    sys.exit(2)

ly = pya.Layout()
for n in dict.fromkeys(names):
    ly.read(f"{gds_dir}/{n}.gds")
row = ly.create_cell(top)
x = 0
heights = set()
for k, n in enumerate(names):
    c = ly.cell(n)
    if c is None:
        print(f"row.py: {n} not in {gds_dir}/{n}.gds")
        sys.exit(2)
    # The abutment box is the cell's prBoundary (235/4).
    box = c.bbox_per_layer(ly.layer(235, 4))
    if box.empty() or box.left != 0 or box.bottom != 0:
        print(f"row.py: {n} has no prBoundary at the origin")
        sys.exit(2)
    heights.add(box.height())
    if k % 2:
        row.insert(pya.CellInstArray(c.cell_index(), pya.Trans(pya.Trans.M90, x + box.width(), 0)))
    else:
        row.insert(pya.CellInstArray(c.cell_index(), pya.Trans(x, 0)))
    x += box.width()
if len(heights) != 1:
    print(f"row.py: cells of different heights {sorted(heights)}")
    sys.exit(1)
ly.write(output)
print(f"row.py: wrote {output}: {len(names)} cells, {x * ly.dbu:.3f} x {heights.pop() * ly.dbu:.3f} um")
