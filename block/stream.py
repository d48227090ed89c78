import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# geometry statements of a DEF, not TRACKS or GCELLGRID
SHAPE_LAYER = re.compile(r"(?:[-+] LAYER|\b(?:ROUTED|FIXED|COVER|NEW)|\+ RECT|\+ POLYGON)\s+([A-Za-z]\w*)")
VIA_LAYERS = re.compile(r"\+ LAYERS\s+(\S+)\s+(\S+)\s+(\S+)")


class StreamError(Exception):
    pass


def require(path, what):
    if not path.is_file():
        raise StreamError(f"{what} {path} not found")


def load_cells(paths):
    cells = {}
    for path in paths:
        require(path, "cell GDS")
        name = path.stem
        if name in cells:
            raise StreamError(f"cell {name} is given twice")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise StreamError(f"reading {path} failed: {error}") from None
        if layout.cell(name) is None:
            raise StreamError(f"{path} holds no cell named {name}")
        cells[name] = layout
    return cells


def unmapped_layers(def_path, map_path):
    mapped = set()
    for line in map_path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            mapped.add(words[0])

    text = def_path.read_text()
    used = set(SHAPE_LAYER.findall(text))
    for triple in VIA_LAYERS.findall(text):
        used.update(triple)
    return sorted(used - mapped)


def read_def(def_path, lef_paths, map_path, cells):
    config = db.LEFDEFReaderConfiguration()
    config.paths_relative_to_cwd = True
    config.read_lef_with_def = False
    config.lef_files = [str(path) for path in lef_paths]
    # with a map file the reader ignores its own produce and datatype settings, so the kit map
    # alone decides that pins land on drawing and pin datatypes, labels on datatype 25 and the die area on 189/4
    config.map_file = str(map_path)

    # macro cells come from the cell GDS only, never from LEF geometry
    config.macro_resolution_mode = 2
    config.macro_layouts = list(cells.values())
    config.produce_lef_pins = False
    config.produce_lef_labels = False
    config.produce_obstructions = False

    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise StreamError(f"reading {def_path} failed: {error}") from None
    return layout


def stream(def_path, lef_paths, gds_paths, map_path, out_path):
    require(def_path, "DEF")
    for path in lef_paths:
        require(path, "LEF")
    require(map_path, "layer map")
    cells = load_cells(gds_paths)

    unmapped = unmapped_layers(def_path, map_path)
    if unmapped:
        raise StreamError(f"{def_path} uses layers the map does not stream: {' '.join(unmapped)}")

    layout = read_def(def_path, lef_paths, map_path, cells)

    # the reader leaves an empty ghost cell for every master it found no GDS for
    missing = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if missing:
        raise StreamError(f"no cell GDS given for DEF masters: {' '.join(missing)}")

    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise StreamError(f"expected one top cell, got {len(tops)}: {' '.join(tops)}")

    # write beside the target and rename, so a crash never leaves half a GDS
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_name(out_path.name + ".part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(str(partial), options)
    except RuntimeError as error:
        partial.unlink(missing_ok=True)
        raise StreamError(f"writing {out_path} failed: {error}") from None
    partial.replace(out_path)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream a placed and routed DEF to GDS with the cell layouts.")
    parser.add_argument("--def", dest="def_path", type=Path, required=True)
    parser.add_argument("--lef", type=Path, action="append", required=True, help="technology LEF first, repeatable")
    parser.add_argument("--gds", type=Path, action="append", required=True, help="one cell per file, named as the file")
    parser.add_argument("--map", type=Path, required=True, help="LEF/DEF layer map of the kit")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    # drop the previous stream first, so a failed run cannot leave a stale GDS for the next step
    args.out.unlink(missing_ok=True)

    try:
        layout = stream(args.def_path, args.lef, args.gds, args.map, args.out)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1

    top = layout.top_cell()
    names = {path.stem for path in args.gds}
    placed = sum(1 for instance in top.each_inst() if instance.cell.name in names)
    print(f"stream: wrote {args.out}, top cell {top.name} with {placed} placed cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
