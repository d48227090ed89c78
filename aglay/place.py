import itertools
import math
import random
import time
from dataclasses import dataclass, replace

RULES = ("Gat.a", "Gat.b", "Cnt.a", "Cnt.c", "Cnt.d", "Cnt.f", "Act.b", "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "pSD.c",
         "V1.a", "V1.c1")
EXHAUSTIVE = 10
CANDIDATES = 8
RESERVE = 16
WIDER = 2
PAIRINGS = 8
RESTARTS = 8
MOVES = 200
SHORTLIST = 8
CLUSTER = 5
ORDERS = 4
ALIGNED = 4
# prices of an alignment. A split slot costs more than one empty place and less than two, so it is taken
# only to fill a pair of them or to save a break. Two splits cost more than one crossing net that jogs
# and less than two, so a mux takes them to straighten both inputs while an XOR2 keeps its jog
BREAK_COST = 8
GAP_COST = 2
SPLIT_COST = 3
JOG_COST = 4
RAILS = ("VSS", "VDD")


class PlaceError(Exception):
    order = 0
    variant = ""


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    w: float
    l: float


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


class Sizes:
    def __init__(self, rules, site, grid):
        try:
            rules = {name: rules[name] for name in RULES}
        except KeyError as error:
            raise PlaceError(f"rule table lacks {error.args[0]}") from None
        unit = lambda name: round(rules[name] / grid)
        self.grid = grid
        self.site = round(site / grid)
        self.min_length = rules["Gat.a"]
        self.contact = unit("Cnt.a")
        self.contact_half = half(self.contact)
        self.gate_to_contact = unit("Cnt.f")
        self.active_edge = self.contact_half + unit("Cnt.c")
        self.diffusion_break = self.contact + 2 * unit("Cnt.c") + unit("Act.b")
        self.poly_space = unit("Gat.b")
        self.landing_half = self.contact_half + unit("Cnt.d")
        self.metal_space = unit("M1.b")
        self.strip = max(unit("M1.a"), self.contact + 2 * unit("M1.c"))
        # a square pad at M1.d, centred on its track, leaves the tracks above and below it free
        self.pad = max(self.contact + 2 * unit("M1.c1"), math.ceil(math.sqrt(rules["M1.d"]) / grid - 1e-9))
        self.pad += self.pad % 2
        self.pad_height = math.ceil(rules["M1.d"] / grid ** 2 / self.pad - 1e-9)
        self.pad_height += self.pad_height % 2
        # an input pad also holds a Via1 landing, V1.c1 beyond the cut along the pad
        self.input_pad = max(self.pad, unit("V1.a") + 2 * unit("V1.c1"))
        self.input_pad += self.input_pad % 2
        self.slide = self.contact_half + unit("M1.c")
        # the implant stops at the cell edge, so P active keeps pSD.c from it as well
        self.active_keep = (half(unit("Act.b")), max(half(unit("Act.b")), unit("pSD.c")))
        self.poly_keep = half(unit("Gat.b"))
        self.metal_keep = half(unit("M1.b"))
        self.pitch = 2 * self.reach(round(self.min_length / grid))
        # a split slot's heads each sit Gat.b beside the other gate's stub, and so a slot further from its neighbours
        self.head_offset = half(round(self.min_length / grid)) + self.poly_space + self.landing_half
        self.split = 2 * max(0, 2 * self.head_offset - self.pitch)

    def reach(self, length):
        return half(length) + self.gate_to_contact + self.contact_half

    def length(self, finger):
        return round(finger.l / self.grid)

    def cluster(self, gates):
        # extra width when this many gate pads must fit between two channel crossings
        need = self.strip + (gates + 1) * self.metal_space + gates * self.pad
        return max(0, need - gates * self.pitch)


def half(units):
    return (units + 1) // 2


def is_split(slot):
    n, p = slot
    return n is not None and p is not None and n.gate != p.gate


def pad_size(rules, grid):
    sizes = Sizes(rules, 0, grid)
    return round(sizes.pad * grid, 6), round(sizes.pad_height * grid, 6)


# devices, fingers and units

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


def orientations(device):
    # a finger's nets from left to right
    if device is None:
        return [None]
    if device.drain == device.source:
        return [(device.drain, device.source)]
    return [(device.drain, device.source), (device.source, device.drain)]


def splits(count, capacities):
    # ways to share up to count fingers among partners, the first partner filled first
    if not capacities:
        yield ()
        return
    for share in range(min(count, capacities[0]), -1, -1):
        for rest in splits(count - share, capacities[1:]):
            yield (share,) + rest


def matchings(n_side, p_side):
    # as many N fingers paired with P fingers as the counts allow, partners of the nearest count first
    target = min(sum(count for _, count in n_side), sum(count for _, count in p_side))

    def extend(index, free, made):
        if index == len(n_side):
            if made == target:
                yield []
            return
        if made + min(sum(count for _, count in n_side[index:]), sum(free)) < target:
            return
        device, count = n_side[index]
        order = sorted(range(len(p_side)), key=lambda j: abs(p_side[j][1] - count))
        for shares in splits(count, [free[j] for j in order]):
            left = list(free)
            units = []
            for j, share in zip(order, shares):
                left[j] -= share
                if share:
                    units.append((device, p_side[j][0], share))
            if count > sum(shares):
                units.append((device, None, count - sum(shares)))
            for rest in extend(index + 1, tuple(left), made + sum(shares)):
                yield units + rest

    for choice in extend(0, tuple(count for _, count in p_side), 0):
        used = {}
        for _, p_device, share in choice:
            if p_device is not None:
                used[p_device.name] = used.get(p_device.name, 0) + share
        yield choice + [(None, p, count - used.get(p.name, 0)) for p, count in p_side if count > used.get(p.name, 0)]


def pairings(devices):
    # units of one slot each: an N device, a P device or both on one gate net, with how many such slots
    nets = []
    for gate in dict.fromkeys(device.gate for device in devices):
        side = lambda row: [(d, d.nf * d.m) for d in devices if d.gate == gate and d.row == row]
        nets.append(list(itertools.islice(matchings(side("n"), side("p")), PAIRINGS)))
    for choice in itertools.islice(itertools.product(*nets), PAIRINGS):
        yield [unit for found in choice for unit in found]


def aligned(devices, sizes, crossing, seed):
    # pairings with two gates in a slot, found by aligning the best orders of each band alone
    rows = []
    for row in (0, 1):
        own = [d for d in devices if d.row == "np"[row]]
        if not own:
            return
        pairing = [(d, None, d.nf * d.m) if row == 0 else (None, d, d.nf * d.m) for d in own]
        units = [list(itertools.product(orientations(n), orientations(p))) for n, p, _ in pairing]
        counts = [count for *_, count in pairing]
        search = Search(sizes, units, counts, crossing)
        exhaustive = math.prod(count + 1 for count in counts) < 1 << EXHAUSTIVE
        finals = search.exhaustive() if exhaustive else search.greedy(seed)
        fewest = min(cost[0] for cost, _ in finals)
        orders = []
        for cost, order in sorted(finals):
            band = [Finger(own[t].name, own[t].gate, *units[t][o][row], 0.0, own[t].l) for t, o in order]
            if cost[0] == fewest and band not in orders:
                orders.append(band)
        rows.append(orders[:ORDERS])

    # alignments of every pair of orders, the P order both ways round
    bar, found = math.inf, []
    for n_row in rows[0]:
        for p_row in rows[1]:
            turned = [replace(f, left=f.right, right=f.left) for f in reversed(p_row)]
            for p_order in (p_row, turned):
                bar = min(bar, price(align(n_row, p_order, crossing, False), crossing))
                slots = align(n_row, p_order, crossing, True)
                found.append((price(slots, crossing), len(found), slots))

    # runs of neighbouring split slots from the alignments that beat every one by gate alone
    runs = {}
    for value, index, slots in sorted(found):
        if value >= bar:
            break
        run = []
        for n, p in slots + [(None, None)]:
            if n and p and n.gate != p.gate:
                run.append((n.device, p.device))
            elif run:
                runs.setdefault(tuple(sorted(run)), []).append((value, index))
                run = []

    # a run that the netlist forces, such as a clocked stack, recurs in most alignments, while one that an
    # arbitrary order of parallel fingers made does not. Runs that recur at least half as often as the most
    # frequent one are offered, alone and, where they share no device, together
    ranked = sorted(runs, key=lambda key: (-len(runs[key]), runs[key][0]))
    ranked = [key for key in ranked if 2 * len(runs[key]) >= len(runs[ranked[0]])]
    together, taken = [], set()
    for key in ranked:
        names = {name for pair in key for name in pair}
        if not names & taken:
            together.append(key)
            taken |= names
    if len(together) > 1:
        ranked.insert(0, tuple(sorted(pair for key in together for pair in key)))

    # the other fingers pair by gate; a run that leaves more of them without a partner is dropped
    named = {device.name: device for device in devices}
    empty = lambda pairing: sum(count for n, p, count in pairing if n is None or p is None)
    fewest = empty(next(pairings(devices)))
    offered = 0
    for key in ranked:
        left = {device.name: device.nf * device.m for device in devices}
        split = {}
        for n, p in key:
            left[n] -= 1
            left[p] -= 1
            split[(n, p)] = split.get((n, p), 0) + 1
        pairing = []
        for gate in dict.fromkeys(device.gate for device in devices):
            side = lambda row: [(d, left[d.name]) for d in devices if d.gate == gate and d.row == row and left[d.name]]
            pairing += next(matchings(side("n"), side("p")))
        if empty(pairing) > fewest:
            continue
        yield pairing + [(named[n], named[p], count) for (n, p), count in split.items()]
        offered += 1
        if offered == ALIGNED:
            return


def align(n_row, p_row, crossing, allowed):
    # slots of an N finger, a P finger or both, in band order; a step's price depends on the slot before it,
    # which the step taken to reach it fixes
    def fingers(i, j, step):
        if step is None:
            return None, None
        return n_row[i - 1] if step in (0, 1) else None, p_row[j - 1] if step in (0, 2) else None

    best = {(0, 0, None): (0, None)}
    for i in range(len(n_row) + 1):
        for j in range(len(p_row) + 1):
            for last in (None, 0, 1, 2):
                if (i, j, last) not in best:
                    continue
                cost, before = best[(i, j, last)][0], fingers(i, j, last)
                for step, di, dj in ((0, 1, 1), (1, 1, 0), (2, 0, 1)):
                    key = (i + di, j + dj, step)
                    if key[0] > len(n_row) or key[1] > len(p_row):
                        continue
                    slot = fingers(*key)
                    if slot[0] and slot[1] and slot[0].gate != slot[1].gate and not allowed:
                        continue
                    total = cost + added(before, slot, crossing)
                    if key not in best or total < best[key][0]:
                        best[key] = (total, (i, j, last))

    ends = [(best[key][0] + added(fingers(*key), (None, None), crossing), key)
            for key in ((len(n_row), len(p_row), step) for step in (0, 1, 2)) if key in best]
    key = min(ends)[1]
    slots = []
    while key[2] is not None:
        slots.append(fingers(*key))
        key = best[key][1]
    return slots[::-1]


def added(before, slot, crossing):
    # price of a slot after the one before it, with a straight column at their boundary taken off
    value = 0
    for row in (0, 1):
        if slot[row] and (before[row] is None or before[row].right != slot[row].left):
            value += BREAK_COST
    n, p = slot
    if n is None or p is None:
        value += GAP_COST
    elif n.gate != p.gate:
        value += SPLIT_COST
    return value - JOG_COST * len(straight(before, slot, crossing))


def straight(left, right, crossing):
    # crossing nets with a column in both bands at the boundary between two slots
    nets = [{f.right for f in (left[row],) if f} | {f.left for f in (right[row],) if f} for row in (0, 1)]
    return nets[0] & nets[1] & crossing


def price(slots, crossing):
    # breaks, empty places, split slots and crossing nets with no straight column in the row
    value = 0
    for row in (0, 1):
        starts = [k for k, slot in enumerate(slots) if slot[row]
                  and (k == 0 or slots[k - 1][row] is None or slots[k - 1][row].right != slot[row].left)]
        value += BREAK_COST * max(len(starts) - 1, 0)
    for n, p in slots:
        value += GAP_COST if n is None or p is None else SPLIT_COST if n.gate != p.gate else 0
    ends = [(None, None)] + list(slots) + [(None, None)]
    straights = set().union(*(straight(a, b, crossing) for a, b in zip(ends, ends[1:])))
    nets = [{net for slot in slots if slot[row] for net in (slot[row].left, slot[row].right)} for row in (0, 1)]
    return value + JOG_COST * len(nets[0] & nets[1] & crossing - straights)


def realise(pairing, units, order):
    # the fingers of a device take their index, and with it their width, in the order they appear
    taken = {}
    slots = []
    for t, o in order:
        slot = []
        for device, nets in zip(pairing[t][:2], units[t][o]):
            if device is None:
                slot.append(None)
                continue
            k = taken.get(device.name, 0)
            taken[device.name] = k + 1
            slot.append(Finger(device.name, device.gate, *nets, device.finger_widths[k % device.nf], device.l))
        slots.append(tuple(slot))
    return slots


def strap_crossings(slots):
    # pairs of a rail column and another net that has columns on both sides of it in the same band
    count = 0
    for row, rail in enumerate(RAILS):
        nets = []
        for b in range(len(slots) + 1):
            a = slots[b - 1][row] if b > 0 else None
            z = slots[b][row] if b < len(slots) else None
            if a is not None and z is not None and a.right == z.left:
                nets.append(a.right)
            else:
                nets += ([a.right] if a else []) + ([z.left] if z else [])
        for k, net in enumerate(nets):
            if net == rail:
                count += len(set(nets[:k]) & set(nets[k + 1:]) - {rail})
    return count


# slot order search

class Search:
    # units of one type are interchangeable, so an order is a sequence of types and each layout comes once

    def __init__(self, sizes, units, counts, crossing, split=frozenset()):
        self.sizes = sizes
        self.units = units
        self.split = split
        self.counts = tuple(counts)
        self.total = sum(counts)
        self.crossing = crossing
        self.memo = {}

    def boundary(self, left, right):
        runs, broken, nets = 0, False, set()
        for row in (0, 1):
            a = left[row] if left else None
            b = right[row] if right else None
            if b is not None and (a is None or a[1] != b[0]):
                runs += 1
            if a is not None and b is not None and a[1] != b[0]:
                broken = True
            nets |= {net for net in (a and a[1], b and b[0]) if net in self.crossing}
        return runs, broken, nets

    def enter(self, gates, before, choice):
        # diffusion runs and width one oriented unit adds, and the gate pads since the last crossing.
        # a split slot has two pads and adds Sizes.split to the width
        key = (gates, before, choice)
        if key not in self.memo:
            sizes = self.sizes
            width = 0
            pads = 1
            if choice[0] in self.split:
                pads = 2
                width += sizes.split
            left = self.units[before[0]][before[1]] if before else None
            runs, broken, nets = self.boundary(left, self.units[choice[0]][choice[1]])
            if left is not None:
                width += sizes.pitch
                if broken:
                    width += sizes.diffusion_break
                elif len(nets) > 1:
                    width += (len(nets) - 1) * (sizes.strip + sizes.metal_space)
            if nets:
                width += sizes.cluster(gates) if gates else 0
                gates = 0
            if gates is not None:
                gates = min(gates + pads, CLUSTER)
            self.memo[key] = ((runs, width), gates)
        return self.memo[key]

    def exhaustive(self):
        levels = [dict() for _ in range(self.total + 1)]
        empty = (0,) * len(self.counts)
        for t, unit in enumerate(self.units):
            for o in range(len(unit)):
                cost, gates = self.enter(None, None, (t, o))
                keep(levels[1].setdefault(bump(empty, t), {}), (t, o, gates), cost, None)
        for level in range(1, self.total):
            for placed, layer in levels[level].items():
                for (t, o, gates), (cost, _) in layer.items():
                    for t2, unit in enumerate(self.units):
                        if placed[t2] == self.counts[t2]:
                            continue
                        following = levels[level + 1].setdefault(bump(placed, t2), {})
                        for o2 in range(len(unit)):
                            step, after = self.enter(gates, (t, o), (t2, o2))
                            keep(following, (t2, o2, after), (cost[0] + step[0], cost[1] + step[1]),
                                 (placed, t, o, gates))
        finals = []
        for key, (cost, back) in levels[self.total][self.counts].items():
            order = [key[:2]]
            level = self.total
            while back is not None:
                placed, key = back[0], back[1:]
                level -= 1
                order.append(key[:2])
                back = levels[level][placed][key][1]
            finals.append((cost, order[::-1]))
        return finals

    def greedy(self, seed):
        rng = random.Random(seed)
        finals = []
        for _ in range(RESTARTS):
            order = self.build(rng)
            best = self.orient(order)
            for _ in range(MOVES):
                trial = list(order)
                trial.insert(rng.randrange(len(trial)), trial.pop(rng.randrange(len(trial))))
                if trial == order:
                    continue
                found = self.orient(trial)
                if found[0] < best[0]:
                    order, best = trial, found
            finals.append(best)
        return finals

    def build(self, rng):
        left = list(self.counts)
        choices = [(t, o) for t, unit in enumerate(self.units) for o in range(len(unit))]
        order = [rng.choice(choices)]
        left[order[0][0]] -= 1
        gates = self.enter(None, None, order[0])[1]
        while len(order) < self.total:
            ranked = []
            for choice in choices:
                if left[choice[0]]:
                    step, after = self.enter(gates, order[-1], choice)
                    ranked.append((step, rng.random(), choice, after))
            *_, choice, gates = min(ranked)
            left[choice[0]] -= 1
            order.append(choice)
        return [t for t, _ in order]

    def orient(self, order):
        # paths are kept as (earlier, last) links, because copying them made this the slowest step
        states = {(None, None): ((0, 0), None)}
        for t in order:
            following = {}
            for (before, gates), (cost, path) in states.items():
                for o in range(len(self.units[t])):
                    step, after = self.enter(gates, before, (t, o))
                    total = (cost[0] + step[0], cost[1] + step[1])
                    key = ((t, o), after)
                    if key not in following or total < following[key][0]:
                        following[key] = (total, (path, (t, o)))
            states = following
        cost, path = min(states.values())
        order = []
        while path is not None:
            path, last = path
            order.append(last)
        return cost, order[::-1]


def bump(placed, t):
    return placed[:t] + (placed[t] + 1,) + placed[t + 1:]


def keep(layer, key, cost, back):
    if key not in layer or cost < layer[key][0]:
        layer[key] = (cost, back)


# geometry

class Geometry:
    # edges read x[v] >= x[u] + d in grid steps; node 0 is the left cell edge, node 1 the right

    def __init__(self, sizes, slots, crossing, series=frozenset(), held=()):
        self.sizes = sizes
        self.slots = slots
        self.count = 2
        self.names = ["left edge", "right edge"]
        self.edges = []
        self.gates = [self.node(f"gate {i + 1} ({'|'.join(self.gate_nets(i))})") for i in range(len(slots))]

        # a head is a gate's pad and contact; a split slot has its N head on the left and its P head on the right
        self.heads = []
        for i in range(len(slots)):
            rows = ("n", "p") if is_split(slots[i]) else (None,)
            self.heads.append([dict(net=net, row=row, slot=i, pad=self.node(f"pad {i + 1} ({net})"),
                                    contact=self.node(f"gate contact {i + 1} ({net})"))
                               for net, row in zip(self.gate_nets(i), rows)])
        self.pads = [heads[0]["pad"] for heads in self.heads]
        self.contacts = [heads[0]["contact"] for heads in self.heads]

        # one pad of each input net holds a Via1 landing on a Metal2 track; any of its pads may be the one
        every = [head for heads in self.heads for head in heads]
        self.held = {net: [head for head in every if head["net"] == net] for net in held}
        self.held = {net: found for net, found in self.held.items() if found}
        holding = {head["pad"] for found in self.held.values() for head in found}
        for head in every:
            head["width"] = sizes.input_pad if head["pad"] in holding else sizes.pad
        self.pad_widths = [heads[0]["width"] for heads in self.heads]

        self.columns = []
        self.crossing = crossing
        for b in range(len(slots) + 1):
            self.add_boundary(b, crossing, series)
        self.mark_crossings()

        # separate actives in a row
        for row in (0, 1):
            own = [c for c in self.columns if c["row"] == row]
            for first, second in zip(own, own[1:]):
                if first["left_of"] is None or first["left_of"] != second["right_of"]:
                    self.ge(second["node"], first["node"], sizes.diffusion_break)

        # Metal1 crossings of the gate channel
        strips = sorted((c for c in self.columns if c["crosses"]),
                        key=lambda c: (c["boundary"], c["right_of"] is None, c["row"]))
        for first, second in zip(strips, strips[1:]):
            apart = 0 if first["net"] == second["net"] else sizes.strip + sizes.metal_space
            self.ge(second["node"], first["node"], apart)

        for i in range(len(slots)):
            self.add_gate(i)
        for column in self.columns:
            keep = sizes.active_keep[column["row"]]
            self.keep_out(column["node"], max(sizes.active_edge + keep, half(sizes.strip) + sizes.metal_keep))

    def gate_nets(self, i):
        return list(dict.fromkeys(f.gate for f in self.slots[i] if f is not None))

    def node(self, name):
        self.names.append(name)
        self.count += 1
        return self.count - 1

    def ge(self, v, u, d):
        self.edges.append((u, v, d))

    def keep_out(self, v, low, high=None):
        self.ge(v, 0, low)
        self.ge(1, v, low if high is None else high)

    def length(self, i):
        return max(self.sizes.length(f) for f in self.slots[i] if f is not None)

    def add_boundary(self, b, crossing, series):
        sizes, slots = self.sizes, self.slots
        for row in (0, 1):
            a = slots[b - 1][row] if b > 0 else None
            z = slots[b][row] if b < len(slots) else None
            if a is not None and z is not None and a.right == z.left:
                found = [(a.right, b - 1, b)]
            else:
                found = ([(a.right, b - 1, None)] if a else []) + ([(z.left, None, b)] if z else [])
            for net, right_of, left_of in found:
                contact = not (right_of is not None and left_of is not None and net in series)
                node = self.node(f"{'np'[row]} column {net}")
                self.columns.append(dict(row=row, net=net, node=node, boundary=b, right_of=right_of,
                                         left_of=left_of, crosses=False, contact=contact))
                if not contact:
                    # a series node with no other terminal: bare diffusion, gates only Gat.b apart
                    self.ge(node, self.gates[right_of], half(sizes.length(a)))
                    self.ge(self.gates[left_of], node, half(sizes.length(z)))
                    continue
                if right_of is not None:
                    self.ge(node, self.gates[right_of], sizes.reach(sizes.length(slots[right_of][row])))
                if left_of is not None:
                    self.ge(self.gates[left_of], node, sizes.reach(sizes.length(slots[left_of][row])))
                if b > 0:
                    self.ge(node, self.gates[b - 1], sizes.reach(self.length(b - 1)))
                if b < len(slots):
                    self.ge(self.gates[b], node, sizes.reach(self.length(b)))

        # a net crossing the channel at this boundary gets one straight column in both rows
        here = [c for c in self.columns if c["boundary"] == b and c["net"] in crossing]
        for n_column in (c for c in here if c["row"] == 0):
            for p_column in (c for c in here if c["row"] == 1 and c["net"] == n_column["net"]):
                self.ge(n_column["node"], p_column["node"], 0)
                self.ge(p_column["node"], n_column["node"], 0)
                n_column["crosses"] = p_column["crosses"] = True

    def mark_crossings(self):
        # a crossing net with no straight column reserves the nearest N and P pair for its Metal1
        for net in sorted(self.crossing):
            own = [c for c in self.columns if c["net"] == net and c["contact"]]
            if any(c["crosses"] for c in own):
                continue
            pairs = [(abs(n["boundary"] - p["boundary"]), n["boundary"], n, p)
                     for n in own if n["row"] == 0 for p in own if p["row"] == 1]
            if pairs:
                *_, n_column, p_column = min(pairs, key=lambda pair: pair[:2])
                n_column["crosses"] = p_column["crosses"] = True

    def add_gate(self, i):
        sizes = self.sizes
        gate = self.gates[i]
        heads = self.heads[i]
        stripe = half(self.length(i))

        # each pad keeps M1.b from the crossings on both sides; its contact may sit anywhere inside it
        for head in heads:
            pad, contact, width = head["pad"], head["contact"], head["width"]
            for column in self.columns:
                if column["crosses"] and column["boundary"] == i:
                    self.ge(pad, column["node"], half(sizes.strip) + sizes.metal_space)
                if column["crosses"] and column["boundary"] == i + 1:
                    self.ge(column["node"], pad, width + half(sizes.strip) + sizes.metal_space)
            self.ge(contact, pad, sizes.slide)
            self.ge(pad, contact, sizes.slide - width)
            self.keep_out(contact, sizes.landing_half + sizes.poly_keep)
            self.keep_out(pad, sizes.metal_keep, width + sizes.metal_keep)
        self.keep_out(gate, stripe + sizes.poly_keep)

        # split poly: each head Gat.b beside the other gate's stub, the pads M1.b apart
        if len(heads) == 2:
            offset = stripe + sizes.poly_space + sizes.landing_half
            self.ge(gate, heads[0]["contact"], offset)
            self.ge(heads[1]["contact"], gate, offset)
            self.ge(heads[1]["pad"], heads[0]["pad"], heads[0]["width"] + sizes.metal_space)
        if i == 0:
            return

        # poly: stripe and heads of this slot against those of the previous one, and the pads in order
        before = [(self.gates[i - 1], half(self.length(i - 1)))]
        before += [(head["contact"], sizes.landing_half) for head in self.heads[i - 1]]
        here = [(gate, stripe)] + [(head["contact"], sizes.landing_half) for head in heads]
        for v, extent in here:
            for u, reach in before:
                self.ge(v, u, reach + extent + sizes.poly_space)
        last = self.heads[i - 1][-1]
        self.ge(heads[0]["pad"], last["pad"], last["width"] + sizes.metal_space)

    def solve(self, pins=(), reverse=False):
        edges = list(self.edges)
        for v, value in pins:
            edges += [(0, v, value), (v, 0, -value)]
        if reverse:
            edges = [(v, u, d) for u, v, d in edges]
        x = [0] * self.count
        parent = [None] * self.count
        changed = None
        for _ in range(self.count + 1):
            changed = None
            for u, v, d in edges:
                if x[u] + d > x[v]:
                    x[v] = x[u] + d
                    parent[v] = u
                    changed = v
            if changed is None:
                return x
        raise PlaceError("placement constraints contradict each other: " + self.cycle(parent, changed))

    def cycle(self, parent, start):
        v = start
        for _ in range(self.count):
            v = parent[v]
        found = [v]
        u = parent[v]
        while u != v and u is not None and len(found) <= self.count:
            found.append(u)
            u = parent[u]
        return " > ".join(self.names[k] for k in reversed(found))

    def hold(self, pins, width, near=None):
        # per input net, the first of its pads that reaches a Metal2 track is pinned to the track nearest its target
        sizes = self.sizes
        tracks = [sizes.site // 2 + j * sizes.site for j in range(width // sizes.site)]
        for net, found in self.held.items():
            for head in found:
                pad, pad_width = head["pad"], head["width"]
                low = self.solve(pins)[pad] + pad_width // 2
                high = width - self.solve(pins, reverse=True)[pad] + pad_width // 2
                target = near[pad] if near else dict(pins).get(self.gates[head["slot"]], (low + high) // 2)
                reach = sorted((t for t in tracks if low <= t <= high), key=lambda t: (abs(t - target), t))
                if reach:
                    pins = pins + [(pad, reach[0] - pad_width // 2)]
                    break
            else:
                return None, net
        return pins, None

    def settle(self, pins, nodes, target, width):
        # pin each node to its target, or as near as the pins so far allow
        for v in nodes:
            low = self.solve(pins)[v]
            high = width - self.solve(pins, reverse=True)[v]
            pins = pins + [(v, min(max(target(v), low), high))]
        return pins

    def finish(self, extra_sites=0):
        # whole sites, held pads on Metal2 tracks, the row centred around them, then pads and contacts by their gates
        sizes = self.sizes
        packed = self.solve()
        sites = math.ceil(packed[1] / sizes.site) + extra_sites
        width = sites * sizes.site
        shift = (width - packed[1]) // 2
        near = {head["pad"]: packed[head["pad"]] + shift + head["width"] // 2
                for found in self.held.values() for head in found}
        pins, missed = self.hold([(1, width)], width, near)
        if pins is None:
            raise PlaceError(f"the input pad of {missed} reaches no Metal2 track")
        fixed = sorted(self.gates + [c["node"] for c in self.columns], key=lambda v: (packed[v], v))
        pins = self.settle(pins, fixed, lambda v: packed[v] + shift, width)
        pinned = dict(pins)

        # heads as near their gate as the pins allow, which for a split head is its least offset
        for i, gate in enumerate(self.gates):
            for head in self.heads[i]:
                if head["pad"] not in pinned:
                    pins = self.settle(pins, [head["pad"]], lambda v: pinned[gate] - head["width"] // 2, width)
                pins = self.settle(pins, [head["contact"]], lambda v: pinned[gate], width)
        return dict(pins), sites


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
        split = frozenset(t for t, (n, p, _) in enumerate(pairing) if n and p and n.gate != p.gate)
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


def choose(name, found, attempt, failures=(PlaceError,), report=None, total=None):
    # the first candidate that places and passes attempt; the error of the best one when none does.
    # report sees each candidate with its outcome (a result or an error) and its seconds; total, where given,
    # is the count of candidates the error names, for a pass over some of them again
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
    raise PlaceError(f"{first} (the best of {tried if total is None else total} candidates; every one failed)")
