import heapq
import math
from dataclasses import dataclass, field

NM = 1000


def nm(value):
    return int(round(value * NM))


class RouteError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str
    kind: str = "wire"


@dataclass
class Result:
    shapes: list = field(default_factory=list)
    landings: dict = field(default_factory=dict)
    attempts: int = 0


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def contains(box, point):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def centred(x, y, w, h):
    return (x - w // 2, y - h // 2, x + w // 2, y + h // 2)


class Router:
    # maze router on Metal1 over the cell's columns and tracks

    def __init__(self, width, height, fixed, rules, template, xs, ys, retries=None):
        self.width = nm(width)
        self.height = nm(height)
        self.fixed = list(fixed)
        self.rules = rules
        self.template = template
        self.wire = nm(rules["M1.a"])
        self.space = nm(rules["M1.b"])
        self.margin = (self.space + 1) // 2
        self.xs = sorted({nm(x) for x in xs if self.margin + self.wire // 2 <= nm(x) <= self.width - self.margin - self.wire // 2})
        self.ys = sorted({nm(y) for y in ys})
        along, across = rules["V1.a"] + 2 * rules["V1.c1"], rules["V1.a"] + 2 * rules["V1.c"]
        self.landing_sizes = [(nm(along), nm(across)), (nm(across), nm(along))]
        self.retries = retries

    # legality

    def clear(self, box, net, shapes):
        if box[0] < self.margin or box[2] > self.width - self.margin:
            return False
        for shape in shapes:
            if shape.layer != "Metal1":
                continue
            gap = distance(box, shape.box)
            if shape.net != net and gap < self.space:
                return False
        return True

    def segment(self, a, b):
        half = self.wire // 2
        return (min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)

    # search

    def search(self, net, shapes, sources, targets):
        xs, ys = self.xs, self.ys
        best = {}
        queue = []
        for node in sources:
            best[node] = 0
            heapq.heappush(queue, (0, node, None))
        parent = {}
        while queue:
            cost, node, came = heapq.heappop(queue)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return cost, path[::-1]
            i, j = node
            here = (xs[i], ys[j])
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                ni, nj = i + di, j + dj
                if not (0 <= ni < len(xs) and 0 <= nj < len(ys)):
                    continue
                there = (xs[ni], ys[nj])
                box = self.segment(here, there)
                if not self.clear(box, net, shapes):
                    continue
                step = abs(there[0] - here[0]) + abs(there[1] - here[1])
                turn = 200 if came is not None and came != (di, dj) else 0
                total = cost + step + turn
                if total < best.get((ni, nj), math.inf):
                    best[(ni, nj)] = total
                    parent[(ni, nj)] = node
                    heapq.heappush(queue, (total, (ni, nj), (di, dj)))
        return None

    def nodes_in(self, boxes):
        # only nodes on a box's centre line, so that wires join shapes square
        found = set()
        for box in boxes:
            upright = box[3] - box[1] >= box[2] - box[0]
            middle = (box[0] + box[2]) // 2 if upright else (box[1] + box[3]) // 2
            for i, x in enumerate(self.xs):
                for j, y in enumerate(self.ys):
                    on_line = abs((x if upright else y) - middle) <= 1
                    if on_line and contains(box, (x, y)):
                        found.add((i, j))
        return found

    def path_shapes(self, net, path):
        shapes = []
        for a, b in zip(path, path[1:]):
            pa = (self.xs[a[0]], self.ys[a[1]])
            pb = (self.xs[b[0]], self.ys[b[1]])
            shapes.append(Shape("Metal1", self.segment(pa, pb), net))
        return shapes

    # nets

    def connect(self, net, terminals, shapes):
        groups = [list(group) for group in terminals]
        tree = groups[0]
        added = []
        for group in groups[1:]:
            if any(distance(a, b) == 0 for a in tree for b in group):
                tree += group
                continue
            sources = self.nodes_in(tree)
            targets = self.nodes_in(group)
            if not sources or not targets:
                raise RouteError(f"net {net}: a terminal has no grid node inside it")
            found = self.search(net, shapes + added, sources, targets)
            if found is None:
                return None
            wires = self.path_shapes(net, found[1])
            added += wires
            tree += group + [wire.box for wire in wires]
        return added

    def land(self, net, shapes):
        # a Via1 landing on a Metal2 track and a pin track, inside the pin's metal or joined to it at least cost
        own = [shape.box for shape in shapes if shape.net == net and shape.layer == "Metal1"]
        options = []
        for x in (nm(v) for v in self.template.m2_tracks(self.width / NM)):
            for y in (nm(v) for v in self.template.pin_ys()):
                for w, h in self.landing_sizes:
                    box = centred(x, y, w, h)
                    if not self.clear(box, net, shapes):
                        continue
                    if any(box[0] >= piece[0] and box[1] >= piece[1] and box[2] <= piece[2] and box[3] <= piece[3] for piece in own):
                        return box, []
                    options.append((box, (x, y)))
        best = None
        for box, point in options:
            if point[0] not in self.xs or point[1] not in self.ys:
                continue
            target = {(self.xs.index(point[0]), self.ys.index(point[1]))}
            found = self.search(net, shapes, self.nodes_in(own), target)
            if found is None:
                continue
            wires = self.path_shapes(net, found[1])
            if best is None or found[0] < best[0]:
                best = (found[0], box, wires)
        if best is None:
            return None
        return best[1], best[2]

    def run(self, nets, pins):
        # nets in routing order; a net that fails is moved to the front for the next attempt
        order = list(nets)
        limit = self.retries if self.retries is not None else len(order) + 1
        failed = None
        for attempt in range(1, limit + 1):
            shapes = list(self.fixed)
            result = Result(attempts=attempt)
            failed = None
            for net in order:
                wires = self.connect(net, nets[net], shapes)
                if wires is None:
                    failed = net
                    break
                shapes += wires
                result.shapes += wires
                if net in pins:
                    landed = self.land(net, shapes)
                    if landed is None:
                        failed = net
                        break
                    box, wires = landed
                    extra = wires + [Shape("Metal1", box, net, "landing")]
                    shapes += extra
                    result.shapes += extra
                    result.landings[net] = box
            if failed is None:
                return result
            order.remove(failed)
            order.insert(0, failed)
        raise RouteError(f"net {failed} cannot be routed on Metal1 after {limit} attempts")
