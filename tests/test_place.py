import math
from dataclasses import replace
from pathlib import Path

import pytest

from aglay import build, cdl, geometry, order, place
from aglay import table as cell_table
from aglay.place import PlaceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "place"
SITE = 0.48
GRID = 0.005
EPS = 1e-6
RULES = {
    "Gat.a": 0.13, "Gat.b": 0.18, "Cnt.a": 0.16, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.f": 0.11,
    "Act.b": 0.21, "M1.a": 0.16, "M1.b": 0.18, "M1.c": 0.0, "M1.c1": 0.05, "M1.d": 0.09, "pSD.c": 0.18,
    "V1.a": 0.19, "V1.c1": 0.05,
}
PAD, PAD_HEIGHT = geometry.pad_size(RULES, GRID)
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
    assert all(on_grid(x) for slot in slots for head in slot.gate_heads() for x in (slot.x, head.pad_x, head.contact_x))
    assert all(on_grid(column.x) for column in columns)

    # contacts on active clear every gate of their row
    for column in (c for c in columns if c.contact):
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
    heads = [head for slot in slots for head in slot.gate_heads()]
    for head in heads:
        for x in crossings:
            assert abs(head.pad_x - x) >= head.pad_width / 2 + STRIP / 2 + RULES["M1.b"] - EPS
        assert abs(head.contact_x - head.pad_x) <= (head.pad_width - RULES["Cnt.a"]) / 2 - RULES["M1.c"] + EPS
    for a, b in zip(heads, heads[1:]):
        assert b.pad_x - a.pad_x >= (a.pad_width + b.pad_width) / 2 + RULES["M1.b"] - EPS

    # poly stripes and contact landings; a split slot's heads clear the other gate's stub
    def poly(slot):
        length = max(f.l for f in (slot.n, slot.p) if f)
        contacts = [head.contact_x for head in slot.gate_heads()]
        return min([slot.x - length / 2] + [x - LANDING for x in contacts]), \
            max([slot.x + length / 2] + [x + LANDING for x in contacts])
    for a, b in zip(slots, slots[1:]):
        assert poly(b)[0] - poly(a)[1] >= RULES["Gat.b"] - EPS
    for slot in (s for s in slots if s.split):
        length = max(slot.n.l, slot.p.l)
        n_head, p_head = slot.gate_heads()
        assert (n_head.row, p_head.row) == ("n", "p")
        assert slot.x - length / 2 - (n_head.contact_x + LANDING) >= RULES["Gat.b"] - EPS
        assert p_head.contact_x - LANDING - (slot.x + length / 2) >= RULES["Gat.b"] - EPS

    # side keep-out
    edges = [(c.x - RULES["Cnt.a"] / 2 - RULES["Cnt.c"], c.x + RULES["Cnt.a"] / 2 + RULES["Cnt.c"],
              RULES["Act.b"] if c.row == "n" else max(RULES["Act.b"], 2 * RULES["pSD.c"])) for c in columns]
    edges += [(*poly(s), RULES["Gat.b"]) for s in slots]
    edges += [(h.pad_x - h.pad_width / 2, h.pad_x + h.pad_width / 2, RULES["M1.b"]) for h in heads]
    for low, high, space in edges:
        assert low >= space / 2 - EPS
        assert placement.width - high >= space / 2 - EPS


# pad size

def test_pad_size():
    assert (PAD, PAD_HEIGHT) == (0.30, 0.30)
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
    (left, *_), (right, *_) = neighbours(placement, slot)
    assert left.row == right.row == "n"
    assert {left.net, right.net} == {"dyn", "stack"}
    assert left.crosses and right.crosses
    assert slot.pad_x - PAD / 2 - (left.x + STRIP / 2) >= RULES["M1.b"] - EPS
    assert (right.x - STRIP / 2) - (slot.pad_x + PAD / 2) >= RULES["M1.b"] - EPS
    spread = PAD + STRIP + 2 * RULES["M1.b"] - PITCH
    assert spread == pytest.approx(0.31)
    assert right.x - left.x >= PITCH + spread - EPS


def test_and2_shares_diffusion():
    # the stack shares its slots with the precharger and the keeper, which saves the break by gate pairing
    placement = placed("dand2")
    assert placement.breaks == 0
    assert {(slot.n.device, slot.p.device) for slot in placement.slots if slot.n.gate != slot.p.gate} == {
        ("MA", "MPS"), ("MB", "MK")}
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


@pytest.mark.parametrize("path", [CASES / "dand2.cdl", ROOT / "tests" / "cases" / "synth" / "synth_dand2.cdl"])
@pytest.mark.parametrize("held, free", [(("CLK", "A", "B"), True), (("CLK", "A", "B"), False), (("A",), True)])
def test_and2_first_candidate_puts_a_between_dyn_and_stack(shape, path, held, free):
    found = place.candidates(cdl.read(path), RULES, SITE, GRID, held=held, free=free)
    placement = next(candidate for candidate in found if isinstance(candidate, place.Placement))
    check_geometry(placement)
    check_a_between_dyn_and_stack(placement, shape)


def test_library_and2_is_built_with_a_between_dyn_and_stack(tmp_path, table, shape):
    cell = cdl.read(ROOT / "cells" / "aglay_dand2_1.cdl")
    entry = cell_table.read()["aglay_dand2_1"]
    gds = tmp_path / "gds" / "aglay_dand2_1.gds"
    result = build.synthesise(cell, build.ports(cell, entry), entry, tmp_path, table, shape, gds)
    check_a_between_dyn_and_stack(result.placement, shape)


def check_a_between_dyn_and_stack(placement, shape):
    index, slot = next((i, s) for i, s in enumerate(placement.slots) if s.n and s.n.gate == "A")
    (pad,) = [head for head in slot.gate_heads() if head.net == "A"]
    (left,), (right,) = neighbours(placement, replace(slot, p=None))
    assert {left.net, right.net} == {"dyn", "stack"}
    assert left.crosses and right.crosses

    # the pad keeps M1.b from every crossing strip on either side of the gate
    before, after = crossings_beside(placement, index)
    assert left in before and right in after
    half = pad.pad_width / 2
    assert all(pad.pad_x - half - (c.x + STRIP / 2) >= RULES["M1.b"] - EPS for c in before)
    assert all((c.x - STRIP / 2) - (pad.pad_x + half) >= RULES["M1.b"] - EPS for c in after)

    # a held pad covers a Via1 landing centred on a Metal2 track
    if placement.variant == "held":
        landing = RULES["V1.a"] + 2 * RULES["V1.c1"]
        slack = (pad.pad_width - landing) / 2
        assert any(abs(pad.pad_x - track) <= slack + EPS for track in shape.m2_tracks(placement.width))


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


# greedy order at the exhaustive limit: ten single slots give 1024 states

def test_chain_greedy():
    placement = placed("chain10")
    check_geometry(placement)
    assert 2 ** len(placement.slots) == 1 << order.EXHAUSTIVE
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
    assert geometry.Sizes(RULES, SITE, coarse).active_keep[0] * coarse > RULES["Act.b"] / 2


# folding

def test_build_folds_with_the_template_bands(monkeypatch, bands, table, shape):
    seen = []

    def stop(cell, found, grid):
        seen.append((found, grid))
        raise PlaceError("stopped at the fold")

    monkeypatch.setattr(place, "fold", stop)
    with pytest.raises(PlaceError, match="stopped at the fold"):
        build.synthesise(cdl.read(CASES / "inv_fold.cdl"), None, None, None, table, shape, None)
    assert seen == [(bands, table.grid)]


def test_kit_sized_pmos_stays_one_finger(bands):
    cell = place.fold(cdl.read(CASES / "inv_fold.cdl"), bands, GRID)
    devices = {device.name: device for device in cell.devices}
    assert (devices["MP1"].nf, devices["MP1"].w) == (1, 1.12)
    assert (devices["MN1"].nf, devices["MN1"].w) == (1, 0.74)


def resized(row, width, bands, nf=1):
    cell = cdl.read(CASES / "inv_fold.cdl")
    index = 0 if row == "n" else 1
    devices = list(cell.devices)
    devices[index] = replace(devices[index], w=width, nf=nf)
    folded = place.fold(replace(cell, devices=tuple(devices)), bands, GRID)
    return folded.devices[index]


def steps(value):
    return round(value / GRID)


@pytest.mark.parametrize("width, widths", [(1.12, (1.12,)), (2.24, (1.12, 1.12)), (1.125, (0.565, 0.56))])
def test_stated_folds_on_the_p_band(bands, width, widths):
    assert bands["p"] == pytest.approx(1.12)
    device = resized("p", width, bands)
    assert (device.nf, device.finger_widths) == (len(widths), widths)


@pytest.mark.parametrize("row", ["n", "p"])
@pytest.mark.parametrize("multiple, past, count", [(1, 0, 1), (1, 1, 2), (2, 0, 2), (2, 1, 3)])
def test_fold_at_the_band_edge(bands, row, multiple, past, count):
    width = round(multiple * bands[row] + past * GRID, 6)
    device = resized(row, width, bands)
    widths = list(device.finger_widths)
    assert device.nf == len(widths) == count
    assert max(widths) <= bands[row] + EPS
    assert sum(steps(w) for w in widths) == steps(width)


@pytest.mark.parametrize("row, width, nf, expected", [
    ("p", 2.245, 1, (0.75, 0.75, 0.745)),
    ("p", 1.155, 1, (0.58, 0.575)),
    ("n", 1.155, 1, (0.58, 0.575)),
    ("n", 1.155, 2, (0.58, 0.575)),
    ("n", 0.745, 1, (0.745,)),
])
def test_folded_fingers_add_up_to_the_netlist_width(bands, row, width, nf, expected):
    # fingers one grid step apart where the steps do not divide evenly
    device = resized(row, width, bands, nf)
    widths = tuple(device.finger_widths)
    assert widths == expected
    assert all(w == pytest.approx(steps(w) * GRID, abs=1e-9) for w in widths)
    assert sum(steps(w) for w in widths) == steps(width)
    assert device.w == pytest.approx(width, abs=1e-9)


def test_unequal_fingers_keep_their_widths_in_the_placement(bands):
    cell = cdl.read(CASES / "inv_fold.cdl")
    wide = replace(cell.devices[1], w=2.245)
    cell = place.fold(replace(cell, devices=(cell.devices[0], wide)), bands, GRID)
    placement = place.place(cell, RULES, SITE, GRID)
    check_geometry(placement)
    widths = sorted(slot.p.w for slot in placement.slots if slot.p is not None)
    assert widths == [0.745, 0.75, 0.75]


def test_unequal_fingers_share_a_slot(bands):
    cell = cdl.read(CASES / "inv_fold.cdl")
    wide = replace(cell.devices[1], w=2.24)
    cell = place.fold(replace(cell, devices=(cell.devices[0], wide)), bands, GRID)
    placement = place.place(cell, RULES, SITE, GRID)
    check_geometry(placement)
    assert len(placement.slots) == 2
    assert sum(slot.n is not None and slot.p is not None for slot in placement.slots) == 1
    assert all(slot.p is not None for slot in placement.slots)


def test_fingers_take_their_widths_in_index_order(bands):
    cell = cdl.read(CASES / "inv_fold.cdl")
    wide = replace(cell.devices[1], w=2.245)
    cell = place.fold(replace(cell, devices=(cell.devices[0], wide)), bands, GRID)
    for candidate in place.candidates(cell, RULES, SITE, GRID):
        assert [slot.p.w for slot in candidate.slots if slot.p is not None] == [0.75, 0.75, 0.745]


@pytest.mark.parametrize("nf, widths", [(2, (0.37,)), (0, ()), (2, (0.37, 0.0))])
def test_garbled_fingers(nf, widths):
    cell = cdl.read(CASES / "inv.cdl")
    device = replace(cell.devices[0], nf=nf, widths=widths)
    with pytest.raises(PlaceError, match="inv: MN1 has nf = .* but finger widths"):
        list(place.candidates(replace(cell, devices=(device, cell.devices[1])), RULES, SITE, GRID))


# fingers as separate devices

def layout(candidate):
    return tuple((slot.n, slot.p) for slot in candidate.slots)


def test_four_finger_inverter_candidates_are_distinct():
    found = list(place.candidates(cdl.read(CASES / "inv4.cdl"), RULES, SITE, GRID))
    assert all(isinstance(candidate, place.Placement) for candidate in found)
    layouts = [layout(candidate) for candidate in found]
    assert len(set(layouts)) == len(layouts) == 4
    assert all(candidate.breaks == 0 for candidate in found)
    assert {(slots[0][0].left, slots[0][1].left) for slots in layouts} == {
        ("VSS", "VDD"), ("VSS", "Y"), ("Y", "VDD"), ("Y", "Y")}
    assert [order.strap_crossings(slots) for slots in layouts] == [2, 3, 3, 4]


def test_four_finger_inverter_held_pads_give_two_variants_an_order():
    found = list(place.candidates(cdl.read(CASES / "inv4.cdl"), RULES, SITE, GRID, held=("A",)))
    assert len(found) == 8
    assert len({layout(candidate) for candidate in found}) == 4
    assert sorted(candidate.order for candidate in found) == [1, 1, 2, 2, 3, 3, 4, 4]


def test_fingers_sit_apart_to_save_a_break():
    placement = placed("split_fingers")
    check_geometry(placement)
    assert placement.breaks == 0
    where = [i for i, slot in enumerate(placement.slots) if slot.n and slot.n.device == "MB"]
    assert len(where) == 2 and where[1] - where[0] > 1


def finger_counts(pairing):
    counts = {}
    for n_device, p_device, count in pairing:
        for device in (n_device, p_device):
            if device is not None:
                counts[device.name] = counts.get(device.name, 0) + count
    return counts


def test_pairings_are_bounded(bands):
    cell = cdl.read(CASES / "latch20.cdl")
    found = list(order.pairings(place.fold(cell, bands, GRID).devices))
    assert 1 < len(found) <= order.PAIRINGS
    for pairing in found:
        assert finger_counts(pairing) == {d.name: d.nf * d.m for d in place.fold(cell, bands, GRID).devices}


def test_twenty_devices_take_the_greedy_search(bands):
    cell = place.fold(cdl.read(CASES / "latch20.cdl"), bands, GRID)
    found = [c for c in place.candidates(cell, RULES, SITE, GRID, reserve=0) if isinstance(c, place.Placement)]
    assert len(found) == place.CANDIDATES
    assert len({layout(candidate) for candidate in found}) == len(found)
    check_geometry(found[0])


# rail strap crossings

def finger(device, left, right, gate="A"):
    return order.Finger(device, gate, left, right, 0.74, 0.13)


@pytest.mark.parametrize("nets, count", [
    (["VSS", "Y", "VSS"], 0),
    (["Y", "VSS", "Y"], 1),
    (["Y", "VSS", "Y", "VSS", "Y"], 2),
    (["Y", "VSS", "x", "VSS", "Y"], 2),
    (["Y", "VSS", "x", "VSS", "Y", "x"], 3),
    (["VSS", "Y", "x", "Y", "VSS"], 0),
])
def test_strap_crossings_in_the_n_band(nets, count):
    slots = [(finger("MN", a, b), None) for a, b in zip(nets, nets[1:])]
    assert order.strap_crossings(slots) == count


def test_strap_crossings_across_a_break_and_in_the_p_band():
    # a break leaves both its columns in the band, so Y still passes the VDD column in the second case
    slots = [(None, finger("MP1", "Y", "VDD")), (None, finger("MP2", "VDD", "x"))]
    assert order.strap_crossings(slots) == 0
    slots = [(None, finger("MP1", "Y", "VDD")), (None, finger("MP2", "x", "Y"))]
    assert order.strap_crossings(slots) == 1
    slots = [(None, finger("MP1", "Y", "VDD")), (None, finger("MP2", "VDD", "Y"))]
    assert order.strap_crossings(slots) == 1
    slots = [(finger("MN", "Y", "VDD"), finger("MP", "Y", "VSS"))]
    assert order.strap_crossings(slots) == 0
    assert order.strap_crossings([]) == 0


def nor2_orders():
    cell = cdl.read(ROOT / "tests" / "cases" / "synth" / "synth_nor2.cdl")
    sizes = geometry.Sizes(RULES, SITE, GRID)
    found = list(place.arrangements(cell, sizes, place.crossing_nets(cell.devices), 1))
    fewer = next(entry for entry in found if order.strap_crossings(entry[2]) == 0)
    more = next(entry for entry in found if order.strap_crossings(entry[2]) == 1)
    return cell, fewer, more


def ranked(monkeypatch, cell, entries):
    monkeypatch.setattr(place, "arrangements", lambda *args: iter(entries))
    return [layout(candidate) for candidate in place.candidates(cell, RULES, SITE, GRID)]


def test_strap_crossings_rank_before_sites(monkeypatch):
    cell, fewer, more = nor2_orders()
    sites = {}
    for entry in (fewer, more):
        (candidate,) = ranked(monkeypatch, cell, [entry])
        sites[order.strap_crossings(candidate)] = next(
            c.sites for c in place.candidates(cell, RULES, SITE, GRID) if layout(c) == candidate)
    assert sites[0] > sites[1]
    for entries in ([fewer, more], [more, fewer]):
        first, second = ranked(monkeypatch, cell, entries)
        assert [order.strap_crossings(first), order.strap_crossings(second)] == [0, 1]


def test_breaks_rank_before_strap_crossings(monkeypatch):
    cell, fewer, more = nor2_orders()
    # turn the second P finger round: its band breaks, and still no net passes a strap
    slots = list(fewer[2])
    n_finger, p_finger = slots[1]
    slots[1] = (n_finger, replace(p_finger, left=p_finger.right, right=p_finger.left))
    broken = (1, fewer[1], slots)
    assert order.strap_crossings(slots) == 0
    for entries in ([broken, more], [more, broken]):
        first, second = ranked(monkeypatch, cell, entries)
        assert (order.strap_crossings(first), order.strap_crossings(second)) == (1, 0)
        assert layout_breaks(second) == 1


def test_demand_spans_each_signal_net_from_its_first_terminal_to_its_last():
    # in half slots: Y from the first column (2) to the third gate (5), Z over the last slot (4 to 6)
    slots = [(finger("MN1", "VSS", "Y", "A"), None), (finger("MN2", "Y", "Z", "B"), None),
             (finger("MN3", "VSS", "Z", "Y"), None)]
    assert place.demand(slots) == 5
    assert place.demand([(replace(f, left=f.right, right=f.left), p) for f, p in slots[::-1]]) == 5
    renamed = [(replace(f, left="n0" if f.left == "VSS" else f.left), p) for f, p in slots]
    assert place.demand(renamed) == 5 + 4
    assert place.demand([(None, finger("MP1", "VDD", "Y")), (None, finger("MP2", "VDD", "Y"))]) == 2 + 2
    assert place.demand([]) == 0
    with pytest.raises(AttributeError):
        place.demand([("MN1", None)])


def xor2_orders():
    # two orders whose ranks and demands disagree: one break fewer but more demand, and the other way round
    cell = cdl.read(ROOT / "tests" / "cases" / "synth" / "synth_xor2.cdl")
    sizes = geometry.Sizes(RULES, SITE, GRID)
    found = list(place.arrangements(cell, sizes, place.crossing_nets(cell.devices), 1))
    best = min(found, key=lambda entry: (entry[0], order.strap_crossings(entry[2])))
    fewer_breaks = max((e for e in found if e[0] == best[0]), key=lambda entry: place.demand(entry[2]))
    less_demand = min((e for e in found if e[0] > best[0]), key=lambda entry: place.demand(entry[2]))
    assert place.demand(less_demand[2]) < place.demand(fewer_breaks[2])
    return cell, best, fewer_breaks, less_demand


@pytest.mark.parametrize("swap", [False, True])
def test_reserve_orders_follow_the_ranked_ones_by_demand(monkeypatch, swap):
    cell, best, fewer_breaks, less_demand = xor2_orders()
    spare = [less_demand, fewer_breaks] if swap else [fewer_breaks, less_demand]
    monkeypatch.setattr(place, "arrangements", lambda *args: iter([best] + spare))
    orders = lambda **options: list(dict.fromkeys(
        tuple(layout(c)) for c in place.candidates(cell, RULES, SITE, GRID, count=1, **options)))
    first = tuple(best[2])
    assert orders(reserve=0) == [first]
    assert orders(reserve=1) == [first, tuple(less_demand[2])]
    assert orders(reserve=2) == [first, tuple(less_demand[2]), tuple(fewer_breaks[2])]
    assert orders() == orders(reserve=2)


def test_reserve_orders_are_numbered_after_the_ranked_ones(bands):
    cell = place.fold(cdl.read(CASES / "latch20.cdl"), bands, GRID)
    found = [c for c in place.candidates(cell, RULES, SITE, GRID, count=2, reserve=3)]
    assert all(isinstance(c, place.Placement) for c in found)
    assert sorted({c.order for c in found}) == [1, 2, 3, 4, 5]
    assert [c.order for c in found] == sorted(c.order for c in found)
    assert len({layout(c) for c in found}) == 5
    demands = [place.demand(layout(c)) for c in found if c.order > 2]
    assert demands == sorted(demands)
    main = [c for c in place.candidates(cell, RULES, SITE, GRID, count=2, reserve=0)]
    assert [layout(c) for c in main] == [layout(c) for c in found[:len(main)]]


def layout_breaks(slots):
    runs = sum(1 for row in (0, 1) for k, slot in enumerate(slots) if slot[row] is not None
               and (k == 0 or slots[k - 1][row] is None or slots[k - 1][row].right != slot[row].left))
    return runs - sum(any(slot[row] for slot in slots) for row in (0, 1))


# series nodes

def test_series_node_gets_no_contact():
    placement = placed("nand2")
    check_geometry(placement)
    bare = [c for c in placement.columns if not c.contact]
    assert [(c.row, c.net) for c in bare] == [("n", "n1")]
    assert all(c.contact for c in placement.columns if c.net != "n1")


def test_series_node_that_is_a_port_keeps_its_contact():
    placement = placed("nand2_tapped")
    check_geometry(placement)
    assert all(c.contact for c in placement.columns)
    assert any(c.net == "n1" for c in placement.columns)


# input pads on Metal2 tracks

def on_track(x):
    return abs((x - SITE / 2) / SITE - round((x - SITE / 2) / SITE)) < EPS


def test_input_pad_is_held_to_a_track():
    placement = place.place(cdl.read(CASES / "nand2.cdl"), RULES, SITE, GRID, held=("A", "B"), free=False)
    check_geometry(placement)
    pads = {slot.n.gate: slot for slot in placement.slots if slot.n}
    for net in ("A", "B"):
        assert on_track(pads[net].pad_x)
        assert pads[net].pad_width == pytest.approx(0.30)


def inverter_geometry():
    cell = cdl.read(CASES / "inv.cdl")
    sizes = geometry.Sizes(RULES, SITE, GRID)
    crossing = place.crossing_nets(cell.devices)
    _, _, slots = next(place.arrangements(cell, sizes, crossing, 1))
    return sizes, geometry.Geometry(sizes, slots, crossing, held=("A",))


@pytest.mark.parametrize("contact, track", [(0.96, None), (1.15, 1.2), (1.2, 1.2)])
def test_held_pad_reaches_a_track_only_within_its_slide(contact, track):
    # the contact holds the 0.30 um pad to within 0.07 um of it, and the crossing keeps it above 0.89 um
    sizes, system = inverter_geometry()
    width = round(3 * SITE / GRID)
    packed = system.solve()
    shift = (width - packed[1]) // 2
    pins = [(1, width)] + [(v, packed[v] + shift) for v in system.gates + [c["node"] for c in system.columns]]
    pins.append((system.contacts[0], round(contact / GRID)))
    held, missed = system.hold(pins, width)
    if track is None:
        assert (held, missed) == (None, "A")
    else:
        centre = dict(held)[system.pads[0]] + system.pad_widths[0] // 2
        assert centre * GRID == pytest.approx(track)


def test_candidate_whose_pad_misses_every_track_is_dropped(monkeypatch):
    calls = []
    original = geometry.Geometry.hold

    def first_fails(self, pins, width, near=None):
        calls.append(self)
        if calls[0] is self:
            return None, "A"
        return original(self, pins, width, near)

    monkeypatch.setattr(geometry.Geometry, "hold", first_fails)
    found = list(place.candidates(cdl.read(CASES / "nand2.cdl"), RULES, SITE, GRID, held=("A",), count=2, free=False, reserve=0))
    assert isinstance(found[0], place.Placement) and found[0].order == 2
    assert isinstance(found[1], PlaceError) and "input pad of A reaches no Metal2 track" in str(found[1])
    chosen, tried = place.choose("nand2", iter(found[::-1]), lambda placement: placement)
    assert chosen is found[0] and tried == 2


def test_variants_rank_by_their_own_sites(monkeypatch):
    # a held variant one site wider than the next order's ranks behind it
    original = geometry.Geometry.finish

    def wider_when_held(self, extra_sites=0):
        return original(self, extra_sites + (1 if self.held and self.slots[0][0].gate == "A" else 0))

    monkeypatch.setattr(geometry.Geometry, "finish", wider_when_held)
    found = list(place.candidates(cdl.read(CASES / "nand2.cdl"), RULES, SITE, GRID, held=("A", "B"), count=2, reserve=0))
    sites = [candidate.sites for candidate in found]
    assert sites == sorted(sites)


# candidate choice

def test_infeasible_first_candidate_then_a_feasible_one():
    chosen, tried = place.choose("probe", iter([PlaceError("probe: first contradicts"), "second"]), lambda c: c.upper())
    assert (chosen, tried) == ("SECOND", 2)


def test_every_candidate_infeasible_names_the_best():
    found = [PlaceError("probe: first contradicts"), PlaceError("probe: second contradicts")]
    with pytest.raises(PlaceError, match=r"probe: first contradicts \(the best of 2 candidates; every one failed\)"):
        place.choose("probe", iter(found), lambda c: c)


def test_candidate_that_fails_to_route_is_dropped():
    def attempt(candidate):
        if candidate == "first":
            raise ValueError("net Y cannot be routed")
        return candidate

    assert place.choose("probe", iter(["first", "second"]), attempt, (ValueError,)) == ("second", 2)
    with pytest.raises(PlaceError, match="net Y cannot be routed"):
        place.choose("probe", iter(["first"]), attempt, (ValueError,))


def test_no_candidate_at_all_fails():
    with pytest.raises(PlaceError, match="no candidate"):
        place.choose("probe", iter([]), lambda c: c)


def test_contradiction_names_its_cycle():
    sizes, system = inverter_geometry()
    system.ge(system.gates[0], 1, 1)
    with pytest.raises(PlaceError, match="contradict each other: .*gate 1 \\(A\\)"):
        system.solve()


def test_free_pads_come_first_only_where_they_save_a_site():
    found = list(place.candidates(cdl.read(CASES / "nand2.cdl"), RULES, SITE, GRID, held=("A", "B"), count=1, reserve=0))
    first, second = found
    held = lambda placement: all(on_track(slot.pad_x) for slot in placement.slots)
    assert first.sites < second.sites and not held(first) and held(second)
    found = list(place.candidates(cdl.read(CASES / "inv.cdl"), RULES, SITE, GRID, held=("A",), count=1, reserve=0))
    assert found[0].sites == found[1].sites and held(found[0])


# nearest track for a held pad

def test_held_pad_takes_the_nearest_track_and_the_lower_on_a_tie():
    # in a five-site inverter row the pad reaches the Metal2 tracks of sites 3, 4 and 5
    sizes, system = inverter_geometry()
    width = 5 * sizes.site
    lower, middle, upper = (sizes.site // 2 + j * sizes.site for j in (2, 3, 4))
    cases = [(lower + 1, lower), (middle - 1, middle), (middle + 1, middle), (upper - 1, upper),
             ((lower + middle) // 2, lower), ((middle + upper) // 2, middle)]
    for target, track in cases:
        pins, missed = system.hold([(1, width)], width, near={system.pads[0]: target})
        assert missed is None
        assert (target, dict(pins)[system.pads[0]] + system.pad_widths[0] // 2) == (target, track)


# split-gate slots

SYNTH = ROOT / "tests" / "cases" / "synth"


def folded(path, bands):
    return place.fold(cdl.read(path), bands, GRID)


def arranged(cell):
    sizes = geometry.Sizes(RULES, SITE, GRID)
    return list(place.arrangements(cell, sizes, place.crossing_nets(cell.devices), 1))


def offered(cell):
    sizes = geometry.Sizes(RULES, SITE, GRID)
    return list(order.aligned(cell.devices, sizes, place.crossing_nets(cell.devices), 1))


def split(slots):
    return [(n.gate, p.gate) for n, p in slots if n is not None and p is not None and n.gate != p.gate]


def gates(slots):
    return [(n.gate if n else None, p.gate if p else None) for n, p in slots]


def window(slots, found):
    # the slots whose gate pairs read found, in either direction
    pairs = gates(slots)
    for k in range(len(slots) - len(found) + 1):
        if pairs[k:k + len(found)] in (found, found[::-1]):
            return slots[k:k + len(found)]
    return None


def chain(slots, row):
    # the nets along one band of neighbouring slots, or None where the diffusion breaks
    fingers = [slot[row] for slot in slots]
    if None in fingers or any(a.right != b.left for a, b in zip(fingers, fingers[1:])):
        return None
    return [fingers[0].left] + [finger.right for finger in fingers]


@pytest.mark.parametrize("name, output", [
    ("latch10", "Q"),
    pytest.param("latch20", "qi", marks=pytest.mark.xfail(strict=True, reason=(
        "on the template's 1.12 um P band MP7 and MP8 stay one finger, and the best order by gate has 3 breaks "
        "(8.54 um estimated); the split pairings reach 2 breaks (10.04 um) but price no lower than 40 against 28, "
        "so they are not offered"))),
])
def test_clocked_inverter_takes_split_slots_and_fewer_breaks(bands, name, output):
    found = arranged(folded(CASES / f"{name}.cdl", bands))
    by_gate = min(breaks for breaks, _, slots in found if not split(slots))
    breaks, _, slots = min(found, key=lambda entry: entry[:2])
    assert breaks < by_gate
    clocked = window(slots, [("D", "D"), ("CK", "ckb"), ("ckb", "CK"), (output, output)])
    assert clocked is not None
    assert chain(clocked, 0) in (["VSS", "a1", "n1", "a2", "VSS"], ["VSS", "a2", "n1", "a1", "VSS"])
    assert chain(clocked, 1) in (["VDD", "b1", "n1", "b2", "VDD"], ["VDD", "b2", "n1", "b1", "VDD"])


def test_transmission_gate_mux_pairs_each_gate_with_its_complement(bands):
    cell = folded(CASES / "tgmux2.cdl", bands)
    pairs = [{(n and n.name, p and p.name) for n, p, _ in pairing} for pairing in offered(cell)]
    assert any({("MN0", "MP0"), ("MN1", "MP1")} <= found for found in pairs)

    # both pass gates side by side, with A0, Y and A1 straight across the channel
    columns = []
    for *_, slots in arranged(cell):
        gate = window(slots, [("S_b", "S"), ("S", "S_b")])
        if gate is not None and chain(gate, 0) is not None:
            columns.append((chain(gate, 0), chain(gate, 1)))
    straight = [(nets, nets) for nets in (["A0", "Y", "A1"], ["A1", "Y", "A0"])]
    assert any(found in columns for found in straight)


CLOCKED = ("synth_clkinv", "synth_dand2", "synth_dff", "synth_dlat", "synth_mux2_tg")


@pytest.mark.parametrize("path", [path for path in sorted(SYNTH.glob("*.cdl")) if path.stem not in CLOCKED],
                         ids=lambda path: path.stem)
def test_static_cells_keep_their_gates_in_every_slot(bands, path):
    found = arranged(folded(path, bands))
    assert found and not any(split(slots) for *_, slots in found)


# synth_dff takes 9 s to arrange, so only the suite's build places it
@pytest.mark.parametrize("name", [name for name in CLOCKED if name != "synth_dff"])
def test_clocked_suite_cells_take_split_slots(bands, name):
    found = arranged(folded(SYNTH / f"{name}.cdl", bands))
    assert any(split(slots) for *_, slots in found)


def names(pairing):
    return tuple(sorted((n.name if n else "", p.name if p else "", count) for n, p, count in pairing))


def test_split_pairings_are_bounded(monkeypatch, bands):
    cell = folded(CASES / "latch10.cdl", bands)
    fingers = {device.name: device.nf * device.m for device in cell.devices}
    found = offered(cell)
    assert 1 < len(found) <= order.ALIGNED
    for pairing in found:
        assert finger_counts(pairing) == fingers
        assert any(n and p and n.gate != p.gate for n, p, _ in pairing)
    assert len({names(pairing) for pairing in found}) == len(found)
    for limit in (len(found) - 1, len(found)):
        monkeypatch.setattr(order, "ALIGNED", limit)
        assert offered(cell) == found[:limit]


def test_split_pairings_repeat(bands):
    latch = folded(CASES / "latch20.cdl", bands)
    assert offered(latch) == offered(latch)
    latch = folded(CASES / "latch10.cdl", bands)
    assert arranged(latch) == arranged(latch)


def test_one_band_only_offers_no_split():
    cell = cdl.read(CASES / "dor3.cdl")
    cell = replace(cell, devices=tuple(device for device in cell.devices if device.row == "n"))
    assert offered(cell) == []
    assert arranged(cell)


def two_slots(sizes, crossing):
    # a shared slot, then one that is split or shared
    units = [[(("x", "y"), ("x", "y"))], [(("y", "z"), ("y", "z"))]]
    return (order.Search(sizes, units, [1, 1], crossing, frozenset({1})).enter,
            order.Search(sizes, units, [1, 1], crossing).enter)


def test_split_slot_adds_its_width_and_a_second_pad():
    sizes = geometry.Sizes(RULES, SITE, GRID)
    split_enter, shared_enter = two_slots(sizes, {"y"})
    (runs, width), pads = split_enter(3, (0, 0), (1, 0))
    (shared_runs, shared_width), shared_pads = shared_enter(3, (0, 0), (1, 0))
    assert runs == shared_runs
    assert width - shared_width == sizes.split
    assert (pads, shared_pads) == (2, 1)

    # 2 (Gat.a/2 + Gat.b + Cnt.a/2 + Cnt.d) less the gate pitch, on each side: 0.56 um
    assert sizes.split * GRID == pytest.approx(2 * (2 * (RULES["Gat.a"] / 2 + RULES["Gat.b"] + LANDING) - PITCH))
    assert sizes.split * GRID == pytest.approx(0.56)

    sizes.split = 150
    split_enter, shared_enter = two_slots(sizes, set())
    assert split_enter(0, (0, 0), (1, 0))[0][1] - shared_enter(0, (0, 0), (1, 0))[0][1] == 150
    cluster = order.CLUSTER
    assert [split_enter(cluster - k, (0, 0), (1, 0))[1] for k in (3, 2, 1)] == [cluster - 1, cluster, cluster]
    assert [shared_enter(cluster - k, (0, 0), (1, 0))[1] for k in (2, 1)] == [cluster - 1, cluster]
