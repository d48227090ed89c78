from types import SimpleNamespace

import pytest

from aglay import layout

PAD = (575, 1575, 865, 1785)       # Via1 landing of A at x = 0.72 um on track 4
ABOVE = (620, 2300, 820, 3020)
BELOW = (620, 340, 820, 1060)


def assembly(table, shape, landings):
    placement = SimpleNamespace(width=1.44, slots=[], columns=[])
    built = layout.Assembly(SimpleNamespace(name="probe", devices=[]), placement, {}, shape, table, ["A", "VDD", "VSS"])
    built.landings = landings
    return built


@pytest.mark.parametrize("boxes", [[ABOVE], [BELOW], []])
def test_drawn_pin_column_open_on_one_side_passes(table, shape, boxes):
    built = assembly(table, shape, {"A": PAD})
    for box in boxes:
        built.box("Metal2", box)
    built.check_drawn()


def test_drawn_pin_column_closed_on_both_sides_fails(table, shape):
    built = assembly(table, shape, {"A": PAD})
    built.box("Metal2", ABOVE)
    built.box("Metal2", BELOW)
    with pytest.raises(layout.RouteError, match=r"^probe: pin A: Metal2 at .* above and at .* below"):
        built.check_drawn()


@pytest.mark.parametrize("left, fails", [(1030, False), (1025, True)])
def test_drawn_pin_column_spacing_at_mnb(table, shape, left, fails):
    # an L whose foot closes the column below, and whose upright runs beside it
    built = assembly(table, shape, {"A": PAD})
    built.box("Metal2", (620, 340, left + 200, 540))
    built.box("Metal2", (left, 340, left + 200, 3020))
    if fails:
        with pytest.raises(layout.RouteError, match="pin A"):
            built.check_drawn()
    else:
        built.check_drawn()


def test_pin_without_a_landing_fails_the_check(table, shape):
    built = assembly(table, shape, {})
    with pytest.raises(layout.RouteError, match="pin A has no Via1 landing"):
        built.check_drawn()


def strapped_cell(table, shape):
    # five sites whose straps at x = 1.2 um leave A a two-pitch hop as its only way across
    columns = [SimpleNamespace(x=0.465, contact=True), SimpleNamespace(x=1.935, contact=True), SimpleNamespace(x=1.2, contact=True)]
    placement = SimpleNamespace(width=2.4, slots=[], columns=columns)
    built = layout.Assembly(SimpleNamespace(name="probe", devices=[]), placement, {}, shape, table, ["A", "VDD", "VSS"])
    built.background()
    for net, box in (("VSS", (1120, 0, 1280, 1760)), ("VDD", (1120, 2020, 1280, 3360)),
                     ("A", (385, 1970, 545, 2230)), ("A", (1855, 1970, 2015, 2230))):
        built.box("Metal1", box)
        built.terminal(net, [box], "contact")
    built.specials = {465: {2100}, 1935: {2100}}
    built.route()
    built.grow_small_metal()
    built.check_drawn()
    built.pins()
    return built


def test_every_metal2_shape_of_a_built_cell_is_an_obstruction(tmp_path, table, shape):
    import klayout.db as db

    from aglay import layers, lef

    built = strapped_cell(table, shape)
    gds = built.write(tmp_path / "probe.gds")
    lines = lef.macro(gds, "probe", {"lef_class": "CORE", "outputs": {"A": "A"}, "ports": ["A", "VDD", "VSS"]}, shape)
    obstruction = lines[lines.index("  OBS"):]
    start = obstruction.index("    LAYER Metal2 ;")
    rects = db.Region()
    for line in obstruction[start + 1:]:
        if not line.strip().startswith("RECT"):
            break
        left, bottom, right, top = (round(float(value) * 1000) for value in line.split()[1:5])
        rects.insert(db.Box(left, bottom, right, top))
    written = db.Layout()
    written.read(str(gds))
    metal2 = layers.region(written, written.top_cell(), "Metal2").merged()
    assert built.wire["Metal2"] >= 0.96 and metal2.count() >= 1
    assert (metal2 - rects).is_empty() and (rects - metal2).is_empty()
    assert not any("LAYER Metal2" in line for line in lines[:lines.index("  OBS")])
