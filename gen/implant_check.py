import sys

import klayout.db as db

layers = {"NSDM": (93, 44), "PSDM": (94, 20)}

if len(sys.argv) != 3:
    sys.exit("implant_check.py needs a GDS and a hint file")
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
if len(top) != 1:
    sys.exit(f"{sys.argv[1]} has {len(top)} top cells")
cell = top[0]
dbu = layout.dbu

regions = {}
for name, (layer, datatype) in layers.items():
    index = layout.find_layer(layer, datatype)
    regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    regions[name].merge()

# every hint box must lie wholly in its implant layer
count = 0
missing = 0
with open(sys.argv[2]) as hints:
    for line in hints:
        words = line.split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in layers:
            sys.exit(f"unparsed hint line: {line.rstrip()}")
        try:
            x1, y1, x2, y2 = (round(float(word) / dbu) for word in words[1:])
        except ValueError:
            sys.exit(f"unparsed hint line: {line.rstrip()}")
        count += 1
        uncovered = db.Region(db.Box(x1, y1, x2, y2)) - regions[words[0]]
        if not uncovered.is_empty():
            missing += 1
            print(f"{words[0]} hint {' '.join(words[1:])} is not covered: {uncovered.area() * dbu * dbu:.4f} um2")
print(f"{count} hint boxes, {missing} not covered")
sys.exit(1 if missing or count == 0 else 0)
