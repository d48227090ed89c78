from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from aglay import build, cdl, devices, layers, layout, place
from aglay.order import Finger
from aglay.place import Column, Slot
from aglay.route import nm

CASES = Path(__file__).parent / "cases" / "synth"

INVERTER = """* {name}: Y = !A, NMOS gate {n_length} um and PMOS gate {p_length} um long
.SUBCKT {name} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w={n_width}u l={n_length}u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w={p_width}u l={p_length}u ng=1 m=1
.ENDS
"""


def write_inverter(folder, n_length, p_length, n_width=0.74, p_width=1.09):
    name = f"gates_n{n_length:g}_p{p_length:g}".replace(".", "p")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cdl").write_text(INVERTER.format(name=name, n_length=n_length, p_length=p_length,
                                                        n_width=n_width, p_width=p_width))
    return name


def synthesised(folder, name, table, shape):
    cell = cdl.read(folder / f"{name}.cdl")
    gds = folder / "gds" / f"{name}.gds"
    build.synthesise(cell, ["A", "Y", "VDD", "VSS"], {"inputs": ["A"]}, folder, table, shape, gds)
    return gds


def read(path):
    written = db.Layout()
    written.read(str(path))
    top = written.top_cell()
    assert written.dbu == pytest.approx(0.001)
    return {name: layers.region(written, top, name).merged() for name in ("GatPoly", "Activ", "Cont")}


def channels(found, shape):
    # the gates where the drawn poly crosses the active, N band first, left to right
    pieces = [piece.bbox() for piece in (found["GatPoly"] & found["Activ"]).each()]
    return sorted(pieces, key=lambda box: (box.bottom > nm(shape.pad_y), box.left))


def on_grid(region, grid):
    return all(point.x % grid == 0 and point.y % grid == 0 for poly in region.each() for point in poly.each_point_hull())


def diffusion_contacts(found):
    return found["Cont"].interacting(found["Activ"]) - found["Cont"].interacting(found["GatPoly"])


# gates at the netlist's length

@pytest.fixture(scope="module", params=[(0.135, 0.74, 1.09), (0.145, 0.74, 1.09), (0.155, 0.74, 1.09), (0.265, 0.30, 0.30)],
                ids=["l0.135", "l0.145", "l0.155", "l0.265_w0.30"])
def one_length(request, tmp_path_factory, table, shape):
    length, n_width, p_width = request.param
    folder = tmp_path_factory.mktemp("gates")
    name = write_inverter(folder, length, length, n_width, p_width)
    return length, read(synthesised(folder, name, table, shape))


def test_gate_is_drawn_at_its_length_with_both_edges_on_the_grid(one_length, table, shape):
    # Magic rounds each of these lengths up by half a grid step
    length, found = one_length
    grid = nm(table.grid)
    gates = channels(found, shape)
    assert len(gates) == 2
    for gate in gates:
        assert gate.width() == nm(length)
        assert gate.left % grid == 0 and gate.right % grid == 0
    assert on_grid(found["GatPoly"], grid) and on_grid(found["Activ"], grid)


def test_contacts_keep_cnt_f_from_the_drawn_gate(one_length, table, shape):
    _, found = one_length
    limit = nm(table["Cnt.f"])
    contacts = diffusion_contacts(found)
    assert contacts.count() >= 4
    assert contacts.separation_check(found["GatPoly"], limit).is_empty()

    # beside each gate, the nearer contact column sits exactly Cnt.f from the drawn edge
    for gate in channels(found, shape):
        band = [piece.bbox() for piece in contacts.each() if gate.bottom < piece.bbox().center().y < gate.top]
        left = min(gate.left - box.right for box in band if box.right <= gate.left)
        right = min(box.left - gate.right for box in band if box.left >= gate.right)
        assert min(left, right) == limit and max(left, right) - limit <= nm(table.grid)


# unequal N and P lengths in one slot

@pytest.mark.parametrize("n_length, p_length", [(0.135, 0.13), (0.13, 0.135), (0.155, 0.145), (0.145, 0.155),
                                                 (0.15, 0.13), (0.13, 0.15)])
def test_unequal_lengths_in_one_slot(tmp_path, table, shape, n_length, p_length):
    name = write_inverter(tmp_path, n_length, p_length)
    found = read(synthesised(tmp_path, name, table, shape))
    grid = nm(table.grid)
    n_gate, p_gate = channels(found, shape)
    assert (n_gate.width(), p_gate.width()) == (nm(n_length), nm(p_length))
    assert all(edge % grid == 0 for gate in (n_gate, p_gate) for edge in (gate.left, gate.right))

    # the longer gate's edges lie outside the shorter one's, the centres at most half a step apart
    longer, shorter = sorted((n_gate, p_gate), key=lambda gate: -gate.width())
    assert longer.left <= shorter.left and longer.right >= shorter.right
    assert abs((n_gate.left + n_gate.right) - (p_gate.left + p_gate.right)) <= grid

    # each active reaches past its own gate by the same amount on both sides, to within one grid step
    for gate in (n_gate, p_gate):
        (active,) = [piece.bbox() for piece in found["Activ"].each() if piece.bbox().contains(gate.center())]
        assert abs((gate.left - active.left) - (active.right - gate.right)) <= grid
    assert diffusion_contacts(found).separation_check(found["GatPoly"], nm(table["Cnt.f"])).is_empty()
    assert found["GatPoly"].separation_check(found["Activ"], nm(table["Gat.d"])).is_empty()


def test_long_keeper_beside_a_wide_pull_up(tmp_path, table, shape):
    # the keeper shares its n1 column with the 1.12 um pull-up, whose active stops Gat.d short of the keeper's gate
    name = "synth_buf_keeper_l265"
    cell = cdl.read(CASES / f"{name}.cdl")
    gds = tmp_path / "gds" / f"{name}.gds"
    build.synthesise(cell, ["A", "Y", "VDD", "VSS"], {"inputs": ["A"]}, tmp_path, table, shape, gds)
    found = read(gds)
    grid = nm(table.grid)
    widths = sorted(gate.width() for gate in channels(found, shape))
    assert widths == [130, 130, 130, 130, 265]
    assert on_grid(found["GatPoly"], grid) and on_grid(found["Activ"], grid)
    assert found["GatPoly"].separation_check(found["Activ"], nm(table["Gat.d"])).is_empty()
    assert diffusion_contacts(found).separation_check(found["GatPoly"], nm(table["Cnt.f"])).is_empty()


def test_suite_cell_with_odd_gate_lengths_builds(tmp_path, table, shape):
    cell = cdl.read(CASES / "synth_inv_l135.cdl")
    gds = tmp_path / "gds" / "synth_inv_l135.gds"
    build.synthesise(cell, ["A", "Y", "VDD", "VSS"], {"inputs": ["A"]}, tmp_path, table, shape, gds)
    assert [gate.width() for gate in channels(read(gds), shape)] == [135, 135]


# Magic's device

def fake_device(folder, kind, poly_length):
    # active and a poly as Magic draws them, the poly at Magic's rounded length
    written = db.Layout()
    written.dbu = 0.001
    top = written.create_cell(kind.name)
    half = nm(kind.w) // 2
    top.shapes(written.layer(*layers.GDS["GatPoly"])).insert(db.Box(-poly_length // 2, -half - 180, poly_length // 2, half + 180))
    top.shapes(written.layer(*layers.GDS["Activ"])).insert(db.Box(-poly_length // 2 - 270, -half, poly_length // 2 + 270, half))
    path = folder / f"{kind.name}.gds"
    written.write(str(path))
    return path


def lone_nmos(table, shape, generated):
    finger = Finger("MN", "A", "VSS", "Y", 0.74, 0.135)
    cell = SimpleNamespace(name="probe", devices=[SimpleNamespace(name="MN", model="sg13_lv_nmos", w=0.74, l=0.135, nf=1)])
    slot = Slot(0.72, finger, None, 0.72, 0.72, 0.3)
    columns = [Column("n", 0.46, "VSS", False, True), Column("n", 0.98, "Y", False, True)]
    placement = SimpleNamespace(width=1.44, slots=[slot], columns=columns)
    return layout.Assembly(cell, placement, generated, shape, table, ["A", "Y", "VDD", "VSS"])


def test_magic_poly_is_not_drawn(tmp_path, table, shape):
    # Magic's 0.14 um poly for a 0.135 um gate would merge with the drawn gate into the longer shape
    kind = devices.Kind("sg13_lv_nmos", 0.74, 0.135, 1)
    built = lone_nmos(table, shape, {kind: fake_device(tmp_path, kind, 140)})
    built.place_devices()
    poly = db.Region(built.top.shapes(built.index["GatPoly"])).merged()
    active = db.Region(built.top.shapes(built.index["Activ"])).merged()
    (gate,) = [piece.bbox() for piece in (poly & active).each()]
    assert (gate.left, gate.right) == (650, 785)
    assert poly.bbox().bottom == active.bbox().bottom - nm(table["Gat.c"])


def test_generated_device_without_active_stops(tmp_path, table, shape):
    kind = devices.Kind("sg13_lv_nmos", 0.74, 0.135, 1)
    path = tmp_path / f"{kind.name}.gds"
    written = db.Layout()
    top = written.create_cell(kind.name)
    top.shapes(written.layer(*layers.GDS["GatPoly"])).insert(db.Box(-70, -550, 70, 550))
    written.write(str(path))
    built = lone_nmos(table, shape, {kind: path})
    with pytest.raises(layout.LayoutError, match=f"generated layout of {kind.name} has no active"):
        built.place_devices()


def test_missing_generated_device_stops(tmp_path, table, shape):
    built = lone_nmos(table, shape, {})
    with pytest.raises(layout.LayoutError, match="no generated layout for n_w0p74_l0p135_nf1"):
        built.place_devices()


# gate edges

@pytest.mark.parametrize("length, edges", [(0.13, (655, 785)), (0.135, (650, 785)), (0.145, (645, 790)),
                                           (0.155, (640, 795)), (0.265, (585, 850)), (0.27, (585, 855))])
def test_gate_edges(table, shape, length, edges):
    # an odd number of grid steps puts the centre half a step left of the slot's x
    built = lone_nmos(table, shape, {})
    assert built.gate_edges(0.72, length) == edges


@pytest.mark.parametrize("x, length", [(0.72, 0.1333), (0.72, 0.132), (0.7225, 0.13), (0.72, 0.0)])
def test_gate_edges_off_the_grid_stop(table, shape, x, length):
    built = lone_nmos(table, shape, {})
    with pytest.raises(layout.LayoutError, match="cannot be drawn with both edges on the 0.005 um grid"):
        built.gate_edges(x, length)


# lengths that stop the build

@pytest.mark.parametrize("length, fails", [(0.125, "below Gat.a"), (0.13, None), (0.1351, "not a whole number"),
                                           (0.1349, "not a whole number"), (0.135, None), (0.1333, "not a whole number")])
def test_placer_checks_the_gate_length(table, shape, length, fails):
    cell = cdl.read(CASES / "synth_inv_l135.cdl")
    cell = replace(cell, devices=tuple(replace(device, l=length) for device in cell.devices))
    if fails is None:
        place.checked(cell, table, shape.site_width, table.grid)
        return
    with pytest.raises(place.PlaceError, match=fails):
        place.checked(cell, table, shape.site_width, table.grid)


@pytest.mark.parametrize("length, line", [
    (0.125, "MN1 has l = 0.125 um, below Gat.a (0.13 um)"),
    (0.1333, "MN1 has l = 0.1333 um, not a whole number of 0.005 um grid steps"),
])
def test_build_stops_on_a_gate_length_before_placement(tmp_path, capsys, length, line):
    name = write_inverter(tmp_path, length, length)
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "--cdl", str(tmp_path), name]) == 1
    printed = capsys.readouterr()
    assert f"build: {name}: {line}" in printed.err
    assert "candidate" not in printed.out
    assert not (out / "gds" / f"{name}.gds").exists()
    assert not (out / "cells" / name / "devices").exists()
