from pathlib import Path

import klayout.db as db
import pytest

from aglay import build, cdl, devices, layers, place
from aglay import table as cell_table
from aglay.route import nm

CASES = Path(__file__).resolve().parent / "cases" / "synth"
CELLS = ("synth_oai21_long", "synth_nand2_mixed", "synth_inv_fold3", "synth_inv_odd")
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2")


@pytest.fixture(scope="module")
def built(tmp_path_factory, table, shape):
    out = tmp_path_factory.mktemp("grid")
    entries = cell_table.read()
    for name in CELLS:
        build.build(name, out, table, shape, entries, CASES)
    return out


def opened(out, name):
    written = db.Layout()
    written.read(str(out / "gds" / f"{name}.gds"))
    top = written.top_cell()
    return {layer: layers.region(written, top, layer).merged() for layer in DRAWN}


def gates(drawn, shape):
    # gate pieces by row, with the active edge that faces the channel
    found = {"n": [], "p": []}
    for piece in (drawn["Activ"] & drawn["GatPoly"]).each():
        box = piece.bbox()
        found["n" if box.top <= nm(shape.n_active[1]) else "p"].append(box)
    return found


@pytest.mark.parametrize("name, expected", [
    ("synth_inv_fold3", [1.12]),
    ("synth_inv_odd", [0.575, 0.58]),
    ("synth_nand2_steps", [0.56, 0.565]),
])
def test_kinds_cover_every_finger_width(table, bands, name, expected):
    cell = place.fold(cdl.read(CASES / f"{name}.cdl"), bands, table.grid)
    widths = sorted(kind.w for kind in devices.kinds(cell) if kind.model == "sg13_lv_pmos")
    assert widths == expected


@pytest.mark.parametrize("name", CELLS)
def test_every_edge_is_on_the_deck_grid(built, table, name):
    step = nm(table.grid)
    drawn = opened(built, name)
    off = {layer: sorted({(point.x, point.y) for poly in region.each() for point in poly.each_point_hull()
                          if point.x % step or point.y % step})[:3]
           for layer, region in drawn.items()}
    assert {layer: points for layer, points in off.items() if points} == {}


@pytest.mark.parametrize("name", CELLS)
def test_gates_add_up_to_the_netlist(built, shape, name):
    cell = cdl.read(CASES / f"{name}.cdl")
    found = gates(opened(built, name), shape)
    for row in "np":
        own = [device for device in cell.devices if device.row == row]
        assert sum(box.height() for box in found[row]) == sum(nm(device.w) for device in own)
        assert {box.width() for box in found[row]} == {nm(device.l) for device in own}


@pytest.mark.parametrize("name", ["synth_oai21_long", "synth_nand2_mixed"])
def test_channel_poly_is_as_long_as_its_gate(built, table, shape, name):
    # between the active and the pad head the poly is one box, exactly as long as the gate below it
    drawn = opened(built, name)
    head = nm(table["Cnt.a"]) // 2 + nm(table["Cnt.d"])
    pad_y = nm(shape.pad_y)
    found = gates(drawn, shape)
    for row, boxes in found.items():
        for gate in boxes:
            x = gate.center().x
            if row == "n":
                window = db.Box(x - gate.width(), gate.top, x + gate.width(), pad_y - head)
            else:
                window = db.Box(x - gate.width(), pad_y + head, x + gate.width(), gate.bottom)
            channel = list((drawn["GatPoly"] & db.Region(window)).each())
            assert len(channel) == 1
            assert channel[0].is_box() and channel[0].bbox().width() == gate.width()
