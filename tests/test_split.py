from dataclasses import replace
from types import SimpleNamespace

import klayout.db as db
import pytest

from aglay import geometry, layout, order, place
from aglay.order import Finger
from aglay.route import nm
from test_layout import fake_devices
from test_place import EPS, GRID, LANDING, PAD, PITCH, REACH, RULES, SITE, STRIP, check_geometry

# a split head's contact sits Gat.b beside the other stub, and its pad reaches the contact with M1.c
OFFSET = RULES["Gat.a"] / 2 + RULES["Gat.b"] + LANDING
SLIDE = RULES["Cnt.a"] / 2 + RULES["M1.c"]
BESIDE_CROSSING = OFFSET + SLIDE + STRIP / 2 + RULES["M1.b"]


def finger(name, left, gate, right, w=0.64):
    return Finger(name, gate, left, right, w, 0.13)


def row(slots, crossing=frozenset(), series=frozenset(), held=()):
    sizes = geometry.Sizes(RULES, SITE, GRID)
    system = geometry.Geometry(sizes, slots, set(crossing), set(series), held)
    for extra in range(place.WIDER + 1):
        try:
            x, sites = system.finish(extra)
            break
        except place.PlaceError:
            if extra == place.WIDER:
                raise
    placement = place.finished(SimpleNamespace(name="probe"), sizes, system, x, sites, 0)
    check_geometry(placement)
    return placement


def columns_of(placement, net):
    return sorted({c.x for c in placement.columns if c.net == net})


# transmission gate: A and Y cross the channel on both sides

def transmission_gate():
    return [(finger("MN", "A", "S", "Y"), finger("MP", "A", "SB", "Y"))]


def test_transmission_gate_has_a_head_for_each_gate():
    (slot,) = row(transmission_gate(), {"A", "Y"}).slots
    assert slot.split
    n_head, p_head = slot.gate_heads()
    assert (n_head.net, n_head.row, p_head.net, p_head.row) == ("S", "n", "SB", "p")
    assert n_head.contact_x < slot.x < p_head.contact_x


def test_transmission_gate_between_crossings_needs_the_split_width():
    # 2 (Gat.a/2 + Gat.b + Cnt.a/2 + Cnt.d + Cnt.a/2 + M1.c + strip/2 + M1.b), 1.47 um, against a shared gate's
    # pad + strip + 2 M1.b, 0.82 um
    placement = row(transmission_gate(), {"A", "Y"})
    (left,), (right,) = columns_of(placement, "A"), columns_of(placement, "Y")
    assert right - left == pytest.approx(2 * BESIDE_CROSSING)
    assert 2 * BESIDE_CROSSING == pytest.approx(1.47)

    shared = row([(finger("MN", "A", "S", "Y"), finger("MP", "A", "S", "Y"))], {"A", "Y"})
    (left,), (right,) = columns_of(shared, "A"), columns_of(shared, "Y")
    assert right - left == pytest.approx(PAD + STRIP + 2 * RULES["M1.b"])
    assert right - left == pytest.approx(0.82)


def test_transmission_gate_heads_take_the_nearest_place_to_their_stub():
    (slot,) = row(transmission_gate(), {"A", "Y"}).slots
    n_head, p_head = slot.gate_heads()
    assert slot.x - n_head.contact_x == pytest.approx(OFFSET)
    assert p_head.contact_x - slot.x == pytest.approx(OFFSET)


# clocked inverter: MN2 (CK) over MP2 (CKB) between the series nodes and Y

def clocked_inverter(clock_at_output=True):
    if clock_at_output:
        return [(finger("MN1", "VSS", "A", "a1"), finger("MP1", "VDD", "A", "b1")),
                (finger("MN2", "a1", "CK", "Y"), finger("MP2", "b1", "CKB", "Y"))]
    return [(finger("MN2", "VSS", "CK", "a1"), finger("MP2", "VDD", "CKB", "b1")),
            (finger("MN1", "a1", "A", "Y"), finger("MP1", "b1", "A", "Y"))]


def test_clocked_inverter_with_a_crossing_on_one_side():
    placement = row(clocked_inverter(), {"Y"}, {"a1", "b1"})
    first, split = placement.slots
    (y,) = columns_of(placement, "Y")
    assert split.split and not first.split
    assert y - split.x == pytest.approx(BESIDE_CROSSING)

    # on the series side the heads clear the A gate's poly and pad
    n_head = split.gate_heads()[0]
    assert n_head.contact_x - LANDING - (first.contact_x + LANDING) >= RULES["Gat.b"] - EPS
    assert n_head.pad_x - first.pad_x >= first.pad_width / 2 + n_head.pad_width / 2 + RULES["M1.b"] - EPS


def test_clocked_inverter_without_crossings_beside_the_split_slot():
    # at the rail the split slot's column needs no crossing clearance; the next gate clears its P head by Gat.b
    placement = row(clocked_inverter(clock_at_output=False), {"Y"}, {"a1", "b1"})
    split, second = placement.slots
    assert split.split
    (rail,) = columns_of(placement, "VSS")
    assert REACH - EPS <= split.x - rail < BESIDE_CROSSING
    assert second.x - split.x == pytest.approx(OFFSET + LANDING + RULES["Gat.b"] + RULES["Gat.a"] / 2)
    assert second.x - split.x == pytest.approx(0.79)
    assert second.x - split.x > PITCH


def test_split_slot_holds_either_head_on_a_track():
    placement = row(transmission_gate(), {"A", "Y"}, held=("SB",))
    n_head, p_head = placement.slots[0].gate_heads()
    tracks = [SITE / 2 + j * SITE for j in range(placement.sites)]
    assert p_head.pad_width == pytest.approx(0.30)
    assert min(abs(p_head.pad_x - t) for t in tracks) < EPS


def test_empty_place_opposite_is_not_split():
    slot = row([(finger("MN", "VSS", "A", "Y"), None)]).slots[0]
    assert not slot.split and len(slot.gate_heads()) == 1


# split poly as drawn

def split_assembly(tmp_path, table, shape):
    placement = row(transmission_gate(), {"A", "Y"})
    cell = SimpleNamespace(name="probe", devices=[
        SimpleNamespace(name="MN", model="sg13_lv_nmos", w=0.64, l=0.13, nf=1),
        SimpleNamespace(name="MP", model="sg13_lv_pmos", w=0.64, l=0.13, nf=1)])
    found = {**fake_devices(tmp_path, "n", {0.64}), **fake_devices(tmp_path, "p", {0.64})}
    built = layout.Assembly(cell, placement, found, shape, table, ["A", "S", "SB", "Y", "VDD", "VSS"])
    built.place_devices()
    built.gates()
    return built


def test_split_poly_is_two_gates_gat_b_apart(tmp_path, table, shape):
    built = split_assembly(tmp_path, table, shape)
    poly = db.Region(built.top.shapes(built.index["GatPoly"])).merged()
    active = db.Region(built.top.shapes(built.index["Activ"])).merged()
    contacts = db.Region(built.top.shapes(built.index["Cont"])).merged()
    assert poly.count() == 2
    n_poly, p_poly = sorted(poly.each(), key=lambda piece: piece.bbox().bottom)
    assert db.Region(n_poly).separation_check(db.Region(p_poly), nm(table["Gat.b"])).is_empty()
    assert poly.space_check(nm(table["Gat.b"])).is_empty()
    assert poly.width_check(nm(table["Gat.a"])).is_empty()
    stripe = db.Region(db.Box(nm(built.placement.slots[0].x) - 65, 0, nm(built.placement.slots[0].x) + 65, 3360))
    assert (poly - stripe).separation_check(active, nm(table["Gat.d"])).is_empty()

    # one contact on each gate, Cnt.e from the active and Cnt.d inside its poly
    assert contacts.count() == 2
    for piece in (n_poly, p_poly):
        own = contacts.interacting(db.Region(piece))
        assert own.count() == 1
        assert own.separation_check(active, nm(table["Cnt.e"])).is_empty()
        assert own.enclosed_check(db.Region(piece), nm(table["Cnt.d"])).is_empty()
    assert [t.net for t in built.terminal_list] == ["S", "SB"]


def test_split_stubs_by_hand(tmp_path, table, shape):
    # N stub from one grid step into the heads (1.535 um), P bridge Gat.d under the P active (1.74 um):
    # 0.025 um beyond Gat.b, a third of it on each side
    built = split_assembly(tmp_path, table, shape)
    assert built.split_heights(nm(0.13)) == (1540, 1725, 130)


@pytest.mark.parametrize("lowered, fails", [(0.025, False), (0.030, True)])
def test_split_gate_needs_gat_b_between_the_stubs(tmp_path, table, shape, lowered, fails):
    # the P active lowered until the stubs are exactly Gat.b apart, then one grid step more
    built = split_assembly(tmp_path, table, shape)
    built.template = replace(shape, p_active=(round(shape.p_active[0] - lowered, 3), shape.p_active[1]))
    if fails:
        with pytest.raises(layout.LayoutError, match="no room for a split gate"):
            built.split_heights(nm(0.13))
    else:
        top, bottom, _ = built.split_heights(nm(0.13))
        assert bottom - top == nm(table["Gat.b"])
