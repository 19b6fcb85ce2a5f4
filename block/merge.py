import argparse
import sys
from pathlib import Path

import klayout.db as db


class MergeError(RuntimeError):
    pass


def read_def(def_path, lefs, map_file):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_file)
    # KLayout looks for a relative LEF path beside the DEF
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.produce_lef_pins = False
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def merge(def_path, lefs, gds_files, top, map_file):
    """The routed DEF with every placed cell replaced by its own layout."""
    layout = read_def(def_path, lefs, map_file)
    if layout.cell(top) is None:
        raise MergeError(f"{def_path} has no design {top}")
    placed = {layout.cell(instance.cell_index).name for instance in layout.cell(top).each_inst()}
    masters = {name for name in placed if not name.startswith("VIA_")}
    drawn = set()
    for path in gds_files:
        source = db.Layout()
        source.read(str(path))
        for cell in source.top_cells():
            target = layout.cell(cell.name)
            if target is None or cell.name not in masters:
                raise MergeError(f"{path}: {cell.name} is not placed in {def_path}")
            target.clear()
            target.copy_tree(cell)
            drawn.add(cell.name)
    missing = sorted(masters - drawn)
    if missing:
        raise MergeError(f"no layout for the placed cells {missing}")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.merge")
    parser.add_argument("def_path")
    parser.add_argument("out")
    parser.add_argument("--top", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        layout = merge(args.def_path, args.lef, args.gds, args.top, args.map)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    layout.write(str(args.out))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
