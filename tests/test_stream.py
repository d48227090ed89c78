import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "stream"
SCRIPT = ROOT / "block" / "stream.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"

WIDTHS = {"stub_1": 480, "stub_2": 960}


def stub_gds(folder, name, cell_name=None):
    width = WIDTHS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name or name)
    cell.shapes(layout.layer(1, 0)).insert(db.Box(60, 400, width - 60, 1200))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -145, width, 145))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 3215, width, 3505))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("VSS", width // 2, 0))
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, 3360))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, gds_paths, def_path=CASES / "block.def"):
    out = tmp_path / "out" / "block.gds"
    command = [sys.executable, str(SCRIPT), "--def", str(def_path),
               "--lef", str(TECH_LEF), "--lef", str(CASES / "cells.lef"),
               "--map", str(LAYER_MAP), "--out", str(out)]
    for path in gds_paths:
        command += ["--gds", str(path)]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, out


def shapes_by_layer(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        shapes = sorted(str(shape) for shape in cell.shapes(index).each())
        if shapes:
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = shapes
    return found


def region(layout, cell, layer, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))


def texts(layout, cell, layer, datatype):
    return {shape.text_string for shape in cell.shapes(layout.layer(layer, datatype)).each()
            if shape.is_text()}


@pytest.fixture
def stubs(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    return [stub_gds(cells, name) for name in WIDTHS]


# good run

def test_stream_block(tmp_path, stubs):
    result, out = run(tmp_path, stubs)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["stub_block"]
    top = layout.top_cell()

    placed = sorted((instance.cell.name, str(instance.trans)) for instance in top.each_inst()
                    if instance.cell.name in WIDTHS)
    assert placed == sorted([
        ("stub_1", str(db.Trans(db.Trans.R0, 960, 3360))),
        ("stub_1", str(db.Trans(db.Trans.M0, 1440, 10080))),
        ("stub_2", str(db.Trans(db.Trans.R0, 2400, 3360))),
    ])

    for path in stubs:
        source = db.Layout()
        source.read(str(path))
        streamed = layout.cell(path.stem)
        assert streamed.child_instances() == 0
        assert shapes_by_layer(layout, streamed) == shapes_by_layer(source, source.top_cell())

    wire = db.Box(1190, 1400, 1210, 1600)
    assert not (region(layout, top, 10, 0) & db.Region(wire)).is_empty()
    assert not region(layout, top, 19, 0).is_empty()
    assert not region(layout, top, 126, 0).is_empty()

    assert texts(layout, top, 10, 25) == {"A"}
    assert texts(layout, top, 126, 25) == {"VDD"}
    label = next(shape for shape in top.shapes(layout.layer(10, 25)).each())
    assert region(layout, top, 10, 2).interacting(db.Region(label.text.bbox().enlarged(1))).count() == 1


# refusals

def test_missing_def(tmp_path, stubs):
    result, out = run(tmp_path, stubs, def_path=tmp_path / "absent.def")
    assert result.returncode != 0
    assert "absent.def not found" in result.stderr
    assert not out.exists()


def test_master_without_gds(tmp_path, stubs):
    stale = tmp_path / "out" / "block.gds"
    stale.parent.mkdir()
    stale.write_bytes(b"old")
    result, out = run(tmp_path, stubs[:1])
    assert result.returncode != 0
    assert "stub_2" in result.stderr
    assert not out.exists()


def test_gds_without_named_cell(tmp_path, stubs):
    wrong = tmp_path / "wrong"
    wrong.mkdir()
    result, out = run(tmp_path, [stubs[0], stub_gds(wrong, "stub_2", cell_name="other")])
    assert result.returncode != 0
    assert "no cell named stub_2" in result.stderr
    assert not out.exists()


def test_unmapped_layer(tmp_path, stubs):
    text = (CASES / "block.def").read_text()
    assert "ROUTED Metal2" in text
    bad = tmp_path / "bad.def"
    bad.write_text(text.replace("ROUTED Metal2", "ROUTED GatPoly"))
    result, out = run(tmp_path, stubs, def_path=bad)
    assert result.returncode != 0
    assert "GatPoly" in result.stderr
    assert not out.exists()
