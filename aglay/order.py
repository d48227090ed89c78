import itertools
import math
import random
from dataclasses import dataclass, replace

EXHAUSTIVE = 10
PAIRINGS = 8
RESTARTS = 8
MOVES = 200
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


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    w: float
    l: float



def is_split(slot):
    n, p = slot
    return n is not None and p is not None and n.gate != p.gate



# pairings and alignment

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
            if is_split((n, p)):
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
                    if is_split(slot) and not allowed:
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
