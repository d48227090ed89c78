import math

from aglay.order import is_split

RULES = ("Gat.a", "Gat.b", "Cnt.a", "Cnt.c", "Cnt.d", "Cnt.f", "Act.b", "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "pSD.c",
         "V1.a", "V1.c1")


class PlaceError(Exception):
    order = 0
    variant = ""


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


def pad_size(rules, grid):
    sizes = Sizes(rules, 0, grid)
    return round(sizes.pad * grid, 6), round(sizes.pad_height * grid, 6)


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
