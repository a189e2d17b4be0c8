# Places the drawn blocks side by side in one GDS for a picture:
# klayout -zz -r layout/assemble.py -rd blocks="core feedback bias latch" -rd out=OUT.gds
import pya

names = globals().get("blocks", "core feedback bias latch").split()
out = globals().get("out", "build/layout/blocks.gds")
gap = 20.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
x = 0.0
for name in names:
    source = pya.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + gap

layout.write(out)
