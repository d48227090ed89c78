import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from aglay import build, cdl, devices, layers, layout, rules
from aglay.order import Finger
from aglay.place import Column, Slot
from aglay.route import Shape, nm

KIT_DECK = rules.default_deck()
CASES = Path(__file__).parent / "cases" / "synth"


def assembly(table, shape):
    placement = SimpleNamespace(width=1.44, slots=[], columns=[])
    return layout.Assembly(SimpleNamespace(name="probe", devices=[]), placement, {}, shape, table, ["VDD", "VSS"])


def metal(built):
    return db.Region(built.top.shapes(built.index["Metal1"])).merged()


def test_small_metal_grows_to_minimum_area(table, shape):
    built = assembly(table, shape)
    built.box("Metal1", (600, 1500, 860, 1760))
    built.grow_small_metal()
    pieces = list(metal(built).each())
    assert len(pieces) == 1 and pieces[0].area() >= table["M1.d"] * 1e6


def test_small_metal_without_room_is_an_error(table, shape):
    built = assembly(table, shape)
    built.box("Metal1", (600, 1500, 860, 1760))
    built.box("Metal1", (600, 1940, 860, 2600))
    built.box("Metal1", (600, 600, 860, 1320))
    with pytest.raises(layout.LayoutError, match="no room to grow"):
        built.grow_small_metal()


def test_grown_metal_stays_on_the_grid(table, shape):
    # 250 nm square: the growth is an odd number of grid steps
    built = assembly(table, shape)
    built.box("Metal1", (600, 1500, 850, 1750))
    built.grow_small_metal()
    (piece,) = metal(built).each()
    step = nm(table.grid)
    assert piece.area() >= table["M1.d"] * 1e6
    assert all(point.x % step == 0 and point.y % step == 0 for point in piece.each_point_hull())


# drawing grid from the deck

@pytest.fixture(scope="module")
def coarse(tmp_path_factory):
    deck = tmp_path_factory.mktemp("deck") / "rule_decks"
    shutil.copytree(KIT_DECK, deck)
    path = deck / rules.JSON_NAME
    data = json.loads(path.read_text(encoding="utf-8"))
    data["drc_rules"]["grid"] = 0.01
    path.write_text(json.dumps(data), encoding="utf-8")
    offgrid = deck / "geometry" / "3_1_offgrid.drc"
    offgrid.write_text(offgrid.read_text(encoding="utf-8").replace("GRID = 5.nm", "GRID = 10.nm"), encoding="utf-8")
    return rules.load(deck)


def vertices(path):
    written = db.Layout()
    written.read(str(path))
    top = written.top_cell()
    found = {}
    for info in written.layer_infos():
        region = db.Region(top.begin_shapes_rec(written.find_layer(info)))
        found[info.layer, info.datatype] = {(point.x, point.y) for poly in region.each() for point in poly.each_point_hull()}
    return found


def test_snap_follows_the_grid():
    assert layout.snap(1237, 5) == 1235
    assert layout.snap(1237, 10) == 1240


def test_tap_follows_the_deck_grid(tmp_path, table, coarse, shape):
    assert coarse.grid == 0.01
    layout.tap(SimpleNamespace(name="aglay_tap"), shape, table, tmp_path / "fine.gds")
    layout.tap(SimpleNamespace(name="aglay_tap"), shape, coarse, tmp_path / "coarse.gds")
    drawn = [layers.GDS[name] for name in ("Activ", "Cont", "Metal1", "pSD")]
    fine = vertices(tmp_path / "fine.gds")
    wide = vertices(tmp_path / "coarse.gds")
    assert all(x % 10 == 0 and y % 10 == 0 for spec in drawn for x, y in wide[spec])
    assert any(x % 10 for spec in drawn for x, _ in fine[spec])

    # the ptap implant keeps pSD.b/2 from the side, rounded up to the deck's grid
    implant = layers.GDS["pSD"]
    assert min(x for x, y in fine[implant] if y < 1625) == 155
    assert min(x for x, y in wide[implant] if y < 1625) == 160


# rules checked on the drawn shapes

def test_drawn_metal_that_is_clean_passes(table, shape):
    built = assembly(table, shape)
    built.box("Metal1", (300, 1000, 460, 1600))
    built.box("Metal1", (640, 1000, 800, 1600))
    built.check_drawn()


@pytest.mark.parametrize("gap, fails", [(175, True), (180, False)])
def test_drawn_metal_spacing_just_under_m1b_fails(table, shape, gap, fails):
    built = assembly(table, shape)
    built.box("Metal1", (300, 1000, 460, 1600))
    built.box("Metal1", (460 + gap, 1000, 620 + gap, 1600))
    if fails:
        with pytest.raises(layout.RouteError, match="M1.b"):
            built.check_drawn()
    else:
        built.check_drawn()


@pytest.mark.parametrize("length, fails", [(715, True), (720, False)])
def test_drawn_metal2_under_m2d_fails(table, shape, length, fails):
    # 0.20 um wide, so 0.72 um long is exactly 0.144 um2
    built = assembly(table, shape)
    built.box("Metal2", (620, 1000, 820, 1000 + length))
    if fails:
        with pytest.raises(layout.RouteError, match="M2.d"):
            built.check_drawn()
    else:
        built.check_drawn()


def test_drawn_metal1_under_width_fails(table, shape):
    built = assembly(table, shape)
    built.box("Metal1", (300, 1000, 455, 1700))
    with pytest.raises(layout.RouteError, match="M1.a"):
        built.check_drawn()


# contacts that no wire joins

def test_lone_contact_is_drawn_at_m1d_before_routing(table, shape):
    built = assembly(table, shape)
    built.ports = ["Y", "VDD", "VSS"]
    lone = (385, 710, 545, 970)
    built.terminal("n9", [lone], "contact")
    built.terminal("Y", [(865, 710, 1025, 970)], "contact")
    built.terminal("Y", [(865, 2390, 1025, 2650)], "contact")
    built.terminal("A", [(1105, 1530, 1405, 1830)], "gate pad")
    built.islands()
    grown = next(t for t in built.terminal_list if t.net == "n9").boxes[0]
    assert (grown[2] - grown[0]) * (grown[3] - grown[1]) >= table["M1.d"] * 1e6
    assert (grown[1] + grown[3]) // 2 == (lone[1] + lone[3]) // 2
    assert [t.boxes[0] for t in built.terminal_list if t.net == "Y"] == [(865, 710, 1025, 970), (865, 2390, 1025, 2650)]
    assert next(t for t in built.terminal_list if t.net == "A").boxes[0] == (1105, 1530, 1405, 1830)
    assert sum(shape.net == "n9" for shape in built.metal) == 1


def test_covered_spans_skip_partial_cover():
    # the second box covers only half the window's width, so its range is a gap
    region = db.Region(db.Box(0, 0, 160, 300)) + db.Region(db.Box(0, 500, 80, 700)) + db.Region(db.Box(0, 800, 160, 1000))
    assert layout.covered(db.Box(0, 0, 160, 1000), region) == [(0, 300), (800, 1000)]


# drawn-shape limits, one grid step either side

DRAWN_RULES = {"Metal1": ("M1.a", "M1.b", "M1.d"), "Metal2": ("Mn.a", "Mn.b", "M2.d")}


def drawn_case(table, rule, step):
    layer = next(name for name, names in DRAWN_RULES.items() if rule in names)
    width_rule, space_rule, area_rule = DRAWN_RULES[layer]
    grid = nm(table.grid)
    width = nm(table[width_rule])
    area = round(table[area_rule] * layout.NM * layout.NM)
    length = layout.ceil_to(2 * area / width, grid)
    x, y = 300, 1000
    if rule == width_rule:
        return layer, [(x, y, x + width + step * grid, y + length)]
    if rule == space_rule:
        gap = nm(table[space_rule]) + step * grid
        return layer, [(x, y, x + width, y + length), (x + width + gap, y, x + 2 * width + gap, y + length)]

    # the narrowest width at which the area limit is met exactly on the grid
    width = next(w for w in range(width, area, grid) if area % (w * grid) == 0)
    return layer, [(x, y, x + width, y + area // width + step * grid)]


@pytest.mark.parametrize("step", [-1, 0, 1])
@pytest.mark.parametrize("rule", [rule for names in DRAWN_RULES.values() for rule in names])
def test_drawn_limit_one_grid_step_either_side(table, shape, rule, step):
    built = assembly(table, shape)
    layer, boxes = drawn_case(table, rule, step)
    for box in boxes:
        built.box(layer, box)
    if step >= 0:
        built.check_drawn()
        return
    with pytest.raises(layout.RouteError) as error:
        built.check_drawn()
    named = [name for names in DRAWN_RULES.values() for name in names if f"{name} at" in str(error.value)]
    assert named == [rule]


# picks of the assembler

def test_column_beside_a_gate_is_the_nearest(table, shape):
    built = assembly(table, shape)
    column = lambda row, x, net: SimpleNamespace(row=row, x=round(x, 3), net=net)
    gate = 1.0
    for side in (-1, 1):
        near = column("n", gate + side * 0.51, "Y")
        far = column("n", gate + side * 1.02, "Y")
        others = [column("p", gate + side * 0.3, "Y"), column("n", gate + side * 0.3, "A"), column("n", gate - side * 0.3, "Y")]
        for columns in ([near, far], [far, near]):
            built.placement.columns = others + columns
            assert built.column_x("n", "Y", gate, side) == near.x


@pytest.mark.parametrize("lower, upper", [(400, 200), (200, 400)])
def test_active_span_is_the_longest_covered_range(table, shape, lower, upper):
    built = assembly(table, shape)
    bottom, top = nm(shape.n_active[0]), nm(shape.n_active[1])
    built.box("Activ", (400, bottom, 1000, bottom + lower))
    built.box("Activ", (400, top - upper, 1000, top))
    span = built.active_span(SimpleNamespace(row="n", x=0.7, net="Y"))
    longest = (bottom, bottom + lower) if lower > upper else (top - upper, top)
    assert (span.bottom, span.top) == longest


# fingers of unequal width on a shared column

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def fake_devices(folder, row, widths):
    # Magic's gate poly and active about the origin, a width of odd grid steps one step wider
    found = {}
    for width in widths:
        kind = devices.Kind(MODELS[row], width, 0.13, 1)
        written = db.Layout()
        written.dbu = 0.001
        top = written.create_cell(kind.name)
        half = (round(width * 200) + 1) // 2 * 5
        top.shapes(written.layer(*layers.GDS["GatPoly"])).insert(db.Box(-65, -half - 180, 65, half + 180))
        top.shapes(written.layer(*layers.GDS["Activ"])).insert(db.Box(-405, -half, 405, half))
        path = folder / f"{kind.name}.gds"
        written.write(str(path))
        found[kind] = path
    return found


def fingers_in_a_row(tmp_path, table, shape, row, widths, pitch=0.51, bare=False, nets=None):
    # MA, MB and on, gates A, B and on, alternately between Y and the middle net; the middle column is the
    # rail's, or a bare series node of a pair. The column nets may also be given, and a series node (n0, n1
    # and on) is bare, with the gates beside it Gat.b apart.
    if nets is None:
        middle = "n1" if bare else {"n": "VSS", "p": "VDD"}[row]
        nets = (["Y", middle] * len(widths))[:len(widths) + 1]
    contact = [not net.startswith("n") for net in nets]
    xs = [0.945]
    for has_contact in contact[1:-1]:
        xs.append(round(xs[-1] + (pitch if has_contact else 0.31), 3))
    names = [f"M{letter}" for letter in "ABCD"[:len(widths)]]
    cell = SimpleNamespace(name="probe", devices=[
        SimpleNamespace(name=name, model=MODELS[row], w=width, l=0.13, nf=1) for name, width in zip(names, widths)])
    slots = []
    for k, (name, width, x) in enumerate(zip(names, widths, xs)):
        finger = Finger(name, name[1], nets[k], nets[k + 1], width, 0.13)
        slots.append(Slot(x, finger if row == "n" else None, finger if row == "p" else None, x, x, 0.3))
    between = [round((a + b) / 2, 3) for a, b in zip(xs, xs[1:])]
    edges = [round(xs[0] - 0.255, 3)] + between + [round(xs[-1] + 0.255, 3)]
    columns = [Column(row, x, nets[k], False, contact[k]) for k, x in enumerate(edges)]
    placement = SimpleNamespace(width=2.88, slots=slots, columns=columns)
    built = layout.Assembly(cell, placement, fake_devices(tmp_path, row, set(widths)), shape, table,
                            ["A", "B", "C", "Y", "VDD", "VSS"])
    built.place_devices()
    return built


def pair(tmp_path, table, shape, row, first, second, pitch=0.51, bare=False, nets=None):
    return fingers_in_a_row(tmp_path, table, shape, row, (first, second), pitch, bare, nets)


def contacted(built):
    built.column_terminals()
    built.gates()
    built.routed = []
    built.diffusion_contacts()


def drawn(built, name):
    return db.Region(built.top.shapes(built.index[name])).merged()


def faults(built, table):
    # the gate contacts sit on poly in the channel, away from the active
    active, poly = drawn(built, "Activ"), drawn(built, "GatPoly")
    contacts = drawn(built, "Cont").overlapping(active)
    found = []
    if not poly.separation_check(active, nm(table["Gat.d"])).is_empty():
        found.append("Gat.d")
    if not (contacts - active).is_empty() or not contacts.enclosed_check(active, nm(table["Cnt.c"])).is_empty():
        found.append("Cnt.c")
    if not active.width_check(nm(table["Act.a"])).is_empty():
        found.append("Act.a")
    if not active.space_check(nm(table["Act.b"])).is_empty():
        found.append("Act.b")
    return found


def spans(built, row):
    return [built.spans[slot.x, row] for slot in built.placement.slots]


def check_shared_column(built, table, row, full=True):
    # the full column is active exactly where both spans reach, and its contacts keep Cnt.c inside that range
    (first_low, first_high), (second_low, second_high) = spans(built, row)
    bottom, top = max(first_low, second_low), min(first_high, second_high)
    middle = nm(built.placement.columns[1].x)
    edge = nm(table["Cnt.a"]) // 2 + nm(table["Cnt.c"])
    band = (0, 1625) if row == "n" else (1625, 3360)
    if full:
        assert layout.covered(db.Box(middle - edge, band[0], middle + edge, band[1]), drawn(built, "Activ")) == [(bottom, top)]
    if not built.placement.columns[1].contact:
        return
    column = drawn(built, "Cont").interacting(db.Region(db.Box(middle - 1, band[0], middle + 1, band[1])))
    inset = nm(table["Cnt.c"])
    assert not column.is_empty()
    assert column.bbox().bottom >= bottom + inset and column.bbox().top <= top - inset


def orders(cases):
    return [(row, *widths) for row, narrow, wide in cases for widths in ((narrow, wide), (wide, narrow))]


def channel_edge(built, row, width):
    return built.finger_span(row, nm(width), channel=True)


def contact_track(shape, row):
    return nm(shape.track_y(2 if row == "n" else shape.tracks - 2))


def column_contacts(built, index):
    # centres of the contacts drawn on a diffusion column
    column = built.placement.columns[index]
    x = nm(column.x)
    band = (0, 1625) if column.row == "n" else (1625, 3360)
    found = drawn(built, "Cont").interacting(db.Region(db.Box(x - 1, band[0], x + 1, band[1])))
    return sorted(box.center().y for box in (poly.bbox() for poly in found.each()))


def holds_track_contact(span, shape, table, row):
    # one contact centred on the track, Cnt.c inside the span
    reach = nm(table["Cnt.a"]) // 2 + nm(table["Cnt.c"])
    track = contact_track(shape, row)
    return span[0] <= track - reach and span[1] >= track + reach


# 0.30 um beside the widest finger of the band, meeting over exactly one contact, one grid step apart, and a
# narrow finger inside a wider one
UNEQUAL = orders([("p", 0.30, 1.12), ("p", 0.56, 0.565), ("p", 0.35, 0.73),
                  ("n", 0.30, 0.98), ("n", 0.56, 0.565), ("n", 0.35, 0.60)])


@pytest.mark.parametrize("row, first, second", UNEQUAL)
def test_unequal_fingers_meet_at_the_column_only_where_both_spans_reach(tmp_path, table, shape, row, first, second):
    built = pair(tmp_path, table, shape, row, first, second)
    assert spans(built, row) == [built.finger_span(row, nm(width)) for width in (first, second)]
    contacted(built)
    assert faults(built, table) == []
    check_shared_column(built, table, row)


# with the narrow finger at the channel edge these met one grid step short of a contact with Cnt.c, over a
# sliver and not at all
SHORT = orders([("p", 0.35, 0.725), ("n", 0.35, 0.595), ("p", 0.30, 0.50), ("p", 0.30, 0.40)])


@pytest.mark.parametrize("row, first, second", SHORT)
def test_narrow_finger_shares_its_contact_on_the_track(tmp_path, table, shape, row, first, second):
    built = pair(tmp_path, table, shape, row, first, second)
    assert spans(built, row) == [built.finger_span(row, nm(width)) for width in (first, second)]
    for width, span in zip((first, second), spans(built, row)):
        assert span != channel_edge(built, row, width)
        assert holds_track_contact(span, shape, table, row)
    contacted(built)
    assert faults(built, table) == []
    check_shared_column(built, table, row)
    assert column_contacts(built, 1) == [contact_track(shape, row)]


def test_fingers_once_carried_along_the_row_keep_the_track(tmp_path, table, shape):
    # 0.60 and 0.30 um met over 0.12 um with the narrow finger at the channel edge, and all three moved
    widths = (0.45, 0.60, 0.30)
    built = fingers_in_a_row(tmp_path, table, shape, "p", widths)
    assert spans(built, "p") == [built.finger_span("p", nm(width)) for width in widths]
    assert all(holds_track_contact(span, shape, table, "p") for span in spans(built, "p"))
    contacted(built)
    assert faults(built, table) == []
    assert [column_contacts(built, k) for k in range(4)] == [[contact_track(shape, "p")]] * 4


# a 0.15 um finger between two series nodes sits at the channel edge and pulls both neighbours there. The 0.30 um
# finger then meets its neighbour over one contact at 0.73 um and one grid step short of it at 0.725 um.
CARRIED = [(0.73, False), (0.725, True)]


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("third, moved", CARRIED)
def test_moved_spans_carry_along_the_row(tmp_path, table, shape, third, moved, flip):
    widths = [0.50, 0.15, third, 0.30]
    nets = ["Y", "n0", "n1", "VDD", "Y"]
    if flip:
        widths.reverse()
        nets.reverse()
    built = fingers_in_a_row(tmp_path, table, shape, "p", widths, nets=nets)
    edge = [channel_edge(built, "p", width) for width in widths]
    own = [built.finger_span("p", nm(width)) for width in widths]
    narrow = widths.index(0.30)
    expected = [own[k] if k == narrow and not moved else edge[k] for k in range(4)]
    assert spans(built, "p") == expected
    contacted(built)
    assert faults(built, table) == []

    # the 0.30 um finger's contacts on the track, or Cnt.c inside the channel edge
    inset = nm(table["Cnt.a"]) // 2 + nm(table["Cnt.c"])
    y = nm(shape.p_active[0]) + inset if moved else contact_track(shape, "p")
    for k in (narrow, narrow + 1):
        assert column_contacts(built, k) == [y]


def test_full_column_past_the_narrow_span_is_caught(tmp_path, table, shape):
    # the wide active drawn out to the column over its whole span, and a contact just above the narrow span
    built = pair(tmp_path, table, shape, "p", 0.30, 1.12)
    contacted(built)
    assert faults(built, table) == []
    (_, narrow_top), (wide_bottom, wide_top) = spans(built, "p")
    middle = nm(built.placement.columns[1].x)
    built.box("Activ", (middle - 150, wide_bottom, 1455, wide_top))
    assert faults(built, table) == ["Gat.d"]
    built = pair(tmp_path, table, shape, "p", 0.30, 1.12)
    contacted(built)
    built.box("Cont", (middle - 80, narrow_top, middle + 80, narrow_top + 160))
    assert faults(built, table) == ["Cnt.c"]


@pytest.mark.parametrize("narrow_left", [True, False])
@pytest.mark.parametrize("bare, narrow, fails", [(False, 0.30, False), (False, 0.295, True),
                                                 (True, 0.15, False), (True, 0.145, True)])
def test_finger_too_narrow_for_its_shared_column_stops_the_build(tmp_path, table, shape, bare, narrow, fails, narrow_left):
    first, second = (narrow, 0.50) if narrow_left else (0.50, narrow)
    if not fails:
        # a 0.15 um finger holds no contact on its outer column, so only the active and poly are drawn
        built = pair(tmp_path, table, shape, "p", first, second, bare=bare)
        if bare:
            built.gates()
        else:
            contacted(built)
        assert faults(built, table) == []
        check_shared_column(built, table, "p")
        return
    net, x, need = ("n1", 1.1, "0.15 um of Act.a") if bare else ("VDD", 1.2, "0.3 um of one contact with Cnt.c")
    with pytest.raises(layout.LayoutError, match=rf"MA \({first:g} um\) and MB \({second:g} um\) share the {net} column "
                                                  rf"at x = {x} but their actives meet over {narrow:g} um, less than the {need}"):
        pair(tmp_path, table, shape, "p", first, second, bare=bare)


# 0.30 um met the wider finger over Act.a exactly and one grid step less at the channel edge, and now lies inside
# it on the track. A 0.15 um finger holds no contact, so it stays at the channel edge with its outer column bare.
BARE = [("p", 0.30, 0.63, False), ("p", 0.30, 0.625, False), ("n", 0.30, 0.50, False), ("n", 0.30, 0.495, False),
        ("p", 0.15, 0.78, False), ("p", 0.15, 0.775, True), ("n", 0.15, 0.65, False), ("n", 0.15, 0.645, True)]


@pytest.mark.parametrize("row, narrow, wide, moved", BARE)
@pytest.mark.parametrize("flip", [False, True])
def test_bare_column_needs_act_a_between_the_spans(tmp_path, table, shape, row, narrow, wide, moved, flip):
    holds = narrow >= 0.30
    outer = "Y" if holds else "n0"
    first, second, nets = (wide, narrow, ["Y", "n1", outer]) if flip else (narrow, wide, [outer, "n1", "Y"])
    built = pair(tmp_path, table, shape, row, first, second, nets=nets)
    place = (lambda width: channel_edge(built, row, width)) if moved else (lambda width: built.finger_span(row, nm(width)))
    assert spans(built, row) == [place(first), place(second)]
    narrow_span = spans(built, row)[1 if flip else 0]
    if holds:
        assert all(holds_track_contact(span, shape, table, row) for span in spans(built, row))
    else:
        assert narrow_span == channel_edge(built, row, narrow)
    contacted(built)
    assert faults(built, table) == []
    check_shared_column(built, table, row)
    if holds:
        assert column_contacts(built, 2 if flip else 0) == [contact_track(shape, row)]


def test_nested_span_keeps_the_shared_column(tmp_path, table, shape):
    # one grid step apart: only the wider finger reaches past the other, so only it stops short
    built = pair(tmp_path, table, shape, "p", 0.50, 0.495)
    active = db.Region(built.top.shapes(built.index["Activ"]))
    assert layout.covered(db.Box(1050, 2225, 1350, 2715), active) == [(2225, 2715)]
    assert (active & db.Region(db.Box(0, 2220, 2880, 2225))).bbox().right <= 1455 - 65 - nm(table["Gat.d"])
    built.column_terminals()


def test_wide_pitch_keeps_the_active_inside_the_column(tmp_path, table, shape):
    # gates 0.71 um apart: Gat.d from the other gate lies beyond the column edge, so the edge holds, and the
    # contacts still stay inside the narrow span
    built = pair(tmp_path, table, shape, "p", 0.30, 1.12, pitch=0.71)
    (narrow_bottom, narrow_top), _ = spans(built, "p")
    assert (narrow_bottom, narrow_top) == (2370, 2670)
    active = drawn(built, "Activ")
    assert active.bbox() == db.Box(690 - 150, 1940, 1910 + 150, 3060)
    for bottom, top in ((1940, narrow_bottom), (narrow_top, 3060)):
        assert (active & db.Region(db.Box(0, bottom, 2880, top))).bbox().left == 1300 - 150
    contacted(built)
    assert faults(built, table) == []
    check_shared_column(built, table, "p", full=False)


def test_narrow_contact_reached_along_its_track_is_drawn(tmp_path, table, shape):
    # the right Y column holds the 0.35 um device alone and is joined only by a wire along track 6
    built = pair(tmp_path, table, shape, "p", 0.73, 0.35, pitch=0.58)
    built.column_terminals()
    built.routed = [Shape("Metal1", (1400, 2440, 1940, 2600), "Y", "wire")]
    built.diffusion_contacts()
    assert column_contacts(built, 2) == [contact_track(shape, "p")]


def test_terminal_without_a_contact_fails_the_candidate(tmp_path, table, shape):
    # contacts on the Y columns only: the VDD side of both fingers is cut off
    built = pair(tmp_path, table, shape, "p", 0.73, 0.35, pitch=0.58)
    built.column_terminals()
    built.routed = []
    for column, _, y in built.contact_spans:
        if column.net == "Y":
            built.box("Cont", (nm(column.x) - 80, y - 80, nm(column.x) + 80, y + 80))
    with pytest.raises(layout.LayoutError, match="the VDD side of MA at x = 0.945 reaches no contact of VDD"):
        built.check_terminals(built.net_metal())


def test_unequal_nand2_contacts_every_terminal(tmp_path, table, shape):
    # PMOS of 0.50 and 0.30 um sharing Y and VDD; the narrow drain was once left without a contact
    name = "synth_nand2_unequal"
    cell = cdl.read(CASES / f"{name}.cdl")
    pins = ["A", "B", "Y", "VDD", "VSS"]
    result = build.synthesise(cell, pins, {"inputs": ["A", "B"]}, tmp_path, table, shape, tmp_path / f"{name}.gds")
    active = db.Region(result.top.shapes(result.index["Activ"])).merged()
    contacts = db.Region(result.top.shapes(result.index["Cont"]))
    for column in (column for column in result.placement.columns if column.contact):
        x = nm(column.x)
        band = shape.n_active if column.row == "n" else shape.p_active
        under = contacts.interacting(db.Region(db.Box(x - 1, nm(band[0]), x + 1, nm(band[1])))) & active
        assert not under.is_empty(), f"no contact on the {column.net} column at x = {column.x}"


@pytest.mark.parametrize("net, short", [("Y", False), ("VDD", True)])
def test_contact_of_another_net_on_the_active_is_a_short(tmp_path, table, shape, net, short):
    # a second contact on MA's Y active, under Metal1 of Y or of VDD
    built = pair(tmp_path, table, shape, "p", 0.73, 0.35, pitch=0.58)
    contacted(built)
    built.check_terminals(built.net_metal())
    x = nm(built.placement.columns[0].x)
    low, _ = spans(built, "p")[0]
    built.box("Cont", (x - 80, low + 80, x + 80, low + 240))
    built.routed.append(Shape("Metal1", (x - 80, low + 30, x + 80, low + 290), net, "wire"))
    if not short:
        built.check_terminals(built.net_metal())
        return
    with pytest.raises(layout.LayoutError, match="the Y side of MA at x = 0.945 shares its active with a contact of"):
        built.check_terminals(built.net_metal())
