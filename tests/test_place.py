import math
from pathlib import Path

import pytest

from aglay import cdl, place
from aglay.place import PlaceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "place"
SITE = 0.48
GRID = 0.005
EPS = 1e-6
RULES = {
    "Gat.a": 0.13, "Gat.b": 0.18, "Cnt.a": 0.16, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.f": 0.11,
    "Act.b": 0.21, "M1.a": 0.16, "M1.b": 0.18, "M1.c": 0.0, "M1.c1": 0.05, "M1.d": 0.09, "pSD.c": 0.18,
}
PAD, PAD_HEIGHT = place.pad_size(RULES, GRID)
STRIP = RULES["Cnt.a"] + 2 * RULES["M1.c"]
LANDING = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
REACH = RULES["Gat.a"] / 2 + RULES["Cnt.f"] + RULES["Cnt.a"] / 2
PITCH = 2 * REACH
BREAK = RULES["Cnt.a"] + 2 * RULES["Cnt.c"] + RULES["Act.b"]


def placed(name):
    return place.place(cdl.read(CASES / f"{name}.cdl"), RULES, SITE, GRID)


def slot_of(placement, device):
    for index, slot in enumerate(placement.slots):
        if device in {finger.device for finger in (slot.n, slot.p) if finger}:
            return index, slot
    raise AssertionError(f"{device} not placed")


def neighbours(placement, slot):
    """The contact columns on either side of a slot's gate, in the rows where it has a finger."""
    left, right = [], []
    for row, finger in (("n", slot.n), ("p", slot.p)):
        if finger is None:
            continue
        own = [c for c in placement.columns if c.row == row]
        left.append(max((c for c in own if c.x < slot.x and c.net == finger.left), key=lambda c: c.x))
        right.append(min((c for c in own if c.x > slot.x and c.net == finger.right), key=lambda c: c.x))
    return left, right


def crossings_beside(placement, index):
    """Channel crossings between a gate and each neighbouring gate, or the cell edge."""
    low = placement.slots[index - 1].x if index > 0 else 0.0
    high = placement.slots[index + 1].x if index + 1 < len(placement.slots) else placement.width
    x = placement.slots[index].x
    crossing = [c for c in placement.columns if c.crosses]
    return [c for c in crossing if low < c.x < x], [c for c in crossing if x < c.x < high]


def check_geometry(placement):
    """Rule spacings of the placed row, measured along x."""
    on_grid = lambda x: abs(x / GRID - round(x / GRID)) < EPS
    slots, columns = placement.slots, placement.columns
    assert placement.sites == math.ceil(placement.sites)
    assert placement.width == pytest.approx(placement.sites * SITE)
    assert all(on_grid(x) for slot in slots for x in (slot.x, slot.pad_x, slot.contact_x))
    assert all(on_grid(column.x) for column in columns)

    # contacts on active clear every gate of their row
    for column in columns:
        for slot in slots:
            if getattr(slot, column.row) is not None:
                assert abs(column.x - slot.x) >= REACH - EPS

    # separate actives of a row
    for row in "np":
        own = sorted(c.x for c in columns if c.row == row)
        for a, b in zip(own, own[1:]):
            if not any(getattr(s, row) is not None and a < s.x < b for s in slots):
                assert b - a >= BREAK - EPS

    # gate pads against channel crossings, other pads and their own contact
    crossings = [c.x for c in columns if c.crosses]
    for slot in slots:
        for x in crossings:
            assert abs(slot.pad_x - x) >= PAD / 2 + STRIP / 2 + RULES["M1.b"] - EPS
        assert abs(slot.contact_x - slot.pad_x) <= (PAD - RULES["Cnt.a"]) / 2 - RULES["M1.c"] + EPS
    for a, b in zip(slots, slots[1:]):
        assert b.pad_x - a.pad_x >= PAD + RULES["M1.b"] - EPS

    # poly stripes and contact landings
    def poly(slot):
        length = max(f.l for f in (slot.n, slot.p) if f)
        return min(slot.x - length / 2, slot.contact_x - LANDING), max(slot.x + length / 2, slot.contact_x + LANDING)
    for a, b in zip(slots, slots[1:]):
        assert poly(b)[0] - poly(a)[1] >= RULES["Gat.b"] - EPS

    # side keep-out
    edges = [(c.x - RULES["Cnt.a"] / 2 - RULES["Cnt.c"], c.x + RULES["Cnt.a"] / 2 + RULES["Cnt.c"],
              RULES["Act.b"] if c.row == "n" else max(RULES["Act.b"], 2 * RULES["pSD.c"])) for c in columns]
    edges += [(*poly(s), RULES["Gat.b"]) for s in slots]
    edges += [(s.pad_x - PAD / 2, s.pad_x + PAD / 2, RULES["M1.b"]) for s in slots]
    for low, high, space in edges:
        assert low >= space / 2 - EPS
        assert placement.width - high >= space / 2 - EPS


# pad size

def test_pad_size():
    assert (PAD, PAD_HEIGHT) == (0.26, 0.35)
    assert PAD * PAD_HEIGHT >= RULES["M1.d"]


# inverter

def test_inverter():
    placement = placed("inv")
    check_geometry(placement)
    assert placement.sites == 3
    assert placement.breaks == 0
    (slot,) = placement.slots
    assert slot.n.gate == slot.p.gate == "A"
    left, right = neighbours(placement, slot)
    sources = [c for c in left + right if c.net in ("VSS", "VDD")]
    drains = [c for c in left + right if c.net == "Y"]
    assert len(sources) == len(drains) == 2
    assert all(c.crosses for c in drains) and not any(c.crosses for c in sources)
    assert all(abs(slot.pad_x - c.x) <= PAD / 2 for c in sources)


def test_two_fingers():
    placement = placed("inv_ng2")
    check_geometry(placement)
    assert len(placement.slots) == 2
    first, second = placement.slots
    assert first.n.device == second.n.device == "MN1"
    assert first.n.right == second.n.left
    assert second.x - first.x == pytest.approx(PITCH)
    assert first.n.w == pytest.approx(0.74)


# domino AND2 stack

def test_and2_pad_between_crossings():
    placement = placed("dand2")
    check_geometry(placement)
    _, slot = slot_of(placement, "MA")
    (left,), (right,) = neighbours(placement, slot)
    assert {left.net, right.net} == {"dyn", "stack"}
    assert left.crosses and right.crosses
    assert slot.pad_x - PAD / 2 - (left.x + STRIP / 2) >= RULES["M1.b"] - EPS
    assert (right.x - STRIP / 2) - (slot.pad_x + PAD / 2) >= RULES["M1.b"] - EPS
    spread = PAD + STRIP + 2 * RULES["M1.b"] - PITCH
    assert spread == pytest.approx(0.27)
    assert right.x - left.x >= PITCH + spread - EPS


def test_and2_shares_diffusion():
    placement = placed("dand2")
    assert placement.breaks == 1
    inverter, _ = slot_of(placement, "MNI")
    foot, _ = slot_of(placement, "MF")
    assert abs(inverter - foot) == 1
    assert [c.net for c in placement.columns if c.row == "n"].count("VSS") == 1
    assert sum(c.row == "n" and c.net == "stack" for c in placement.columns) == 1
    assert any(c.row == "n" and c.net == "n_foot" for c in placement.columns)
    stack, _ = slot_of(placement, "MB")
    assert abs(stack - slot_of(placement, "MA")[0]) == 1


def test_and2_repeats():
    assert placed("dand2") == placed("dand2")


# domino OR3 stack

def test_or3():
    placement = placed("dor3")
    check_geometry(placement)
    assert placement.breaks == 0
    assert placement == placed("dor3")
    squeezed = []
    for index, slot in enumerate(placement.slots):
        left, right = crossings_beside(placement, index)
        if left and right:
            squeezed.append(slot)
            assert right[0].x - left[-1].x >= PAD + STRIP + 2 * RULES["M1.b"] - EPS
            assert slot.pad_x - PAD / 2 - (left[-1].x + STRIP / 2) >= RULES["M1.b"] - EPS
            assert (right[0].x - STRIP / 2) - (slot.pad_x + PAD / 2) >= RULES["M1.b"] - EPS
    assert [slot.n.gate for slot in squeezed] == ["C"]
    (left,), (right,) = crossings_beside(placement, placement.slots.index(squeezed[0]))
    assert (left.net, right.net, left.row, right.row) == ("dyn", "dyn", "n", "p")


# greedy order above the exhaustive limit

def test_chain_greedy():
    placement = placed("chain10")
    check_geometry(placement)
    assert len(placement.slots) == 10 >= place.EXHAUSTIVE
    assert placement.breaks == 8
    assert placement == placed("chain10")


# cells without devices and bad input

@pytest.mark.parametrize("name", ["aglay_tap", "aglay_fill_1", "aglay_fill_2"])
def test_empty(name):
    placement = place.place(cdl.read(ROOT / "cells" / f"{name}.cdl"), RULES, SITE, GRID)
    assert placement.slots == () and placement.columns == ()
    assert placement.sites == 0


def test_short_gate():
    with pytest.raises(PlaceError, match=r"short_gate: MN1 has l = 0.12 um, below Gat.a"):
        placed("short_gate")


def test_missing_rule():
    rules = dict(RULES)
    del rules["Cnt.d"]
    with pytest.raises(PlaceError, match="lacks Cnt.d"):
        place.place(cdl.read(CASES / "inv.cdl"), rules, SITE, GRID)


# kit rule table

def test_kit_rules():
    from aglay import rules
    table = rules.load()
    assert {name: table[name] for name in RULES} == RULES
    cell = cdl.read(CASES / "dand2.cdl")
    assert table.grid == GRID
    assert place.place(cell, table, SITE, table.grid) == place.place(cell, RULES, SITE, GRID)


def test_crossing_net_is_one_straight_column():
    placement = placed("inv")
    crossing = {(c.row, c.net): c.x for c in placement.columns if c.crosses}
    assert crossing[("n", "Y")] == crossing[("p", "Y")]


def test_coarser_grid_moves_the_placement():
    coarse = 2 * GRID
    on_coarse = lambda x: abs(x / coarse - round(x / coarse)) < EPS
    fine = placed("inv")
    placement = place.place(cdl.read(CASES / "inv.cdl"), RULES, SITE, coarse)
    (slot,) = placement.slots
    assert all(on_coarse(x) for x in (slot.x, slot.pad_x, slot.contact_x))
    assert all(on_coarse(column.x) for column in placement.columns)
    assert slot.pad_x != fine.slots[0].pad_x
    assert place.Sizes(RULES, SITE, coarse).active_keep[0] * coarse > RULES["Act.b"] / 2
