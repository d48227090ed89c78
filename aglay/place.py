import itertools
import math
import time
from dataclasses import dataclass, replace

from aglay.geometry import Geometry, PlaceError, Sizes
from aglay.order import (EXHAUSTIVE, RAILS, Finger, Search, aligned, is_split, orientations, pairings, price, realise,
                         strap_crossings)

CANDIDATES = 8
RESERVE = 16
WIDER = 2
SHORTLIST = 8


@dataclass(frozen=True)
class Head:
    net: str
    row: str | None
    pad_x: float
    contact_x: float
    pad_width: float


@dataclass(frozen=True)
class Slot:
    x: float
    n: Finger | None
    p: Finger | None
    pad_x: float
    contact_x: float
    pad_width: float = 0.0
    heads: tuple = ()

    @property
    def split(self):
        return is_split((self.n, self.p))

    def gate_heads(self):
        # one head a gate net, from left to right; the pad fields hold the first
        if self.heads:
            return self.heads
        net = next(f.gate for f in (self.n, self.p) if f is not None)
        return (Head(net, None, self.pad_x, self.contact_x, self.pad_width),)


@dataclass(frozen=True)
class Column:
    row: str
    x: float
    net: str
    crosses: bool
    contact: bool = True


@dataclass(frozen=True)
class Placement:
    cell: str
    slots: tuple
    columns: tuple
    width: float
    sites: int
    breaks: int
    order: int = 0
    variant: str = ""

    @property
    def pad_x(self):
        return tuple(slot.pad_x for slot in self.slots)


# devices and fingers

def fold(cell, bands, grid):
    # fingers of whole grid steps that add up to the device's width and fit the band; where the steps do not
    # divide evenly, the first fingers are one step wider
    devices = []
    for device in cell.devices:
        steps = round(device.w / grid)
        count = max(device.nf, math.ceil(steps / math.floor(bands[device.row] / grid + 1e-9)))
        base, extra = divmod(steps, count)
        widths = tuple(round((base + (k < extra)) * grid, 6) for k in range(count))
        if count == device.nf and widths == device.finger_widths:
            devices.append(device)
            continue
        devices.append(replace(device, w=round(steps * grid, 6), nf=count, widths=widths if extra else ()))
    return replace(cell, devices=tuple(devices))


# placement

def crossing_nets(devices):
    rows = {}
    for device in devices:
        for net in (device.drain, device.source):
            rows.setdefault(net, set()).add(device.row)
    return {net for net, found in rows.items() if len(found) == 2}


def series_nets(cell):
    # nets on exactly two single-finger ends of one row, with no gate and no port
    ends, rows = {}, {}
    gates = {device.gate for device in cell.devices}
    for device in cell.devices:
        for net in {device.drain, device.source}:
            ends[net] = ends.get(net, 0) + (1 if device.nf * device.m == 1 else 3)
            rows.setdefault(net, set()).add(device.row)
    return {net for net, count in ends.items()
            if count == 2 and len(rows[net]) == 1 and net not in gates and net not in cell.ports}


def arrangements(cell, sizes, crossing, seed):
    seen = set()

    def shortlisted(pairing):
        units = [list(itertools.product(orientations(n), orientations(p))) for n, p, _ in pairing]
        counts = [count for *_, count in pairing]
        split = frozenset(t for t, (n, p, _) in enumerate(pairing) if is_split((n, p)))
        search = Search(sizes, units, counts, crossing, split)
        exhaustive = math.prod(count + 1 for count in counts) < 1 << EXHAUSTIVE
        finals = search.exhaustive() if exhaustive else search.greedy(seed)
        fewest = min(cost[0] for cost, _ in finals)
        shortlist = []
        for cost, order in sorted(finals):
            slots = tuple(realise(pairing, units, order))
            if cost[0] == fewest and slots not in seen:
                seen.add(slots)
                shortlist.append((cost[0], strap_crossings(slots), cost[1], len(shortlist), slots))
        for runs, _, width, _, slots in sorted(shortlist)[:SHORTLIST]:
            rows = sum(any(slot[row] for slot in slots) for row in (0, 1))
            yield runs - rows, width, list(slots)

    # a pairing with split slots is offered only where one of its orders prices below every order by gate
    bar = math.inf
    for pairing in pairings(cell.devices):
        for found in shortlisted(pairing):
            bar = min(bar, price(found[2], crossing))
            yield found
    for pairing in aligned(cell.devices, sizes, crossing, seed):
        found = list(shortlisted(pairing))
        if min((price(slots, crossing) for *_, slots in found), default=math.inf) < bar:
            yield from found


def demand(slots):
    # routing demand: the length along the row of every signal net, from its first terminal to its last, in half
    # slots, a gate counting at its slot and a source or drain at the boundary where its column stands
    places = {}
    for k, slot in enumerate(slots):
        for finger in slot:
            if finger is None:
                continue
            places.setdefault(finger.gate, []).append(2 * k + 1)
            places.setdefault(finger.left, []).append(2 * k)
            places.setdefault(finger.right, []).append(2 * k + 2)
    return sum(max(found) - min(found) for net, found in places.items() if net not in RAILS)


def gate_runs(slots):
    # gate nets split over slots that are not neighbours each need a wire along the row
    nets = [next(f.gate for f in slot if f is not None) for slot in slots]
    runs = [net for k, net in enumerate(nets) if k == 0 or nets[k - 1] != net]
    return len(runs) - len(set(runs))


def checked(cell, rules, site, grid):
    sizes = Sizes(rules, site, grid)
    for device in cell.devices:
        if device.nf < 1 or device.m < 1 or len(device.finger_widths) != device.nf or min(device.finger_widths) <= 0:
            raise PlaceError(f"{cell.name}: {device.name} has nf = {device.nf} and m = {device.m} "
                             f"but finger widths {device.widths}")
        if device.l < sizes.min_length:
            raise PlaceError(f"{cell.name}: {device.name} has l = {device.l} um, below Gat.a ({sizes.min_length} um)")
        steps = device.l / grid
        if abs(steps - round(steps)) > 1e-6:
            raise PlaceError(f"{cell.name}: {device.name} has l = {device.l} um, not a whole number of "
                             f"{grid:g} um grid steps, so its gate edges cannot both lie on the grid")
    return sizes


def candidates(cell, rules, site, grid, held=(), seed=1, count=CANDIDATES, free=True, reserve=RESERVE):
    # placements in rank order; a candidate that cannot be placed comes as its PlaceError.
    # with free set, each order is offered twice, with its input pads held to Metal2 tracks and with them
    # where they pack, reached by a routed wire. Variants rank by breaks, strap crossings and their own sites,
    # then by order, the held one first on a tie. The next orders, up to reserve of them, follow in order of their
    # routing demand, for a cell whose best orders all fail
    sizes = checked(cell, rules, site, grid)
    if not cell.devices:
        yield Placement(cell.name, (), (), 0.0, 0, 0)
        return
    crossing = crossing_nets(cell.devices)
    series = series_nets(cell)
    ranked = []
    for index, (breaks, estimate, slots) in enumerate(arrangements(cell, sizes, crossing, seed)):
        geometry = Geometry(sizes, slots, crossing, series, held)
        try:
            packed = geometry.solve()[1]
            ranked.append(((0, breaks, strap_crossings(slots), math.ceil(packed / sizes.site), gate_runs(slots),
                            packed, estimate, index), slots, None))
        except PlaceError as error:
            ranked.append(((1, breaks, strap_crossings(slots), 0, 0, 0, estimate, index), slots, error))
    ranked.sort(key=lambda entry: entry[0])

    # every variant of the shortlisted orders, ranked again with the sites it really takes
    offered = []
    for number, (rank, slots, error) in enumerate(ranked[:count], 1):
        if error is not None:
            offered.append(((1, rank[1], rank[2], 0, number, 0), failure(f"{cell.name}: {error}", number, "")))
            continue
        offered += variants(cell, sizes, slots, crossing, series, held, free, rank, number)
    for _, found in sorted(offered, key=lambda entry: entry[0]):
        yield found

    # the orders left over, the least routing demand first; one that cannot be placed is left out
    spare = [(demand(slots), rank, slots) for rank, slots, error in ranked[count:] if error is None]
    offered = []
    for number, (_, rank, slots) in enumerate(sorted(spare, key=lambda entry: entry[:2])[:reserve], count + 1):
        offered += [((number,) + key[3:], found) for key, found in
                    variants(cell, sizes, slots, crossing, series, held, free, rank, number)]
    for _, found in sorted(offered, key=lambda entry: entry[0]):
        yield found


def variants(cell, sizes, slots, crossing, series, held, free, rank, number):
    # the order with its input pads held and with them free, each in the fewest sites that it takes
    offered = []
    for order, pads in enumerate([held, ()] if free and held else [held]):
        variant = ("held" if pads else "free") if held else ""
        geometry = Geometry(sizes, slots, crossing, series, pads)
        for extra in range(WIDER + 1):
            try:
                x, sites = geometry.finish(extra)
            except PlaceError as failed:
                error = failed
                continue
            placement = finished(cell, sizes, geometry, x, sites, rank[1])
            offered.append(((0, rank[1], rank[2], sites, number, order), replace(placement, order=number, variant=variant)))
            break
        else:
            offered.append(((0, rank[1], rank[2], math.inf, number, order), failure(f"{cell.name}: {error}", number, variant)))
    return offered


def failure(message, order, variant):
    error = PlaceError(message)
    error.order, error.variant = order, variant
    return error


def finished(cell, sizes, geometry, x, sites, breaks):
    um = lambda units: round(units * sizes.grid, 6)
    slots = []
    for i, (n, p) in enumerate(geometry.slots):
        heads = tuple(Head(head["net"], head["row"], um(x[head["pad"]] + head["width"] // 2), um(x[head["contact"]]),
                           um(head["width"])) for head in geometry.heads[i])
        first = heads[0]
        slots.append(Slot(um(x[geometry.gates[i]]), n, p, first.pad_x, first.contact_x, first.pad_width, heads))
    slots = tuple(slots)
    columns = tuple(sorted((Column("np"[c["row"]], um(x[c["node"]]), c["net"], c["crosses"], c["contact"])
                            for c in geometry.columns), key=lambda c: (c.x, c.row)))
    return Placement(cell.name, slots, columns, um(sites * sizes.site), sites, breaks)


def place(cell, rules, site, grid, held=(), seed=1, free=True):
    first = None
    for found in candidates(cell, rules, site, grid, held, seed, free=free):
        if isinstance(found, Placement):
            return found
        first = first or found
    raise first


def choose(name, found, attempt, failures=(PlaceError,), report=None):
    # the first candidate that places and passes attempt; the error of the best one when none does.
    # report sees each candidate with its number, its outcome (a result or an error) and its seconds
    first, tried = None, 0
    report = report or (lambda *outcome: None)
    for candidate in found:
        tried += 1
        if isinstance(candidate, PlaceError):
            first = first or candidate
            report(tried, candidate, candidate, 0.0)
            continue
        start = time.monotonic()
        try:
            result = attempt(candidate)
        except failures as error:
            first = first or error
            report(tried, candidate, error, time.monotonic() - start)
            continue
        report(tried, candidate, result, time.monotonic() - start)
        return result, tried
    if first is None:
        raise PlaceError(f"{name}: no candidate placement")
    raise exhausted(first, tried)


def exhausted(error, count):
    return PlaceError(f"{error} (the best of {count} candidates; every one failed)")
