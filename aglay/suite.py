import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from aglay import cdl, lef, table, template

ROOT = Path(__file__).resolve().parent.parent
TAP = "aglay_tap"
CHECKS = ("drc", "lvs", "abutment")
ACCEPTED = ("PASS", "OPEN", "PARTIAL")
STATUSES = ("pass", "fail", "error")
BUILD_KEYS = ("cell", "devices", "width_um", "sites", "router", "iterations", "wire_um", "metal2_shapes", "seconds")


class SuiteError(Exception):
    pass


@dataclass
class Build:
    cell: str
    devices: int
    status: str
    seconds: float
    error: str = ""
    record: dict = field(default_factory=dict)
    candidates: list = field(default_factory=list)


@dataclass(frozen=True)
class Kit:
    cell: str
    width: float


def kit_widths(path, names):
    """Widths in um of the named macros of a LEF, from the outline of each macro's SIZE."""
    path = Path(path)
    if not path.is_file():
        raise SuiteError(f"kit LEF not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SuiteError(f"cannot read the kit LEF {path}: {error}") from None
    outlines = [index for index in layout.layer_indexes() if layout.get_info(index).name == "OUTLINE"]
    widths = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise SuiteError(f"the kit LEF {path} has no macro {name}")
        box = db.Box()
        for index in outlines:
            box += cell.bbox(index)
        if box.empty() or box.width() <= 0:
            raise SuiteError(f"macro {name} of {path} has no SIZE")
        widths[name] = round(box.width() * layout.dbu, 3)
    return widths


def read_kit(path, cells):
    """The kit cell of the same function for every netlist, with its width."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SuiteError(f"cannot read the kit table {path}: {getattr(error, 'strerror', None) or error}") from None
    lef_path, names = data.get("lef"), data.get("cells")
    if not isinstance(lef_path, str) or not isinstance(names, dict):
        raise SuiteError(f"{path} needs lef, the kit's LEF, and a [cells] table")
    wrong = [cell for cell, name in names.items() if not isinstance(name, str) or not name]
    if wrong:
        raise SuiteError(f"{path}: the kit cell of {', '.join(wrong)} is not a name")
    missing = [cell for cell in cells if cell not in names]
    if missing:
        raise SuiteError(f"{path} names no kit cell for {', '.join(missing)}")
    stray = [cell for cell in names if cell not in cells]
    if stray:
        raise SuiteError(f"{path} names {', '.join(stray)}, which has no netlist")
    lef_path = Path(os.path.expandvars(lef_path))
    widths = kit_widths(lef_path if lef_path.is_absolute() else ROOT / lef_path, sorted(set(names.values())))
    return {cell: Kit(names[cell], widths[names[cell]]) for cell in cells}


def classify(returncode, stderr):
    if "Traceback (most recent call last)" in stderr:
        lines = [line for line in stderr.splitlines() if line.strip()]
        return "crash", f"traceback: {lines[-1].strip()}"
    if returncode == 0:
        return "built", ""
    if returncode == 1:
        for line in stderr.splitlines():
            if line.startswith("build: "):
                return "miss", line[len("build: "):].strip()
        return "crash", "exit 1 with no 'build:' line on stderr"
    if returncode < 0:
        return "crash", f"killed by signal {-returncode}"
    return "crash", f"exit {returncode}: {stderr.strip().splitlines()[-1] if stderr.strip() else 'no message'}"


def read_record(path, cell):
    try:
        record = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError:
        raise SuiteError(f"{cell}: build exited 0 but {path} is missing") from None
    except json.JSONDecodeError as error:
        raise SuiteError(f"{cell}: {path} is not JSON ({error})") from None
    missing = [key for key in BUILD_KEYS if not isinstance(record, dict) or key not in record]
    if missing:
        raise SuiteError(f"{cell}: {path} lacks {', '.join(missing)}")
    if record["cell"] != cell:
        raise SuiteError(f"{cell}: {path} is the record of {record['cell']}")
    return record


def build_cell(cell, folder, out, devices, run=subprocess.run):
    command = [sys.executable, "-m", "aglay.build", "--out", str(out)]
    if folder is not None:
        command += ["--cdl", str(folder)]
    command.append(cell)
    start = time.monotonic()
    done = run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = round(time.monotonic() - start, 1)
    log = Path(out) / "cells" / cell / "build.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    status, error = classify(done.returncode, done.stderr)
    candidates = [line for line in done.stdout.splitlines() if line.startswith(f"{cell}: candidate ")]
    if status != "built":
        # a build that stops after writing its GDS leaves no layout for signoff to judge
        (Path(out) / "gds" / f"{cell}.gds").unlink(missing_ok=True)
        return Build(cell, devices, status, seconds, error, candidates=candidates)
    gds = Path(out) / "gds" / f"{cell}.gds"
    if not gds.is_file():
        return Build(cell, devices, "crash", seconds, f"build exited 0 but wrote no {gds}", candidates=candidates)
    try:
        record = read_record(Path(out) / "cells" / cell / "build.json", cell)
    except SuiteError as problem:
        return Build(cell, devices, "crash", seconds, str(problem), candidates=candidates)
    return Build(cell, devices, "built", seconds, record=record, candidates=candidates)


def clear(out, cells):
    out = Path(out)
    for cell in cells:
        (out / "gds" / f"{cell}.gds").unlink(missing_ok=True)
        (out / "cells" / cell / "build.json").unlink(missing_ok=True)
    for path in (out / "lef" / "suite.lef", out / "suite.md"):
        path.unlink(missing_ok=True)


def write_lef(builds, folder, out, shape):
    """LEF of every built cell and the tap; a cell whose macro cannot be written becomes a miss."""
    entries = {TAP: table.read()[TAP]}
    for build in builds:
        if build.status != "built":
            continue
        entry = table.from_pininfo(cdl.read(Path(folder) / f"{build.cell}.cdl"))
        try:
            lef.macro(Path(out) / "gds" / f"{build.cell}.gds", build.cell, entry, shape)
        except lef.LefError as error:
            build.status, build.error = "miss", f"lef: {error}"
            (Path(out) / "gds" / f"{build.cell}.gds").unlink(missing_ok=True)
            continue
        entries[build.cell] = entry
    return lef.write(list(entries), Path(out) / "gds", entries, Path(out) / "lef" / "suite.lef", shape)


def report_path(config):
    config = Path(config)
    try:
        data = tomllib.loads((ROOT / config).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SuiteError(f"cannot read {config}: {error}") from None
    name = data.get("name", config.stem)
    for key, value in data.get("vars", {}).items():
        name = name.replace(f"${key}", str(value))
    return ROOT / "build" / "signoff" / name / "report.json"


def verdict(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise SuiteError("signoff printed nothing")
    match = re.match(r"SIGNOFF (\w+)", lines[-1])
    if not match:
        raise SuiteError(f"signoff ended without a verdict: {lines[-1]}")
    if match.group(1) not in ACCEPTED:
        raise SuiteError(f"signoff ended in {lines[-1]}")
    return match.group(1)


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except OSError:
        raise SuiteError(f"no signoff report at {path}") from None
    except json.JSONDecodeError as error:
        raise SuiteError(f"{path} is not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise SuiteError(f"{path} has no checks")
    for check in CHECKS:
        items = checks[check].get("items") if isinstance(checks.get(check), dict) else None
        if not isinstance(items, list):
            raise SuiteError(f"{path} has no items for {check}")
        for item in items:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                raise SuiteError(f"{path}: an item of {check} lacks its name, status or text: {item}")
            if item["status"] not in STATUSES:
                raise SuiteError(f"{path}: item {check}:{item['name']} has status {item['status']}")
    return report


def describe(item, cell):
    name = item["name"].removeprefix(cell + "/")
    return f"fail: {item['text']}" if name == cell else f"fail: {name}: {item['text']}"


def judge(report, cell, cells):
    result = {}
    for check in CHECKS:
        items = report["checks"][check]["items"]
        own = [item for item in items if item["name"] == cell or item["name"].startswith(cell + "/")]
        if own:
            failing = [item for item in own if item["status"] != "pass"]
            result[check] = describe(failing[0], cell) if failing else "pass"
        elif check == "abutment":
            # a row item names only the first pairs of each rule, so a failing one that leaves this
            # cell out has not cleared it: the cell is undecided, which is a miss
            rows = [item for item in items if item["name"].split("/")[0] not in cells]
            if not rows:
                raise SuiteError(f"abutment has neither an item of {cell} nor a row item")
            named = re.compile(rf"(?<!\w){re.escape(cell)}(?!\w)")
            failing = [item for item in rows if item["status"] != "pass"]
            blamed = [item for item in failing if named.search(item["text"])]
            if blamed:
                result[check] = describe(blamed[0], cell)
            elif failing:
                result[check] = f"undecided: {failing[0]['name']}: {failing[0]['text']}"
            else:
                result[check] = "pass"
        else:
            raise SuiteError(f"{check} has no item of {cell}")
    return result


def cell_text(value):
    return "-" if value is None or value == "" else str(value).replace("|", "\\|").replace("\n", " ")


def width_total(builds, kit):
    built = [build for build in builds if build.status == "built"]
    own = sum(build.record["width_um"] for build in built)
    theirs = sum(kit[build.cell].width for build in built)
    ratio = f" ({own / theirs:.0%})" if theirs else ""
    return (f"width of the {len(built)} built cells {own:.2f} um against {theirs:.2f} um of their kit cells{ratio}, "
            f"{len(builds) - len(built)} not built")


def table_lines(builds, results, kit, site_width):
    lines = [
        "| cell | devices | sites | width (um) | kit cell | kit sites | kit width (um) | router | iterations "
        "| Metal2 shapes | drc | lvs | abutment | build (s) | build error |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for build in builds:
        record = build.record if build.status == "built" else {}
        checks = results.get(build.cell, {})
        theirs = kit[build.cell]
        width = record.get("width_um")
        row = [
            build.cell, build.devices, record.get("sites"), None if width is None else f"{width:.2f}",
            theirs.cell, round(theirs.width / site_width), f"{theirs.width:.2f}", record.get("router"),
            record.get("iterations"), record.get("metal2_shapes"), checks.get("drc"), checks.get("lvs"),
            checks.get("abutment"), f"{build.seconds:.1f}", build.error,
        ]
        lines.append("| " + " | ".join(cell_text(value) for value in row) + " |")
    clean = sum(1 for build in builds if all(results.get(build.cell, {}).get(check) == "pass" for check in CHECKS))
    lines += ["", width_total(builds, kit), f"{clean} of {len(builds)} cells clean in drc, lvs and abutment"]
    return lines


def run_signoff(config, log, run=subprocess.run):
    """The report, and the verdict's problem if signoff did not end in PASS, OPEN or PARTIAL."""
    report = report_path(config)
    report.unlink(missing_ok=True)
    command = ["signoff", "run", str(config), "--only", ",".join(CHECKS)]
    try:
        done = run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SuiteError(f"cannot start signoff: {error}") from None
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(done.stdout)
    problem = ""
    try:
        word = verdict(done.stdout)
        if done.returncode != 0:
            problem = f"signoff ended in SIGNOFF {word} with exit {done.returncode}"
    except SuiteError as error:
        problem = str(error)
    return read_report(report), problem


def main(argv=None, run=subprocess.run):
    parser = argparse.ArgumentParser(prog="python -m aglay.suite")
    parser.add_argument("--cdl", default="tests/cases/synth", help="folder of CELL.cdl netlists")
    parser.add_argument("--out", default="build/suite")
    parser.add_argument("--config", default="signoff/suite.toml")
    parser.add_argument("--kit", help="kit cell of every netlist (default: kit.toml beside the netlists)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="cells built at once (default: the cpus this process may run on)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"suite: --jobs must be at least 1, not {args.jobs}", file=sys.stderr)
        return 1
    folder, out = ROOT / args.cdl, ROOT / args.out
    cells = sorted(path.stem for path in folder.glob("*.cdl"))
    if not cells:
        print(f"suite: no netlists in {args.cdl}", file=sys.stderr)
        return 1
    try:
        kit = read_kit(ROOT / args.kit if args.kit else folder / "kit.toml", cells)
        shape = template.load()
    except (SuiteError, template.TemplateError) as error:
        print(f"suite: {error}", file=sys.stderr)
        return 1
    problems = []

    # builds
    clear(out, cells + [TAP])
    counts = {}
    for cell in cells:
        try:
            counts[cell] = len(cdl.read(folder / f"{cell}.cdl").devices)
        except cdl.CdlError as error:
            print(f"suite: {error}", file=sys.stderr)
            return 1

    # one build folder a cell, so that builds may run side by side; their lines come in cell order
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        builds = list(pool.map(lambda cell: build_cell(cell, folder, out, counts[cell], run), cells))
    for build in builds:
        cell = build.cell
        for line in build.candidates:
            print(line)
        print(f"{cell}: {build.status}" + (f", {build.error}" if build.error else ""), flush=True)
        if build.status == "crash":
            problems.append(f"build of {cell} crashed: {build.error}")
    tap = build_cell(TAP, None, out, 0, run)
    if tap.status != "built":
        problems.append(f"build of {TAP} failed: {tap.error}")

    # views and signoff
    results = {}
    if not problems:
        try:
            write_lef(builds, folder, out, shape)
            report, problem = run_signoff(args.config, out / "signoff.log", run)
            if problem:
                problems.append(problem)
            names = set(cells) | {TAP}
            for build in builds:
                judged = judge(report, build.cell, names)
                results[build.cell] = judged if build.status == "built" else {check: "-" for check in CHECKS}
        except (SuiteError, lef.LefError, table.TableError, template.TemplateError, cdl.CdlError) as error:
            problems.append(str(error))

    lines = table_lines(builds, results, kit, shape.site_width)
    out.mkdir(parents=True, exist_ok=True)
    (out / "suite.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for problem in problems:
        print(f"suite: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
