from dataclasses import replace
from types import SimpleNamespace

import klayout.db as db
import pytest

from aglay import build, layers, layout, template
from aglay.route import nm


def broken(shape, table):
    return {name for name, have, need in template.gaps(shape, table) if round(have - need, 6) < 0}


def test_template_meets_rules(shape, table):
    template.check(shape, table)
    assert broken(shape, table) == set()


def margin(shape, table, name):
    for row, have, need in template.gaps(shape, table):
        if row == name:
            return round(have - need, 6)
    raise AssertionError(name)


def rows(message):
    heading, *lines = message.splitlines()
    assert heading == "template constraints broken:"
    found = [line.split(": ")[0] for line in lines]
    assert len(found) == len(set(found))
    return found


def named(shape, table):
    try:
        template.check(shape, table)
    except template.TemplateError as error:
        return rows(str(error))
    return []


MOVES = {
    "row height is whole Metal1 tracks": lambda t, d: replace(t, height=t.height + d),
    "site width is the Metal2 pitch": lambda t, d: replace(t, site_width=t.site_width + d),
    "Metal2 tracks on site centres": lambda t, d: replace(t, m2_offset=t.m2_offset + d),
    "M1.b VSS rail to N strap": lambda t, d: replace(t, n_active=(t.n_active[0] - d, t.n_active[1])),
    "M1.b P strap to VDD rail": lambda t, d: replace(t, p_active=(t.p_active[0], t.p_active[1] + d)),
    "NW.d N active to NWell": lambda t, d: replace(t, n_active=(t.n_active[0], t.n_active[1] + d)),
    "NW.c NWell around P active": lambda t, d: replace(t, nwell_lower=t.nwell_lower + d),
    "pSD.j pSD to NFET gate": lambda t, d: replace(t, psd_lower=t.psd_lower - d),
    "pSD.i pSD below PFET gate": lambda t, d: replace(t, psd_lower=t.psd_lower + d),
    "pSD.i pSD above PFET gate": lambda t, d: replace(t, p_active=(t.p_active[0], t.p_active[1] + d)),
    "Cnt.e gate contact to N active": lambda t, d: replace(t, n_active=(t.n_active[0], t.n_active[1] + d)),
    "Cnt.e gate contact to P active": lambda t, d: replace(t, p_active=(t.p_active[0] - d, t.p_active[1])),
    "M1.b N strap to gate pad": lambda t, d: replace(t, n_active=(t.n_active[0], t.n_active[1] + d)),
    "M1.b gate pad to P strap": lambda t, d: replace(t, p_active=(t.p_active[0] - d, t.p_active[1])),
    "M1.b N strap to pad landing": lambda t, d: replace(t, n_active=(t.n_active[0], t.n_active[1] + d)),
    "M1.b pad landing to P strap": lambda t, d: replace(t, p_active=(t.p_active[0] - d, t.p_active[1])),
    "rail under the M1.e wide-metal width": lambda t, d: replace(t, rail_width=t.rail_width + d),
    "pSD.c pSD around P active": lambda t, d: replace(t, psd_lower=t.psd_lower + d),
    "M1.b VSS rail to track 1 wire": lambda t, d: replace(t, rail_width=t.rail_width + 2 * d),
    "M1.b track 7 wire to VDD rail": lambda t, d: replace(t, rail_width=t.rail_width + 2 * d),
    "M1.b VSS rail to lowest pin landing": lambda t, d: replace(t, rail_width=t.rail_width + 2 * d),
    "M1.b highest pin landing to VDD rail": lambda t, d: replace(t, rail_width=t.rail_width + 2 * d),
}


# one move can also break rows with less margin, and check names every one of them

@pytest.mark.parametrize("name", sorted(MOVES))
def test_gap_one_grid_step_short_fails(shape, table, name):
    moved = MOVES[name](shape, margin(shape, table, name) + table.grid)
    assert margin(moved, table, name) == pytest.approx(-table.grid)
    assert name in named(moved, table)
    assert set(named(moved, table)) == broken(moved, table)


@pytest.mark.parametrize("name", sorted(MOVES))
def test_gap_exactly_met_passes(shape, table, name):
    moved = MOVES[name](shape, margin(shape, table, name))
    assert margin(moved, table, name) == pytest.approx(0)
    assert name not in named(moved, table)
    assert set(named(moved, table)) == broken(moved, table)


@pytest.mark.parametrize("short, fails", [(1e-9, False), (0.001, True)])
@pytest.mark.parametrize("name", sorted(MOVES))
def test_float_error_passes_and_one_database_unit_fails(shape, table, name, short, fails):
    moved = MOVES[name](shape, margin(shape, table, name) + short)
    assert (name in named(moved, table)) == fails


def test_garbled_template_value_fails_the_check(tmp_path, table):
    # tomllib reads nan as a float, and every comparison with it is false
    path = tmp_path / "nan.toml"
    path.write_text(template.DEFAULT.read_text().replace("lower = 1.625          # NW.d", "lower = nan          # NW.d"))
    shape = template.load(path)
    assert shape.nwell_lower != shape.nwell_lower
    assert named(shape, table) == ["NW.d N active to NWell", "NW.c NWell around P active"]


def test_build_names_every_broken_row(monkeypatch, capsys, tmp_path, shape, table):
    moved = replace(shape, n_active=(shape.n_active[0], shape.n_active[1] + 0.1))
    assert len(broken(moved, table)) > 1
    monkeypatch.setattr(template, "load", lambda *args: moved)
    assert build.main(["--out", str(tmp_path), "aglay_inv_1"]) == 1
    message = capsys.readouterr().err.removeprefix("build: ")
    assert set(rows(message)) == broken(moved, table)
    assert not (tmp_path / "gds").exists()


def test_every_gap_has_a_case(shape, table):
    assert {name for name, _, _ in template.gaps(shape, table)} <= set(MOVES)


def test_p_band_from_rules(shape, table):
    assert template.p_band(shape, table) == pytest.approx((1.94, 3.06))
    assert shape.p_active == pytest.approx(template.p_band(shape, table))


@pytest.mark.parametrize("moved, row", [
    ((1.935, 3.06), "M1.b gate pad to P strap"),
    ((1.94, 3.065), "pSD.i pSD above PFET gate"),
])
def test_p_band_one_step_past(shape, table, moved, row):
    with pytest.raises(template.TemplateError, match=row):
        template.check(replace(shape, p_active=moved), table)


class Edited:
    def __init__(self, table, **values):
        self.table = table
        self.values = values
        self.grid = table.grid

    def __getitem__(self, name):
        return self.values.get(name.replace(".", "_"), self.table[name])


def gap(shape, table, name):
    return dict((row, have) for row, have, _ in template.gaps(shape, table))[name]


def test_strap_inset_is_cnt_c(shape, table):
    assert template.strap_inset(table) == table["Cnt.c"]
    wider = Edited(table, Cnt_c=table["Cnt.c"] + 0.02)
    assert template.strap_inset(wider) == pytest.approx(table["Cnt.c"] + 0.02)
    for name in ("M1.b VSS rail to N strap", "M1.b P strap to VDD rail", "M1.b N strap to gate pad", "M1.b gate pad to P strap"):
        assert gap(shape, wider, name) == pytest.approx(gap(shape, table, name) + 0.02)


def test_missing_and_garbled_template(tmp_path):
    with pytest.raises(template.TemplateError, match="not found"):
        template.load(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text(template.DEFAULT.read_text().replace("height = 3.36", "height = \"tall\""))
    with pytest.raises(template.TemplateError, match="bad value"):
        template.load(bad)
    cut = tmp_path / "cut.toml"
    cut.write_text(template.DEFAULT.read_text().replace("[nwell]", "[nowell]"))
    with pytest.raises(template.TemplateError, match="missing entry"):
        template.load(cut)


def pin_cell(path, box, well=False, boundaries=((0, 0, 1440, 3360),)):
    cell = db.Layout()
    cell.dbu = 0.001
    top = cell.create_cell("probe")
    metal = cell.layer(*layers.GDS["Metal1"])
    pin = cell.layer(*layers.GDS["Metal1.pin"])
    text = cell.layer(*layers.GDS["Metal1.text"])
    for boundary in boundaries:
        top.shapes(cell.layer(*layers.GDS["prBoundary"])).insert(db.Box(*boundary))
    if well:
        top.shapes(cell.layer(*layers.GDS["NWell"])).insert(db.Box(-310, 1625, 1750, 3670))
    for index in (metal, pin):
        top.shapes(index).insert(db.Box(*box))
    centre = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    top.shapes(text).insert(db.Text("A", db.Trans(*centre)))
    cell.write(str(path))
    return path


def test_pin_on_track_passes(tmp_path, shape, table):
    gds = pin_cell(tmp_path / "on.gds", (95, 1575, 385, 1785))
    assert template.pin_access(gds, "probe", ["A"], shape, table) == []


def test_pin_off_track_fails(tmp_path, shape, table):
    gds = pin_cell(tmp_path / "off.gds", (95, 1585, 385, 1795))
    problems = template.pin_access(gds, "probe", ["A"], shape, table)
    assert problems and "covers no Via1 landing" in problems[0]


def test_pin_off_metal2_track_fails(tmp_path, shape, table):
    gds = pin_cell(tmp_path / "off.gds", (105, 1575, 395, 1785))
    assert template.pin_access(gds, "probe", ["A"], shape, table)


def test_pin_without_label_fails(tmp_path, shape, table):
    gds = pin_cell(tmp_path / "on.gds", (95, 1575, 385, 1785))
    problems = template.pin_access(gds, "probe", ["B"], shape, table)
    assert problems == ["probe: pin B has no label"]


def test_pin_access_of_missing_layout_fails(tmp_path, shape, table):
    with pytest.raises(template.TemplateError, match="not found"):
        template.pin_access(tmp_path / "none.gds", "probe", ["A"], shape, table)


def test_row_height_off_the_tracks_fails(shape, table):
    moved = replace(shape, height=shape.height + table.grid)
    assert "row height is whole Metal1 tracks" in broken(moved, table)


def test_pin_on_a_track_outside_the_boundary_fails(tmp_path, shape, table):
    # the NWell overhang makes the cell's bounding box 2.06 um wide, a fourth Metal2 track at 1.68 um
    gds = pin_cell(tmp_path / "outside.gds", (1535, 1575, 1825, 1785), well=True)
    problems = template.pin_access(gds, "probe", ["A"], shape, table)
    assert problems and "covers no Via1 landing" in problems[0]


def test_pin_beside_the_well_overhang_passes(tmp_path, shape, table):
    gds = pin_cell(tmp_path / "inside.gds", (1055, 1575, 1345, 1785), well=True)
    assert template.pin_access(gds, "probe", ["A"], shape, table) == []


def test_pin_access_with_two_boundaries_fails(tmp_path, shape, table):
    gds = pin_cell(tmp_path / "two.gds", (95, 1575, 385, 1785), boundaries=[(0, 0, 1440, 3360), (0, 0, 1440, 3360)])
    assert template.pin_access(gds, "probe", ["A"], shape, table) == ["probe: expected one prBoundary box, found 2"]


# fit of a built cell at its limits

@pytest.fixture
def filler(tmp_path, shape, table):
    path = tmp_path / "probe.gds"
    layout.spacer(SimpleNamespace(name="probe"), 3, shape, table, path)
    return path


def edited(path, name, boxes, keep=False):
    cell = db.Layout()
    cell.read(str(path))
    shapes = cell.top_cell().shapes(cell.layer(*layers.GDS[name]))
    if not keep:
        shapes.clear()
    for box in boxes:
        shapes.insert(db.Box(*box))
    out = path.with_name(f"edited_{name}.gds")
    cell.write(str(out))
    return out


def test_filler_fits(filler, shape, table):
    assert template.fits(filler, "probe", shape, table) == []


EDGE_RULES = {"Activ": ("Act.b", 500, 800), "GatPoly": ("Gat.b", 500, 800), "Metal1": ("M1.b", 1500, 1800)}


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name", sorted(EDGE_RULES))
@pytest.mark.parametrize("past", [0, 1])
def test_side_edge_margin(filler, shape, table, name, side, past):
    rule, low, high = EDGE_RULES[name]
    width = nm(3 * shape.site_width)
    edge = nm(table[rule] / 2) - past * nm(table.grid)
    box = (edge, low, edge + 300, high) if side == "left" else (width - edge - 300, low, width - edge, high)
    problems = template.fits(edited(filler, name, [box], keep=True), "probe", shape, table)
    near = [problem for problem in problems if "of a side edge" in problem]
    assert near if past else problems == []


@pytest.mark.parametrize("step, message", [(1, "NWell does not cover the cell"), (-1, "NWell below")])
def test_nwell_edge_moved_by_a_grid_step(filler, shape, table, step, message):
    width = nm(3 * shape.site_width)
    overhang = nm(table["NW.c"])
    lower = nm(shape.nwell_lower) + step * nm(table.grid)
    moved = edited(filler, "NWell", [(-overhang, lower, width + overhang, nm(shape.height) + overhang)])
    assert any(message in problem for problem in template.fits(moved, "probe", shape, table))


@pytest.mark.parametrize("step, message", [(1, "pSD does not cover the cell"), (-1, "pSD below")])
def test_psd_edge_moved_by_a_grid_step(filler, shape, table, step, message):
    width = nm(3 * shape.site_width)
    lower = nm(shape.psd_lower) + step * nm(table.grid)
    moved = edited(filler, "pSD", [(0, lower, width, nm(shape.height))])
    assert any(message in problem for problem in template.fits(moved, "probe", shape, table))


@pytest.mark.parametrize("boxes", [
    [(0, 0, 1440, 3360), (0, 0, 1440, 3360)],
    [(0, 0, 720, 3360), (720, 0, 1440, 3360)],
    [(0, 0, 480, 3360), (960, 0, 1440, 3360)],
])
def test_two_boundaries_fail(filler, shape, table, boxes):
    moved = edited(filler, "prBoundary", boxes)
    assert template.fits(moved, "probe", shape, table) == ["probe: expected one prBoundary box, found 2"]
