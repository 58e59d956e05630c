import argparse
import os
import sys

import klayout.db as db


def fail(message):
    print(f"merge_gds: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    for path in [args.def_file, args.map] + args.lef + args.gds:
        if not os.path.isfile(path):
            fail(f"missing file {path}")

    # the reader resolves LEF paths against the DEF's folder
    config = db.LEFDEFReaderConfiguration()
    config.map_file = os.path.abspath(args.map)
    config.lef_files = [os.path.abspath(path) for path in args.lef]
    config.read_lef_with_def = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    try:
        layout.read(args.def_file, options)
    except RuntimeError as error:
        fail(f"cannot read {args.def_file}: {error}")
    top = layout.cell(args.top)
    if top is None:
        fail(f"{args.def_file} has no design {args.top}")

    # empty the cells that the reader drew from LEF, and keep its vias
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    for path in args.gds:
        try:
            layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged_top = merged.create_cell(args.top)
    merged_top.copy_tree(top)

    missing = sorted(cell.name for cell in merged.each_cell()
                     if cell.is_empty() and cell.cell_index() != merged_top.cell_index())
    if missing:
        fail(f"no GDS for cell {', '.join(missing)}")

    merged.write(args.out)


if __name__ == "__main__":
    main()
