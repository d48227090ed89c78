from dataclasses import replace

import klayout.db as db
import pytest

from aglay import layers, rules, template


def broken(shape, table):
    return {name for name, have, need in template.gaps(shape, table) if have + template.EPS < need}


def test_template_meets_rules(shape, table):
    template.check(shape, table)
    assert broken(shape, table) == set()


def shortfall(shape, table, name):
    for row, have, need in template.gaps(shape, table):
        if row == name:
            return round(have - need + 0.01, 4)
    raise AssertionError(name)


MOVES = {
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


@pytest.mark.parametrize("name", sorted(MOVES))
def test_gap_short_by_ten_nm_fails(shape, table, name):
    moved = MOVES[name](shape, shortfall(shape, table, name))
    assert name in broken(moved, table)
    with pytest.raises(template.TemplateError, match="template constraint broken"):
        template.check(moved, table)


def test_gap_exactly_met_passes(shape, table):
    moved = MOVES["NW.d N active to NWell"](shape, shortfall(shape, table, "NW.d N active to NWell") - 0.01)
    assert "NW.d N active to NWell" not in broken(moved, table)


def test_every_gap_has_a_case(shape, table):
    assert {name for name, _, need in template.gaps(shape, table) if need > 0} <= set(MOVES)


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


def pin_cell(path, box):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    metal = layout.layer(*layers.GDS["Metal1"])
    pin = layout.layer(*layers.GDS["Metal1.pin"])
    text = layout.layer(*layers.GDS["Metal1.text"])
    layout.cell("probe").shapes(layout.layer(*layers.GDS["prBoundary"])).insert(db.Box(0, 0, 1440, 3360))
    for index in (metal, pin):
        top.shapes(index).insert(db.Box(*box))
    centre = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    top.shapes(text).insert(db.Text("A", db.Trans(*centre)))
    layout.write(str(path))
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
    moved = replace(shape, height=shape.height + 0.01)
    assert "row height is whole Metal1 tracks" in broken(moved, table)
