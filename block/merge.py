"""Block GDS from DEF."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


def read_def(path, lefs, layer_map):
    """Read a routed DEF over its LEF, with the kit's layer map."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(str(path), options)
    return layout


def merge(def_path, lefs, gds_files, layer_map, top):
    """Return the block's layout, with every slice's abstract replaced by its GDS."""
    layout = read_def(def_path, lefs, layer_map)
    block = layout.cell(top)
    if block is None:
        raise SystemExit(f"merge: {def_path} has no design {top}")
    print(f"read {def_path}: {len(list(block.each_inst()))} instances")

    # Replace each abstract by its slice
    # Every slice's GDS holds kit PCells with the same names and other sizes, so
    # each is copied under new names instead of being read into one layout.
    used = {layout.cell(index).name for index in block.called_cells()}
    for path in gds_files:
        source = db.Layout()
        source.read(str(path))
        slice_top = source.top_cell()
        if slice_top.name not in used:
            print(f"{slice_top.name}: not placed")
            continue
        target = layout.cell(slice_top.name)
        target.clear()
        target.copy_tree(slice_top)
        print(f"{slice_top.name}: replaced from {path}")

    # Every placed slice must have come from a GDS
    missing = [name for name in sorted(used) if name.startswith("cml_") and layout.cell(name).is_empty()]
    if missing:
        raise SystemExit(f"merge: no GDS for {', '.join(missing)}")

    # Keep the block's tree alone
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(block)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    layer_map = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
    for path in [args.def_path, layer_map, *args.lef, *args.gds]:
        if not Path(path).is_file():
            sys.exit(f"merge: no file {path}")

    layout = merge(args.def_path, args.lef, args.gds, layer_map, args.top)
    layout.write(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
