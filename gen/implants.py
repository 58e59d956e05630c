import sys

import klayout.db as db

layers = {"NSDM": (93, 44), "PSDM": (94, 20)}


def implant_regions(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"{path} has {len(top)} top cells")
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top[0].begin_shapes_rec(index))
        regions[name].merge()
    return regions, layout.dbu


# one line per merged implant polygon: layer x1 y1 x2 y2 in um
def boxes(path):
    regions, dbu = implant_regions(path)
    for name, region in regions.items():
        for polygon in region.each():
            box = polygon.bbox()
            print(name, *(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top)))
    return 0


# every hint box must lie wholly in its implant layer
def check(path, hint_path):
    regions, dbu = implant_regions(path)
    count = 0
    missing = 0
    with open(hint_path) as hints:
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
    return 1 if missing or count == 0 else 0


if len(sys.argv) == 3 and sys.argv[1] == "boxes":
    sys.exit(boxes(sys.argv[2]))
if len(sys.argv) == 4 and sys.argv[1] == "check":
    sys.exit(check(sys.argv[2], sys.argv[3]))
sys.exit("implants.py boxes GDS, or implants.py check GDS HINTS")
