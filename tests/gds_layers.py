import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
if len(top) != 1:
    sys.exit(f"{sys.argv[1]} has {len(top)} top cells")
cell = top[0]

# one line per merged polygon: layer x1 y1 x2 y2 in um
for name in sys.argv[2:]:
    layer, datatype = (int(part) for part in name.split("/"))
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    for polygon in region.each():
        box = polygon.bbox()
        print(name, *(f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top)))
