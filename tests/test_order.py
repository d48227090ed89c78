import math
from pathlib import Path

import pytest

from aglay import cdl, geometry, order, place
from test_place import GRID, RULES, SITE

CASES = Path(__file__).resolve().parent / "cases" / "place"


# cells are read without folding, because no device here is wider than its band

def read(name):
    return cdl.read(CASES / f"{name}.cdl")


def sizes():
    return geometry.Sizes(RULES, SITE, GRID)


def split_pairs(slots):
    return frozenset((n.device, p.device) for n, p in slots if order.is_split((n, p)))


def offered_pairs(pairing):
    return frozenset((n.name, p.name) for n, p, _ in pairing if n and p and n.gate != p.gate)


def split_pairings(cell):
    return list(order.aligned(cell.devices, sizes(), place.crossing_nets(cell.devices), 1))


def unpaired(pairing):
    return sum(count for n, p, count in pairing if n is None or p is None)


# exhaustive or greedy order search

def searches(monkeypatch, cell):
    # the search each module runs, with its count of states
    found = set()
    for module in (place, order):
        class Recorded(order.Search):
            where = module.__name__

            def exhaustive(self):
                found.add((self.where, math.prod(count + 1 for count in self.counts), "exhaustive"))
                return super().exhaustive()

            def greedy(self, seed):
                found.add((self.where, math.prod(count + 1 for count in self.counts), "greedy"))
                return super().greedy(seed)

        monkeypatch.setattr(module, "Search", Recorded)
    crossing = place.crossing_nets(cell.devices)
    assert list(place.arrangements(cell, sizes(), crossing, 1))
    return found


@pytest.mark.parametrize("name, states, search", [("chain9", 512, "exhaustive"), ("chain10", 1024, "greedy")],
                         ids=["below", "at"])
def test_order_search_is_exhaustive_below_1024_states(monkeypatch, name, states, search):
    # one unit a slot: the gate pairing and each band alone have 2 ** slots states
    assert 1 << order.EXHAUSTIVE == 1024
    found = searches(monkeypatch, read(name))
    assert found == {("aglay.place", states, search), ("aglay.order", states, search)}


# runs of split slots

def runs(monkeypatch, cell):
    # how often each run of neighbouring split slots occurs in the alignments that price below every alignment by
    # gate alone, the runs of the alignments at exactly that price, and the pairings offered
    crossing = place.crossing_nets(cell.devices)
    aligned = []
    original = order.align

    def align(n_row, p_row, crossing, allowed):
        slots = original(n_row, p_row, crossing, allowed)
        aligned.append((allowed, slots))
        return slots

    monkeypatch.setattr(order, "align", align)
    offers = split_pairings(cell)
    monkeypatch.setattr(order, "align", original)

    bar = min(order.price(slots, crossing) for allowed, slots in aligned if not allowed)
    counts, at_bar = {}, set()
    for allowed, slots in aligned:
        value = order.price(slots, crossing)
        if not allowed or value > bar:
            continue
        run = []
        for n, p in slots + [(None, None)]:
            if order.is_split((n, p)):
                run.append((n.device, p.device))
            elif run:
                if value < bar:
                    counts[frozenset(run)] = counts.get(frozenset(run), 0) + 1
                else:
                    at_bar.add(frozenset(run))
                run = []
    return counts, at_bar, [offered_pairs(pairing) for pairing in offers]


def test_run_at_half_the_top_count_is_offered(monkeypatch):
    # both transmission gates side by side recur 8 times in either pairing, and each single split slot 4 times
    counts, _, offers = runs(monkeypatch, read("tg_pair"))
    top = max(counts.values())
    singles = [offer for offer in offers if len(offer) == 1]
    assert singles
    assert all(2 * counts[offer] == top for offer in singles)


def test_run_under_half_the_top_count_is_not_offered(monkeypatch):
    # the transmission gate's own split slot recurs 11 times, and every other run 5 times at most
    counts, _, offers = runs(monkeypatch, read("tg_clocked"))
    gate = frozenset({("MN0", "MP1")})
    assert counts[gate] == 11
    assert max(count for run, count in counts.items() if run != gate) == 5
    assert offers == [gate]


def test_recurring_runs_that_share_no_device_are_offered_together(monkeypatch):
    # latch10: the clocked stack recurs 4 times and four single split slots twice each, with no device in common
    counts, _, offers = runs(monkeypatch, read("latch10"))
    top = max(counts.values())
    recurring = [run for run, count in counts.items() if 2 * count >= top]
    assert len(recurring) == 5
    devices = [device for run in recurring for pair in run for device in pair]
    assert len(devices) == len(set(devices)) == 12
    assert offers[0] == frozenset().union(*recurring)

    # dand2: both recurring runs hold MA beside MPS, so each is offered alone
    counts, _, offers = runs(monkeypatch, read("dand2"))
    assert all(("MA", "MPS") in run for run in counts)
    assert sorted(offers, key=len) == sorted(counts, key=len)


def test_run_that_leaves_more_fingers_unpaired_is_dropped(monkeypatch):
    # MN1 beside MP4 recurs as often as any single split slot of latch10, but leaves MP1 and MN4 without a partner
    # where the gate pairing leaves none
    cell = read("latch10")
    counts, _, offers = runs(monkeypatch, cell)
    fewest = unpaired(next(order.pairings(cell.devices)))
    assert fewest == 0
    alone = frozenset({("MN1", "MP4")})
    assert 2 * counts[alone] >= max(counts.values())
    assert alone not in offers
    assert all(unpaired(pairing) <= fewest for pairing in split_pairings(cell))

    # MN3 beside MP2 leaves exactly as many unpaired as the gate pairing, and is offered
    cell = read("nor2_tg_clocked")
    fewest = unpaired(next(order.pairings(cell.devices)))
    found = {offered_pairs(pairing): unpaired(pairing) for pairing in split_pairings(cell)}
    assert found[frozenset({("MN3", "MP2")})] == fewest == 3


def test_alignment_at_the_gate_price_adds_no_run(monkeypatch):
    # an alignment that puts MN7 beside MP4 prices the same as the best by gate, so that run is never offered
    counts, at_bar, offers = runs(monkeypatch, read("nor2_tg_clocked"))
    beside = ("MN7", "MP4")
    assert any(beside in run for run in at_bar)
    assert not any(beside in run for run in counts)
    assert not any(beside in offer for offer in offers)
    assert len(offers) == 3


# split pairings against the price by gate

def prices(monkeypatch, cell):
    # the best price of the orders of each split pairing, less the best price of an order by gate alone, and the
    # split pairings whose orders are offered
    priced = []
    original = place.price

    def price(slots, crossing):
        value = original(slots, crossing)
        priced.append((split_pairs(slots), value))
        return value

    monkeypatch.setattr(place, "price", price)
    found = list(place.arrangements(cell, sizes(), place.crossing_nets(cell.devices), 1))
    bar = min(value for pairs, value in priced if not pairs)
    best = {}
    for pairs, value in priced:
        if pairs:
            best[pairs] = min(best.get(pairs, math.inf), value - bar)
    return best, {split_pairs(slots) for *_, slots in found} - {frozenset()}


@pytest.mark.parametrize("name, margins", [("nor2_tg_clocked", [-5, -1, 0]), ("nor2_tg_pullup", [-9, -5, -3, 1])],
                         ids=["at", "above"])
def test_split_pairing_is_offered_only_below_the_price_by_gate(monkeypatch, name, margins):
    best, taken = prices(monkeypatch, read(name))
    assert sorted(best.values()) == margins
    assert taken == {pairs for pairs, margin in best.items() if margin < 0}
