import heapq
import itertools
import math
from dataclasses import dataclass

import numpy as np
from ortools.sat.python import cp_model

NM = 1000

ITERATIONS = 40
SEED = 1
BRANCHES = 2_000

PRESENT = 0.5
GROWTH = 1.5
HISTORY = 0.3
MARGIN = 3
COST_SCALE = 1000
CHUNK = 1 << 20


def nm(value):
    return int(round(value * NM))


class RouteError(Exception):
    def __init__(self, message, effort=""):
        super().__init__(message)
        self.effort = effort


class Unsettled(RouteError):
    # negotiation ended in conflict and the exact model was not asked
    pass


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str
    kind: str = "wire"


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def centred(x, y, w, h):
    return (x - w // 2, y - h // 2, x + w // 2, y + h // 2)


@dataclass(frozen=True)
class Edge:
    a: tuple
    b: tuple
    cost: float
    shapes: tuple
    layer: str
    length: int = 0


@dataclass
class Net:
    name: str
    groups: list
    blocked: frozenset = frozenset()
    choice: frozenset = frozenset()   # groups of alternatives: one node of such a group is enough


@dataclass
class Routing:
    edges: dict
    router: str
    iterations: int
    conflicts: int = 0


class Blocked(dict):
    # keyed by the fixed nets; a net without fixed metal is kept off all of it
    def __init__(self, own, everything):
        super().__init__(own)
        self.everything = everything

    def __missing__(self, net):
        return self.everything

    def get(self, net, default=None):
        return self[net]


# box geometry

def close_pairs(boxes, space):
    # index pairs (i < j) of boxes closer than space, found by a sweep over the left edges
    count = len(boxes)
    empty = np.empty(0, np.int64)
    if count < 2 or space <= 0:
        return empty, empty
    order = np.argsort(boxes[:, 0], kind="stable")
    left, bottom, right, top = (np.ascontiguousarray(boxes[order, k]) for k in range(4))
    starts = np.arange(1, count + 1)
    counts = np.maximum(np.searchsorted(left, right + space, side="left") - starts, 0)
    running = np.cumsum(counts)
    found_i, found_j = [], []
    low = 0
    while low < count:
        base = running[low - 1] if low else 0
        high = min(max(int(np.searchsorted(running, base + CHUNK, side="right")), low + 1), count)
        part = counts[low:high]
        total = int(running[high - 1] - base)
        if total:
            first = np.repeat(np.arange(low, high), part)
            second = np.arange(total) + np.repeat(starts[low:high] - (np.cumsum(part) - part), part)
            dx = np.maximum(left[second] - right[first], 0)
            dy = np.maximum(np.maximum(bottom[second] - top[first], bottom[first] - top[second]), 0)
            near = dx * dx + dy * dy < space * space
            found_i.append(order[first[near]])
            found_j.append(order[second[near]])
        low = high
    if not found_i:
        return empty, empty
    return np.concatenate(found_i), np.concatenate(found_j)


def near_any(boxes, others, space):
    # mask of boxes closer than space to at least one of the others
    mask = np.zeros(len(boxes), bool)
    if not len(boxes) or not len(others) or space <= 0:
        return mask
    step = max(1, CHUNK // len(others))
    for low in range(0, len(boxes), step):
        a = boxes[low:low + step, None, :]
        b = others[None, :, :]
        dx = np.maximum(0, np.maximum(b[..., 0] - a[..., 2], a[..., 0] - b[..., 2]))
        dy = np.maximum(0, np.maximum(b[..., 1] - a[..., 3], a[..., 1] - b[..., 3]))
        mask[low:low + step] = (dx * dx + dy * dy < space * space).any(axis=1)
    return mask


def check_box(box, where):
    if len(box) != 4 or any(not isinstance(value, (int, np.integer)) for value in box):
        raise RouteError(f"{where}: box {box} is not four integer nm")
    if box[0] > box[2] or box[1] > box[3]:
        raise RouteError(f"{where}: box {box} is inverted")


# graph

class Graph:
    # a guard (landing, first, second) holds that wherever the landing edge is used, by any net, no net uses
    # an edge of the first set or none uses an edge of the second
    def __init__(self, edges, spacing, guards=()):
        self.edges = list(edges)
        self.spacing = dict(spacing)
        for layer, space in self.spacing.items():
            if space < 0:
                raise RouteError(f"spacing for {layer} is negative ({space} nm)")

        self.index = {}
        self.nodes = []
        self.adjacent = []
        owners, layers, boxes = [], [], []
        for number, edge in enumerate(self.edges):
            if edge.a == edge.b:
                raise RouteError(f"edge {number} joins node {edge.a} to itself")
            if edge.cost < 0:
                raise RouteError(f"edge {number} has a negative cost ({edge.cost})")
            for node in (edge.a, edge.b):
                if node in self.index:
                    continue
                if not (isinstance(node, tuple) and len(node) == 3 and isinstance(node[0], str)
                        and all(isinstance(value, (int, np.integer)) for value in node[1:])):
                    raise RouteError(f"edge {number}: node {node} is not (tag, x, y) in integer nm")
                self.index[node] = len(self.nodes)
                self.nodes.append(node)
                self.adjacent.append([])
            for layer, box in edge.shapes:
                owners.append(number)
                layers.append(layer)
                boxes.append(box)
            self.adjacent[self.index[edge.a]].append((number, self.index[edge.b]))
            self.adjacent[self.index[edge.b]].append((number, self.index[edge.a]))
        self.ends = [(self.index[edge.a], self.index[edge.b]) for edge in self.edges]

        self.guards = []
        for k, (landing, first, second) in enumerate(guards):
            for number in (landing, *first, *second):
                if not 0 <= number < len(self.edges):
                    raise RouteError(f"guard {k}: edge {number} is not in the graph")
            self.guards.append((landing, frozenset(first), frozenset(second)))

        # shapes by layer
        table = np.array(boxes) if boxes else np.empty((0, 4), np.int64)
        if table.ndim != 2 or table.shape[1] != 4 or table.dtype.kind not in "iu":
            for number, layer, box in zip(owners, layers, boxes):
                check_box(box, f"edge {number} on {layer}")
        table = table.astype(np.int64)
        inverted = np.flatnonzero((table[:, 0] > table[:, 2]) | (table[:, 1] > table[:, 3]))
        if len(inverted):
            k = inverted[0]
            check_box(boxes[k], f"edge {owners[k]} on {layers[k]}")
        owners = np.array(owners, np.int64)
        layers = np.array(layers, object)
        self.boxes = {}
        for layer in self.spacing:
            mask = layers == layer
            self.boxes[layer] = (owners[mask], table[mask])

        self.conflicts = self.find_conflicts()

    def find_conflicts(self):
        count = len(self.edges)
        firsts, seconds = [], []
        for layer, (owners, boxes) in self.boxes.items():
            i, j = close_pairs(boxes, self.spacing[layer])
            firsts.append(owners[i])
            seconds.append(owners[j])
        touching = [(e, f) for around in self.adjacent for (e, _), (f, _) in itertools.combinations(around, 2)]
        if touching:
            pairs = np.array(touching, np.int64)
            firsts.append(pairs[:, 0])
            seconds.append(pairs[:, 1])

        first = np.concatenate(firsts) if firsts else np.empty(0, np.int64)
        second = np.concatenate(seconds) if seconds else np.empty(0, np.int64)
        keep = first != second
        first, second = first[keep], second[keep]
        source = np.concatenate([first, second])
        target = np.concatenate([second, first])
        keys = np.sort(source * count + target)
        keys = keys[np.concatenate(([True], keys[1:] != keys[:-1]))] if len(keys) else keys
        source, target = keys // count, keys % count
        bounds = np.searchsorted(source, np.arange(count + 1))
        targets = target.tolist()
        return [targets[bounds[k]:bounds[k + 1]] for k in range(count)]

    def neighbours(self, node):
        if node not in self.index:
            return []
        return [(number, self.nodes[other]) for number, other in self.adjacent[self.index[node]]]

    def blocked(self, fixed):
        boxes = {}
        for net, layer, box in fixed:
            check_box(box, f"fixed box of net {net} on {layer}")
            boxes.setdefault(net, {}).setdefault(layer, []).append(box)
        near = {}
        for net, layers in boxes.items():
            hit = set()
            for layer, found in layers.items():
                if layer not in self.boxes:
                    continue
                owners, shapes = self.boxes[layer]
                mask = near_any(shapes, np.array(found, np.int64), self.spacing[layer])
                hit.update(owners[mask].tolist())
            near[net] = frozenset(hit)
        everything = frozenset().union(*near.values())
        own = {net: frozenset().union(*(near[other] for other in near if other != net)) for net in near}
        return Blocked(own, everything)


# nets

def prepare(graph, nets):
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise RouteError(f"net names repeat: {', '.join(names)}")
    owner = {}
    for net in nets:
        if not net.groups:
            raise RouteError(f"net {net.name} has no terminal groups")
        for k, group in enumerate(net.groups):
            if not group:
                raise RouteError(f"net {net.name}: group {k} is empty")
            for node in group:
                if node not in graph.index:
                    raise RouteError(f"net {net.name}: node {node} of group {k} is not in the graph")
                other = owner.setdefault(node, net.name)
                if other != net.name:
                    raise RouteError(f"node {node} is a terminal of both {other} and {net.name}")
        for number in net.blocked:
            if not 0 <= number < len(graph.edges):
                raise RouteError(f"net {net.name}: blocked edge {number} is not in the graph")

    # no net may run a wire onto another net's terminal node
    barred = {}
    for node, name in owner.items():
        for number, _ in graph.adjacent[graph.index[node]]:
            barred.setdefault(number, set()).add(name)
    closed = {}
    for net in nets:
        stray = {number for number, holders in barred.items() if holders - {net.name}}
        closed[net.name] = frozenset(net.blocked) | stray
        reachable(graph, net, closed[net.name])
    return closed


def terminals(graph, net):
    return [sorted({graph.index[node] for node in group}) for group in net.groups]


def reachable(graph, net, closed):
    groups = terminals(graph, net)
    seen = set(groups[0])
    stack = list(seen)
    while stack:
        here = stack.pop()
        for number, there in graph.adjacent[here]:
            if number not in closed and there not in seen:
                seen.add(there)
                stack.append(there)
    for k, group in enumerate(groups):
        if not seen.intersection(group):
            raise RouteError(
                f"net {net.name} cannot be routed: group {k} (node {net.groups[k][0]}) "
                f"stays apart from group 0 on the edges it may use")


def grow(graph, net, closed, price):
    groups = terminals(graph, net)
    tree = set(groups[0])
    used = set()
    waiting = {}
    for k, group in enumerate(groups[1:], 1):
        for node in group:
            waiting.setdefault(node, k)
    while waiting:
        best = {node: 0.0 for node in tree}
        parent = {}
        queue = [(0.0, node) for node in sorted(tree)]
        heapq.heapify(queue)
        reached = None
        while queue:
            cost, here = heapq.heappop(queue)
            if cost > best[here]:
                continue
            if here in waiting:
                reached = here
                break
            for number, there in graph.adjacent[here]:
                if number in closed:
                    continue
                total = cost + (0.0 if number in used else price(number))
                if total < best.get(there, math.inf):
                    best[there] = total
                    parent[there] = (number, here)
                    heapq.heappush(queue, (total, there))
        if reached is None:
            raise RouteError(f"net {net.name} cannot be routed: no path left to its remaining groups")
        node, steps = reached, []
        while node not in tree:
            number, node = parent[node]
            steps.append(number)
        for number in steps:
            used.add(number)
            tree.update(graph.ends[number])
        joined = waiting[reached]
        tree.update([reached] if joined in net.choice else groups[joined])
        for node in groups[joined]:
            waiting.pop(node, None)
    return frozenset(used)


# negotiated congestion

def negotiate(graph, nets, iterations):
    taken, pairs, done = congestion(graph, nets, iterations, prepare(graph, nets))
    if pairs or not done:
        return None, pairs
    return Routing(taken, "negotiated", done), []


def congestion(graph, nets, iterations, closed):
    costs = [edge.cost for edge in graph.edges]
    spent = [cost for cost in costs if cost > 0]
    step = HISTORY * (sum(spent) / len(spent) if spent else 1.0)
    history = [0.0] * len(graph.edges)
    near = [{} for _ in graph.edges]
    users = [set() for _ in graph.edges]
    taken = {net.name: frozenset() for net in nets}
    present = PRESENT

    # uses of each guard's two sides, and the guards that each edge takes part in
    sides = [[0, 0] for _ in graph.guards]
    member, lands, moves = {}, {}, {}
    for k, (landing, first, second) in enumerate(graph.guards):
        lands.setdefault(landing, []).append(k)
        moves.setdefault(graph.edges[landing].b[0], []).append(landing)
        for side, group in enumerate((first, second)):
            for number in group:
                member.setdefault(number, []).append((k, side))

    def place(name, edges, change):
        for number in edges:
            if change > 0:
                users[number].add(name)
            else:
                users[number].discard(name)
            for k, side in member.get(number, ()):
                sides[k][side] += change
            for other in (number, *graph.conflicts[number]):
                count = near[other].get(name, 0) + change
                if count:
                    near[other][name] = count
                else:
                    near[other].pop(name)

    def closing(number):
        # guards that this edge would break: its landing is in use and the other side is already taken
        count = 0
        for k, side in member.get(number, ()):
            if users[graph.guards[k][0]] and sides[k][1 - side]:
                count += 1
        for k in lands.get(number, ()):
            if sides[k][0] and sides[k][1]:
                count += 1
        return count

    pairs, done = [], 0
    for done in range(1, iterations + 1):
        for net in nets:
            place(net.name, taken[net.name], -1)

            def price(number):
                return (costs[number] + history[number]) * (1 + present * (len(near[number]) + closing(number)))

            taken[net.name] = grow(graph, net, closed[net.name], price)
            place(net.name, taken[net.name], +1)

        # a landing whose column is closed on both sides moves to another landing on the same tree, where one side
        # is open, no other net comes near and no fixed metal bars the net, because a net's own Metal2 can close its
        # column as well
        for net in nets:
            for number in sorted(taken[net.name]):
                for k in lands.get(number, ()):
                    if not (sides[k][0] and sides[k][1]):
                        continue
                    pin = graph.edges[number].b[0]
                    tree = {node for used in taken[net.name] if used != number for node in graph.ends[used]}
                    for other in sorted(moves.get(pin, ())):
                        if other in closed[net.name]:
                            continue
                        k2 = lands[other][0]
                        if graph.ends[other][0] not in tree or (sides[k2][0] and sides[k2][1]):
                            continue
                        if set(near[other]) - {net.name}:
                            continue
                        place(net.name, {number}, -1)
                        taken[net.name] = taken[net.name] - {number} | {other}
                        place(net.name, {other}, +1)
                        break

        found, hot = set(), set()
        rank = {net.name: k for k, net in enumerate(nets)}
        for net in nets:
            for number in taken[net.name]:
                for other in (number, *graph.conflicts[number]):
                    for name in users[other]:
                        if name != net.name:
                            found.add(tuple(sorted((net.name, name), key=rank.get)))
                            hot.update((number, other))
        for k, (landing, first, second) in enumerate(graph.guards):
            if not (users[landing] and sides[k][0] and sides[k][1]):
                continue
            blocking = [number for number in first | second if users[number]]
            for pin in users[landing]:
                for number in blocking:
                    for name in users[number]:
                        found.add(tuple(sorted((pin, name), key=rank.get)))
            hot.add(landing)
            hot.update(blocking)
        pairs = sorted(found, key=lambda pair: (rank[pair[0]], rank[pair[1]]))
        if not pairs:
            break
        for number in hot:
            history[number] += step
        present *= GROWTH
    return dict(taken), pairs, done


# exact model

def window(graph, net, margin):
    # the groups' bounding box grown by margin steps of the graph's own coordinates
    xs = sorted({node[1] for node in graph.nodes})
    ys = sorted({node[2] for node in graph.nodes})
    points = [node for group in net.groups for node in group]
    low_x = xs[max(0, xs.index(min(p[1] for p in points)) - margin)]
    high_x = xs[min(len(xs) - 1, xs.index(max(p[1] for p in points)) + margin)]
    low_y = ys[max(0, ys.index(min(p[2] for p in points)) - margin)]
    high_y = ys[min(len(ys) - 1, ys.index(max(p[2] for p in points)) + margin)]
    inside = set()
    for number, edge in enumerate(graph.edges):
        if all(low_x <= node[1] <= high_x and low_y <= node[2] <= high_y for node in (edge.a, edge.b)):
            inside.add(number)
    return inside


def naming(nets):
    names = ", ".join(net.name for net in nets)
    return f"nets {names}" if len(nets) > 1 else f"net {names}"


def solve(graph, nets, allowed, seed, branches, hint):
    model = cp_model.CpModel()
    use = {}
    flows = {}

    for net in nets:
        groups = terminals(graph, net)
        if len(groups) < 2:
            continue
        place = {}
        for k, group in enumerate(groups):
            if k in net.choice:
                continue
            for node in group:
                place.setdefault(node, ("group", k))
        spot = lambda node: place.get(node, node)
        units = len(groups) - 1
        balance = {}
        arcs = []
        for number in sorted(allowed[net.name]):
            a, b = (spot(node) for node in graph.ends[number])
            if a == b:
                continue
            chosen = model.NewBoolVar(f"u_{net.name}_{number}")
            use[net.name, number] = chosen
            forward = model.NewIntVar(0, units, f"f_{net.name}_{number}")
            backward = model.NewIntVar(0, units, f"b_{net.name}_{number}")
            model.Add(forward + backward <= units * chosen)
            arcs.append((number, forward, backward))
            balance.setdefault(a, []).append((forward, backward))
            balance.setdefault(b, []).append((backward, forward))

        # a group of alternatives sends its unit from one node, which stays apart from the others
        starts = {}
        for k in sorted(net.choice):
            found = [node for node in groups[k] if node in balance]
            if not found:
                return cp_model.INFEASIBLE, None, 0
            picks = {node: model.NewBoolVar(f"s_{net.name}_{k}_{node}") for node in found}
            model.AddExactlyOne(picks.values())
            starts.update(picks)
        for node, around in balance.items():
            supply = starts.get(node, 0)
            if isinstance(node, tuple):
                supply = -units if node[1] == 0 else 1
            model.Add(sum(out - into for out, into in around) == supply)
        if any(("group", k) not in balance for k in range(len(groups)) if k not in net.choice):
            return cp_model.INFEASIBLE, None, 0
        flows[net.name] = arcs

    # one net an edge
    holders = {}
    for (name, number), chosen in use.items():
        holders.setdefault(number, []).append((name, chosen))
    occupied = {}
    for number, held in holders.items():
        if len(held) == 1:
            occupied[number] = held[0][1]
            continue
        any_net = model.NewBoolVar(f"w_{number}")
        model.Add(any_net == sum(chosen for _, chosen in held))
        occupied[number] = any_net

    # conflicting edges stay with one net
    for number, held in holders.items():
        for other in graph.conflicts[number]:
            if other < number or other not in occupied:
                continue
            for name, chosen in held:
                own = use.get((name, other))
                if own is None:
                    model.Add(chosen + occupied[other] <= 1)
                elif own is not occupied[other]:
                    model.Add(chosen + occupied[other] - own <= 1)

    # a used landing keeps one of its guard's sides free of every net
    for landing, first, second in graph.guards:
        if landing not in occupied:
            continue
        clear = []
        for group in (first, second):
            taken = [occupied[number] for number in sorted(group) if number in occupied]
            if not taken:
                break
            free = model.NewBoolVar(f"g_{landing}_{len(clear)}")
            for chosen in taken:
                model.Add(chosen == 0).OnlyEnforceIf(free)
            clear.append(free)
        else:
            model.AddBoolOr([*clear, occupied[landing].Not()])

    for (name, number), chosen in use.items():
        model.AddHint(chosen, number in hint.get(name, ()))
    model.Minimize(sum(int(round(graph.edges[number].cost * COST_SCALE)) * chosen for (_, number), chosen in use.items()))

    solver = cp_model.CpSolver()
    solver.parameters.random_seed = seed
    solver.parameters.num_workers = 1
    solver.parameters.max_number_of_conflicts = branches
    # the full linear relaxation proves a blocked routing infeasible within the branch limit
    solver.parameters.linearization_level = 2
    status = solver.Solve(model)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return status, None, solver.NumConflicts()

    # edges without flow are loose ends the objective did not price, so they are dropped
    edges = {}
    for net in nets:
        arcs = flows.get(net.name, [])
        edges[net.name] = frozenset(number for number, forward, backward in arcs
                                    if solver.Value(forward) + solver.Value(backward) > 0)
    return status, edges, solver.NumConflicts()


def exact(graph, nets, seed=SEED, branches=BRANCHES, hint=None):
    closed = prepare(graph, nets)
    if hint is None:
        hint = {net.name: grow(graph, net, closed[net.name], lambda number: graph.edges[number].cost) for net in nets}
    everything = set(range(len(graph.edges)))
    open_edges = {net.name: everything - closed[net.name] for net in nets}
    allowed = {net.name: open_edges[net.name] & window(graph, net, MARGIN) for net in nets}
    status, edges, conflicts = solve(graph, nets, allowed, seed, branches, hint)
    if status == cp_model.INFEASIBLE and allowed != open_edges:
        status, edges, more = solve(graph, nets, open_edges, seed, branches, hint)
        conflicts += more
    if edges is not None:
        return Routing(edges, "cp-sat", 0, conflicts)
    effort = f"{conflicts} solver conflicts"
    if status == cp_model.INFEASIBLE:
        raise RouteError(f"{naming(nets)} cannot be routed together: the exact model is infeasible", effort)
    if status == cp_model.UNKNOWN:
        raise RouteError(f"{naming(nets)} cannot be routed together: the exact model is undecided after {branches} branches",
                         effort)
    raise RouteError(f"{naming(nets)} cannot be routed together: the exact model is invalid", effort)


def route(graph, nets, iterations=ITERATIONS, seed=SEED, branches=BRANCHES, exact_model=True):
    routing, pairs = negotiate(graph, nets, iterations)
    if routing is not None:
        return routing
    if not exact_model:
        names = sorted({name for pair in pairs for name in pair})
        raise Unsettled(f"{'nets' if len(names) > 1 else 'net'} {', '.join(names)} still in conflict after negotiation",
                        f"{iterations} iterations")
    # every net goes to the exact model, because a conflict is often cleared by moving a net that had none
    try:
        solved = exact(graph, nets, seed, branches)
    except RouteError as error:
        error.effort = f"{iterations} iterations, {error.effort}" if error.effort else f"{iterations} iterations"
        raise
    return Routing(solved.edges, "cp-sat", iterations, solved.conflicts)
