import argparse
import json
import sys
import time
from pathlib import Path

from aglay import cdl, devices, layers, layout, place, rules, template
from aglay import table as cell_table
from aglay.route import RouteError, Unsettled

ROOT = Path(__file__).resolve().parent.parent
EXACT = 2

FAILURES = (
    rules.RuleError, template.TemplateError, cdl.CdlError, place.PlaceError,
    devices.DeviceError, layout.LayoutError, RouteError, cell_table.TableError,
)


def ports(cell, entry):
    return cell_table.check_ports(cell.name, entry, cell.ports)


def metal2_pieces(gds, name):
    path = Path(gds)
    if not path.is_file():
        raise layout.LayoutError(f"layout not found: {path}")
    written, top = layers.open_cell(path, name)
    if top is None:
        raise layout.LayoutError(f"{path}: no cell {name}")
    return layers.region(written, top, "Metal2").merged().count()


def synthesise(cell, pins, entry, out, table, shape, gds):
    # candidates in rank order; one that cannot be placed or routed is dropped and the next tried
    bands = {"n": shape.n_active[1] - shape.n_active[0], "p": shape.p_active[1] - shape.p_active[0]}
    cell = place.fold(cell, bands, table.grid)

    # lengths off the grid or below Gat.a stop here, before Magic rounds them
    place.checked(cell, table, shape.site_width, table.grid)
    generated = devices.generate(cell, Path(out) / "cells" / cell.name / "devices")
    held = list(entry.get("inputs", []))
    found = list(place.candidates(cell, table, shape.site_width, table.grid, held))
    failures = (place.PlaceError, RouteError, layout.LayoutError)

    # negotiation on every candidate first, because the exact model takes minutes where it proves a dense
    # candidate infeasible; the candidates left in conflict then go to the exact model in rank order
    deferred = []

    def negotiated(placement):
        try:
            return layout.assemble(cell, placement, generated, shape, table, pins, gds, exact_model=False)
        except Unsettled:
            deferred.append(placement)
            raise

    # the error that last dropped each candidate, by its number in rank order
    dropped = {}

    def report(number, candidate, outcome, seconds, stage=""):
        if isinstance(outcome, Exception):
            dropped[number] = outcome
        print(candidate_line(cell.name, number, candidate, outcome, seconds, stage), flush=True)

    try:
        result, tried = place.choose(cell.name, found, negotiated, failures, report)
    except place.PlaceError:
        if not deferred:
            raise
        number = {id(placement): k for k, placement in enumerate(found, 1)}
        exact = lambda placement: layout.assemble(cell, placement, generated, shape, table, pins, gds)
        again = lambda tried, candidate, outcome, seconds: report(
            number[id(candidate)], candidate, outcome, seconds, "exact model")

        # an undecided model of a large cell takes minutes, so only the best few conflicting candidates get one
        for placement in deferred[EXACT:]:
            print(f"{cell.name}: candidate {number[id(placement)]} (order {placement.order}): no exact model, "
                  f"only the first {EXACT} candidates in conflict get one", flush=True)
        try:
            result, more = place.choose(cell.name, deferred[:EXACT], exact, failures, again)
        except place.PlaceError:
            # the second pass sees only the candidates in conflict, and the best may have failed before it
            raise place.exhausted(dropped[min(dropped)], len(found))
        tried = len(found) + more
    result.candidates = tried
    return result


def candidate_line(name, number, candidate, outcome, seconds, stage=""):
    # one line a candidate: order, pad variant, outcome, seconds, router effort
    where = f"order {candidate.order}" + (f", {candidate.variant} pads" if candidate.variant else "")
    where += f", {stage}" if stage else ""
    if isinstance(candidate, place.PlaceError):
        return f"{name}: candidate {number} ({where}): not placed, {outcome}"
    where += f", {candidate.sites} sites"
    if isinstance(outcome, Exception):
        effort = getattr(outcome, "effort", "")
        effort = f" ({effort})" if effort else ""
        return f"{name}: candidate {number} ({where}): failed in {seconds:.2f} s{effort}, {outcome}"
    return f"{name}: candidate {number} ({where}): built in {seconds:.2f} s, {outcome.effort()}"


def build(name, out, table, shape, entries, folder=None):
    start = time.monotonic()
    if folder is None:
        if name not in entries:
            raise layout.LayoutError(f"{name} is not in cells/library.toml")
        entry = entries[name]
        cell = cdl.read(ROOT / "cells" / f"{name}.cdl")
    else:
        cell = cdl.read(Path(folder) / f"{name}.cdl")
        if cell.name != name:
            raise layout.LayoutError(f"{folder}/{name}.cdl holds {cell.name}, not {name}")
        entry = cell_table.from_pininfo(cell)
    gds = Path(out) / "gds" / f"{name}.gds"
    pins = ports(cell, entry)
    if entry["kind"] == "tap":
        result = layout.tap(cell, shape, table, gds)
    elif entry["kind"] == "fill":
        result = layout.spacer(cell, int(entry["sites"]), shape, table, gds)
    else:
        result = synthesise(cell, pins, entry, out, table, shape, gds)
    problems = template.fits(gds, name, shape, table)
    problems += template.pin_access(gds, name, [p for p in pins if p not in layout.POWER], shape, table)
    if problems:
        raise template.TemplateError("\n".join(problems))
    width = result.width / 1000
    record = {
        "cell": name,
        "devices": len(cell.devices),
        "width_um": width,
        "sites": round(width / shape.site_width),
        "router": getattr(result, "router", None),
        "iterations": getattr(result, "iterations", None),
        "wire_um": getattr(result, "wire", {}),
        "metal2_shapes": metal2_pieces(gds, name),
        "candidates": getattr(result, "candidates", None),
        "seconds": round(time.monotonic() - start, 1),
    }
    figures = [f"{width:g} um wide ({record['sites']} sites)"]
    if record["router"] is not None:
        figures.append(f"router {record['router']} after {record['iterations']} iterations")
        figures.append("wire " + ", ".join(f"{layer} {length:g} um" for layer, length in record["wire_um"].items()))
    figures += [f"Metal2 shapes {record['metal2_shapes']}", f"{record['seconds']:.1f} s"]
    print(f"{name}: " + ", ".join(figures))
    summary = Path(out) / "cells" / name / "build.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(record, indent=1) + "\n")
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aglay.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cdl", help="read CELL.cdl from this folder, pins from its .PININFO, instead of cells/")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        table = rules.load()
        shape = template.load()
        template.check(shape, table)
        entries = cell_table.read()
        for name in args.cells:
            build(name, args.out, table, shape, entries, args.cdl)
        table.write_json(Path(args.out) / "rules.json")
    except FAILURES as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
