import math
from dataclasses import dataclass, field

import numpy as np

from aglay import route
from aglay.route import NM, Edge, Graph, Net, RouteError, distance, near_any, nm
from aglay.template import landing

POWER = ("VDD", "VSS")

# horizontal Metal2 spans, in site pitches
HOPS = (1, 2)

# base costs per nm of wire, and per via
METAL1_COST = 1.0
METAL2_COST = 3.0
VIA_COST = 1500.0


def round_up(value, step):
    return -(-value // step) * step


@dataclass
class Terminal:
    net: str
    boxes: list
    kind: str


@dataclass
class Wired:
    shapes: list = field(default_factory=list)
    landings: dict = field(default_factory=dict)
    router: str = ""
    iterations: int = 0
    conflicts: int = 0
    wire: dict = field(default_factory=dict)


class Wiring:
    def __init__(self, width, height, template, rules):
        self.width = width
        self.height = height
        self.template = template
        self.half = nm(rules["M1.a"]) // 2
        self.spacing = {"Metal1": nm(rules["M1.b"]), "Metal2": nm(rules["Mn.b"]), "Via1": nm(rules["V1.b"])}
        self.margin = (nm(rules["M1.b"]) + 1) // 2
        along, across = landing(rules)
        self.landing = (nm(along), nm(across))
        grid = nm(rules.grid)

        # a via's Metal1 is M1.d on its own, because the piece it lands on may be nothing more
        height = math.ceil(rules["M1.d"] * NM * NM / self.landing[0])
        self.via_height = max(self.landing[1], round_up(height, 2 * grid))
        self.cut = nm(rules["V1.a"])
        self.m2_half = max(nm(rules["Mn.a"]), self.cut + 2 * nm(rules["M2.c"])) // 2
        self.area = round(rules["M1.d"] * NM * NM)

        # a Metal2 piece between two neighbouring tracks must still reach M2.d
        length = math.ceil(rules["M2.d"] * NM * NM / (2 * self.m2_half))
        beyond = round_up(math.ceil((length - nm(template.m1_pitch)) / 2), grid)
        self.m2_end = max(self.cut // 2 + nm(rules["M2.c1"]), beyond)

        # a hop one pitch long must reach M2.d as well; its ends keep Mn.b/2 from the sides so that cells abut
        pitch = nm(template.m2_pitch)
        beyond = round_up(math.ceil((length - pitch) / 2), grid)
        self.hop_end = max(self.cut // 2 + nm(rules["M2.c1"]), beyond)
        self.hops = HOPS
        self.m2_space = nm(rules["Mn.b"])

        # a block router's Metal2 into a pin: Mn.a wide, with Via1's line-end enclosure past the landing
        self.column_half = nm(rules["Mn.a"]) // 2
        self.column_end = self.cut // 2 + nm(rules["M2.c1"])
        self.tracks = [nm(template.track_y(k)) for k in range(1, template.tracks)]
        self.pin_ys = [nm(y) for y in template.pin_ys()]
        self.m2_xs = [nm(x) for x in template.m2_tracks(width / NM)]

    # graph

    def inside(self, x):
        return x - self.half >= self.margin and x + self.half <= self.width - self.margin

    def hop_inside(self, a, b):
        # at least Mn.b/2 from both sides, compared doubled so that an odd Mn.b is not rounded
        return 2 * (a - self.hop_end) >= self.m2_space and 2 * (self.width - b - self.hop_end) >= self.m2_space

    def columns(self, x, y):
        # the Metal2 a block router would draw into a landing at (x, y), up to the top edge and down to the bottom
        up = (x - self.column_half, y - self.column_end, x + self.column_half, self.height)
        down = (x - self.column_half, 0, x + self.column_half, y + self.column_end)
        return up, down

    def column_problems(self, landings, boxes):
        # pins whose column is closer than Mn.b to some Metal2 both above and below the landing
        problems = []
        for net, pad in sorted(landings.items()):
            x, y = (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2
            closed = [[box for box in boxes if distance(column, box) < self.m2_space] for column in self.columns(x, y)]
            if all(closed):
                problems.append(f"pin {net}: Metal2 at {closed[0][0]} above and at {closed[1][0]} below "
                                f"comes within Mn.b of its column at x = {x / NM:g} um")
        return problems

    def foot(self, x, y, covers):
        # a Via1 inside a terminal of M1.d or more takes only its enclosure, with the V1.c1 endcaps along either
        # axis, because the terminal already meets M1.d; the full foot would reach past a gate pad towards its
        # neighbours and leave the pad no way out
        along, across = self.landing
        for box in ((x - along // 2, y - across // 2, x + along // 2, y + across // 2),
                    (x - across // 2, y - along // 2, x + across // 2, y + along // 2)):
            for cover in covers:
                if (cover[0] <= box[0] and box[2] <= cover[2] and cover[1] <= box[1] and box[3] <= cover[3]
                        and (cover[2] - cover[0]) * (cover[3] - cover[1]) >= self.area):
                    return box
        return (x - along // 2, y - self.via_height // 2, x + along // 2, y + self.via_height // 2)

    def graph(self, xs, specials, pins=(), covers=()):
        half = self.half
        xs = sorted({x for x in xs if self.inside(x)} | {x for x in self.m2_xs if self.inside(x)})
        self.xs = xs
        edges = []

        # Metal1 along the tracks, and up and down at every x
        for y in self.tracks:
            for a, b in zip(xs, xs[1:]):
                edges.append(Edge(("Metal1", a, y), ("Metal1", b, y), METAL1_COST * (b - a),
                                  (("Metal1", (a - half, y - half, b + half, y + half)),), "Metal1", b - a))
        for x in xs:
            ys = sorted({0, self.height} | set(self.tracks) | set(specials.get(x, ())))
            for a, b in zip(ys, ys[1:]):
                edges.append(Edge(("Metal1", x, a), ("Metal1", x, b), METAL1_COST * (b - a),
                                  (("Metal1", (x - half, a - half, x + half, b + half)),), "Metal1", b - a))

        # Metal2 on site centres, Via1 and pin landings on the pin tracks
        along, across = self.landing
        for x in self.m2_xs:
            if not self.inside(x):
                continue
            for a, b in zip(self.pin_ys, self.pin_ys[1:]):
                box = (x - self.m2_half, a - self.m2_end, x + self.m2_half, b + self.m2_end)
                edges.append(Edge(("Metal2", x, a), ("Metal2", x, b), METAL2_COST * (b - a), (("Metal2", box),), "Metal2", b - a))
            for y in self.pin_ys:
                pad = (x - along // 2, y - across // 2, x + along // 2, y + across // 2)
                foot = self.foot(x, y, covers)
                cut = (x - self.cut // 2, y - self.cut // 2, x + self.cut // 2, y + self.cut // 2)
                top = (x - self.m2_half, y - self.m2_half, x + self.m2_half, y + self.m2_half)
                edges.append(Edge(("Metal1", x, y), ("Metal2", x, y), VIA_COST,
                                  (("Metal1", foot), ("Via1", cut), ("Metal2", top)), "Via1", 0))
                for pin in pins:
                    edges.append(Edge(("Metal1", x, y), (f"pin {pin}", x, y), 0.0, (("Metal1", pad),), "landing", 0))

        # Metal2 across one or two pitches on the pin tracks; hops meet the vertical Metal2 and each other at the
        # site centres, where a Via1 may come down
        inner = [x for x in self.m2_xs if self.inside(x)]
        for y in self.pin_ys:
            for k, a in enumerate(inner):
                for span in self.hops:
                    if k + span >= len(inner):
                        continue
                    b = inner[k + span]
                    if not self.hop_inside(a, b):
                        continue
                    box = (a - self.hop_end, y - self.m2_half, b + self.hop_end, y + self.m2_half)
                    edges.append(Edge(("Metal2", a, y), ("Metal2", b, y), METAL2_COST * (b - a), (("Metal2", box),),
                                      "Metal2", b - a))
        return Graph(edges, self.spacing, self.guards(edges))

    def guards(self, edges):
        # each used landing keeps its column clear of every Metal2 shape above it or below it
        owners, boxes = [], []
        for number, edge in enumerate(edges):
            for layer, box in edge.shapes:
                if layer == "Metal2":
                    owners.append(number)
                    boxes.append(box)
        owners = np.array(owners, np.int64)
        boxes = np.array(boxes, np.int64).reshape(-1, 4)
        sides = {}
        found = []
        for number, edge in enumerate(edges):
            if edge.layer != "landing":
                continue
            _, x, y = edge.a
            if (x, y) not in sides:
                sides[x, y] = tuple(frozenset(owners[near_any(boxes, np.array([column], np.int64), self.m2_space)].tolist())
                                    for column in self.columns(x, y))
            found.append((number, *sides[x, y]))
        return found

    def nodes_in(self, graph, box):
        # nodes whose wire end lies wholly inside the box
        half = self.half
        found = []
        for node in graph.nodes:
            tag, x, y = node
            if tag == "Metal1" and box[0] <= x - half and x + half <= box[2] and box[1] <= y - half and y + half <= box[3]:
                found.append(node)
        return found

    # routing

    def run(self, terminals, pins, xs, specials, iterations=route.ITERATIONS, exact_model=True):
        fixed = [(t.net, "Metal1", box) for t in terminals for box in t.boxes]
        graph = self.graph(xs, specials, pins, [box for _, _, box in fixed])
        groups = {}
        for terminal in terminals:
            nodes = []
            for box in terminal.boxes:
                nodes += self.nodes_in(graph, box)
            if not nodes:
                raise RouteError(f"net {terminal.net}: a {terminal.kind} at {terminal.boxes[0]} holds no grid node")
            groups.setdefault(terminal.net, []).append(nodes)
        for pin in pins:
            if pin not in groups:
                raise RouteError(f"pin {pin} reaches no device")
            groups[pin].append([node for node in graph.nodes if node[0] == f"pin {pin}"])
        blocked = graph.blocked(fixed)
        nets = [Net(net, found, blocked[net], frozenset([len(found) - 1]) if net in pins else frozenset())
                for net, found in groups.items() if len(found) > 1]
        routing = route.route(graph, nets, iterations=iterations, exact_model=exact_model)

        wired = Wired(router=routing.router, iterations=routing.iterations, conflicts=routing.conflicts)
        lengths = {"Metal1": 0, "Metal2": 0}
        for net, used in routing.edges.items():
            for index in sorted(used):
                edge = graph.edges[index]
                if edge.layer in lengths:
                    lengths[edge.layer] += edge.length
                for layer, box in edge.shapes:
                    kind = "landing" if edge.layer == "landing" else "wire"
                    wired.shapes.append(route.Shape(layer, box, net, kind))
                if edge.layer == "landing":
                    wired.landings[net] = edge.shapes[0][1]
        wired.wire = {layer: round(length / NM, 3) for layer, length in lengths.items()}
        return wired
