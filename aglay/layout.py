import math
from pathlib import Path

import klayout.db as db

from aglay import devices, layers
from aglay.route import NM, RouteError, Shape, centred, nm
from aglay.template import strap_inset
from aglay.wiring import Terminal, Wiring

POWER = ("VDD", "VSS")


class LayoutError(Exception):
    pass


def snap(value, grid):
    return int(round(value / grid)) * grid


def covered(window, region):
    # the y ranges over which the region covers the whole width of the window
    gaps = sorted((poly.bbox().bottom, poly.bbox().top) for poly in (db.Region(window) - region).each())
    spans, start = [], window.bottom
    for gap_bottom, gap_top in gaps + [(window.top, window.top)]:
        if gap_bottom > start:
            spans.append((start, gap_bottom))
        start = max(start, gap_top)
    return spans


def ceil_to(value, step):
    return step * math.ceil(value / step)


class Assembly:
    def __init__(self, cell, placement, device_gds, template, rules, ports):
        self.cell = cell
        self.placement = placement
        self.device_gds = device_gds
        self.template = template
        self.rules = rules
        self.ports = ports
        self.grid = nm(rules.grid)
        self.router = None
        self.iterations = None
        self.conflicts = None
        self.wire = {}
        self.terminal_list = []
        self.specials = {}
        self.contact_spans = []
        self.shared = []
        self.spans = {}
        self.unequal = {}
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / NM
        self.top = self.layout.create_cell(cell.name)
        self.index = {name: self.layout.layer(*spec) for name, spec in layers.GDS.items()}
        self.metal = []
        self.width = nm(placement.width)
        self.height = nm(template.height)

    def box(self, layer, box):
        self.top.shapes(self.index[layer]).insert(db.Box(*box))

    def terminal(self, net, boxes, kind):
        for box in boxes:
            self.metal.append(Shape("Metal1", box, net, kind))
        self.terminal_list.append(Terminal(net, list(boxes), kind))

    # devices

    def place_devices(self):
        # Magic's device is read only to confirm its active. The active is drawn here because Magic's runs 0.34 um
        # past the gate and would come within Gat.d of a narrower neighbour's poly, and the gate because Magic
        # rounds some lengths on the grid to 10 nm (0.135 um comes out 0.14 um)
        generated = set()
        for kind, path in self.device_gds.items():
            source = db.Layout()
            source.read(str(path))
            index = source.find_layer(*layers.GDS["Activ"])
            if index is None or db.Region(source.top_cell().begin_shapes_rec(index)).is_empty():
                raise LayoutError(f"{self.cell.name}: the generated layout of {kind.name} has no active")
            generated.add(kind)
        self.shared = self.shared_columns()
        self.spans = self.finger_spans()
        slots = self.placement.slots
        for left, row, column in self.shared:
            if len({self.spans[slots[k].x, row] for k in (left, left + 1)}) > 1:
                self.unequal[row, column.x] = self.meeting(left, row, self.spans)
        endcap = nm(self.rules["Gat.c"])
        for i, slot in enumerate(slots):
            for finger, row in ((slot.n, "n"), (slot.p, "p")):
                if finger is None:
                    continue
                device = self.cell_device(finger.device)
                kind = devices.Kind(device.model, finger.w, device.l, 1)
                if kind not in generated:
                    raise LayoutError(f"{self.cell.name}: no generated layout for {kind.name}")
                low, high = self.spans[slot.x, row]

                # gate over the active with Gat.c beyond its outer edge; the stripe to the channel is drawn by gates()
                left, right = self.gate_edges(slot.x, finger.l)
                bottom, top = (low - endcap, high) if row == "n" else (low, high + endcap)
                self.box("GatPoly", (left, bottom, right, top))
                for box in self.finger_active(i, row, finger, low, high):
                    self.box("Activ", box)

    def gate_edges(self, x, length):
        # both edges on the grid. A length of an odd number of grid steps leaves the gate's centre half a step left
        # of the slot's x, inside the half length rounded up that the placer keeps clear on each side.
        x, length = nm(x), nm(length)
        if length <= 0 or length % self.grid or x % self.grid:
            raise LayoutError(f"{self.cell.name}: a gate of {length / NM:g} um at x = {x / NM:g} um "
                              f"cannot be drawn with both edges on the {self.grid / NM:g} um grid")
        left = x - (length // self.grid + 1) // 2 * self.grid
        return left, left + length

    def finger_active(self, i, row, finger, low, high):
        # diffusion out to both columns. On a column shared with a finger of another span, the full column is
        # reached only where both spans meet, and elsewhere the active stops Gat.d short of the other gate.
        edge = nm(self.rules["Cnt.a"]) // 2 + nm(self.rules["Cnt.c"])
        poly_space = nm(self.rules["Gat.d"])
        slots = self.placement.slots
        x = nm(slots[i].x)
        reach = {side: nm(self.column_x(row, net, slots[i].x, side)) + side * edge
                 for net, side in ((finger.left, -1), (finger.right, 1))}
        core = dict(reach)
        pieces = []
        for left, shared_row, column in self.shared:
            if shared_row != row or i not in (left, left + 1) or (row, column.x) not in self.unequal:
                continue
            j, side = (left + 1, 1) if i == left else (left, -1)
            bottom, top = self.unequal[row, column.x]
            stripe = max(gate.l for gate in (slots[j].n, slots[j].p) if gate is not None)
            near = self.gate_edges(slots[j].x, stripe)[0 if side > 0 else 1]
            limit = near - side * poly_space
            core[side] = min(reach[side], limit) if side > 0 else max(reach[side], limit)
            pieces.append((min(x, reach[side]), bottom, max(x, reach[side]), top))
        return [(core[-1], low, core[1], high)] + pieces

    def shared_columns(self):
        # the left slot, row and column of every pair of neighbouring fingers that share a column
        slots = self.placement.slots
        found = []
        for i in range(len(slots) - 1):
            for row in ("n", "p"):
                first, second = getattr(slots[i], row), getattr(slots[i + 1], row)
                if first is None or second is None or first.right != second.left:
                    continue
                x = self.column_x(row, first.right, slots[i].x, 1)
                column = next(c for c in self.placement.columns if c.row == row and c.x == x and c.net == first.right)
                found.append((i, row, column))
        return found

    def column_need(self, column):
        # a bare column needs only Act.a of active between the spans, a contact column one contact with Cnt.c
        if column.contact:
            return nm(self.rules["Cnt.a"]) + 2 * nm(self.rules["Cnt.c"]), "one contact with Cnt.c"
        return nm(self.rules["Act.a"]), "Act.a"

    def meeting(self, left, row, spans):
        # the y range over which the fingers of slots left and left + 1 both reach their shared column
        pair = [spans[self.placement.slots[k].x, row] for k in (left, left + 1)]
        return max(low for low, _ in pair), min(high for _, high in pair)

    def finger_spans(self):
        # every finger at its own span first. Two fingers that would meet over too little of their shared column
        # both move to the channel edge, where spans nest, and the move is repeated along the row.
        slots = self.placement.slots
        spans = {}
        for slot in slots:
            for finger, row in ((slot.n, "n"), (slot.p, "p")):
                if finger is not None:
                    spans[slot.x, row] = self.finger_span(row, nm(finger.w))
        moved = True
        while moved:
            moved = False
            for left, row, column in self.shared:
                bottom, top = self.meeting(left, row, spans)
                if top - bottom >= self.column_need(column)[0]:
                    continue
                for k in (left, left + 1):
                    edge = self.finger_span(row, nm(getattr(slots[k], row).w), channel=True)
                    moved = moved or spans[slots[k].x, row] != edge
                    spans[slots[k].x, row] = edge

        # a finger too narrow for the column even there stops the build
        for left, row, column in self.shared:
            bottom, top = self.meeting(left, row, spans)
            need, what = self.column_need(column)
            if top - bottom < need:
                meet = f"meet over {(top - bottom) / NM:g} um" if top > bottom else "do not meet"
                pair = (getattr(slots[k], row) for k in (left, left + 1))
                names = " and ".join(f"{finger.device} ({finger.w:g} um)" for finger in pair)
                raise LayoutError(f"{self.cell.name}: {names} share the {column.net} column at x = {column.x} but their "
                                  f"actives {meet}, less than the {need / NM:g} um of {what}")
        return spans

    def finger_span(self, row, width, channel=False):
        # over the band's contact track where the finger holds a contact there, else at the channel edge. A finger
        # too short for the contact's end caps along the column has them to the sides (column_terminals), so it
        # needs only Cnt.c around the contact. Left at the channel edge, its contact would block track 3 or 5.
        inset = nm(strap_inset(self.rules)) + nm(self.rules["Cnt.a"]) // 2
        need = inset + nm(self.rules["M1.c1"])
        if width < 2 * need:
            need = inset
        on_track = width >= 2 * need and not channel
        if row == "n":
            top = nm(self.template.n_active[1])
            track = nm(self.template.track_y(2))
            if on_track:
                top = min(top, track - need + width)
            return top - width, top
        bottom = nm(self.template.p_active[0])
        track = nm(self.template.track_y(self.template.tracks - 2))
        if on_track:
            bottom = max(bottom, track + need - width)
        return bottom, bottom + width

    def column_x(self, row, net, x, side):
        found = [c.x for c in self.placement.columns if c.row == row and c.net == net and (c.x - x) * side > 0]
        if not found:
            raise LayoutError(f"{self.cell.name}: no {net} column beside the gate at x = {x}")
        return min(found, key=lambda value: abs(value - x))

    def cell_device(self, name):
        for device in self.cell.devices:
            if device.name == name:
                return device
        raise LayoutError(f"{self.cell.name}: placement names unknown device {name}")

    # contact columns

    def active_span(self, column):
        # the longest y range over which the active covers the contact and Cnt.c on both sides
        active = db.Region(self.top.shapes(self.index["Activ"])).merged()
        reach = nm(self.rules["Cnt.a"]) // 2 + nm(self.rules["Cnt.c"])
        x = nm(column.x)
        if column.row == "n":
            band = (0, nm(self.template.n_active[1]))
        else:
            band = (nm(self.template.p_active[0]), self.height)

        # a column shared by fingers of unequal span takes its contacts only where both spans reach
        band = self.unequal.get((column.row, column.x), band)
        spans = covered(db.Box(x - reach, band[0], x + reach, band[1]), active)
        if not spans:
            raise LayoutError(f"{self.cell.name}: no active under the contact column of {column.net} at x = {column.x}")
        bottom, top = max(spans, key=lambda span: span[1] - span[0])
        return db.Box(x - reach, bottom, x + reach, top)

    def column_terminals(self):
        # one contact and its Metal1 at the column, on the band's middle track where the active allows
        size = nm(self.rules["Cnt.a"])
        endcap = nm(self.rules["M1.c1"])
        strap_end = nm(strap_inset(self.rules))
        for column in self.placement.columns:
            if not column.contact:
                continue
            x = nm(column.x)
            span = self.active_span(column)
            low = span.bottom + strap_end + endcap + size // 2
            high = span.top - strap_end - endcap - size // 2
            middle = nm(self.template.track_y(2 if column.row == "n" else self.template.tracks - 2))
            if high >= low:
                y = min(max(middle, low), high)
                box = (x - size // 2, y - size // 2 - endcap, x + size // 2, y + size // 2 + endcap)
            else:
                # a narrow device: one contact Cnt.c inside its active, the Metal1 end caps to the sides
                low, high = span.bottom + strap_end + size // 2, span.top - strap_end - size // 2
                if high < low:
                    raise LayoutError(f"{self.cell.name}: the active under the {column.net} column at x = {column.x} "
                                      f"covers no contact with Cnt.c (y from {span.bottom / NM:g} to {span.top / NM:g} um)")
                y = min(max(middle, low), high)
                box = (x - size // 2 - endcap, y - size // 2, x + size // 2 + endcap, y + size // 2)
            self.box("Metal1", box)
            self.terminal(column.net, [box], "contact")
            self.specials.setdefault(x, set()).add(y)
            self.contact_spans.append((column, span, y))

    def diffusion_contacts(self):
        # contacts wherever the column's own Metal1 covers the active with its end cap
        size = nm(self.rules["Cnt.a"])
        space = nm(self.rules["Cnt.b"])
        inset = nm(self.rules["Cnt.c"])
        endcap = nm(self.rules["M1.c1"])
        nets = self.net_metal()
        for column, span, promised in self.contact_spans:
            x = nm(column.x)
            low = span.bottom + inset + size // 2
            high = span.top - inset - size // 2
            bottom, top = low - size // 2 - endcap, high + size // 2 + endcap
            drawn = 0
            for piece_bottom, piece_top in covered(db.Box(x - size // 2, bottom, x + size // 2, top), nets[column.net]):
                first = max(low, piece_bottom + endcap + size // 2)
                last = min(high, piece_top - endcap - size // 2)
                if last < first:
                    continue
                count = (last - first) // (size + space) + 1
                used = (count - 1) * (size + space)
                y0 = first + (last - first - used) // 2 // self.grid * self.grid
                for k in range(count):
                    self.box("Cont", centred(x, y0 + k * (size + space), size, size))
                drawn += count

            # a narrow device's terminal has its end caps to the sides, where the search above does not look,
            # so its contact is drawn where column_terminals put it unless vertical Metal1 gave it others
            if not drawn:
                self.box("Cont", centred(x, promised, size, size))
        self.check_terminals(nets)

    def net_metal(self):
        nets = {}
        for shape in self.metal + self.routed:
            if shape.layer == "Metal1":
                nets.setdefault(shape.net, db.Region()).insert(db.Box(*shape.box))
        return {net: region.merged() for net, region in nets.items()}

    def check_terminals(self, nets):
        # every source and drain reaches a contact of its own net through its active, and none of another net
        diffusion = (db.Region(self.top.shapes(self.index["Activ"])).merged()
                     - db.Region(self.top.shapes(self.index["GatPoly"])).merged())
        contacts = db.Region(self.top.shapes(self.index["Cont"]))
        bare = {(column.row, column.x) for column in self.placement.columns if not column.contact}
        for slot in self.placement.slots:
            for finger, row in ((slot.n, "n"), (slot.p, "p")):
                if finger is None:
                    continue
                low, high = self.spans[slot.x, row]
                middle = (low + high) // 2
                reach = (nm(finger.l) + 1) // 2 + self.grid
                for net, side in ((finger.left, -1), (finger.right, 1)):
                    if (row, self.column_x(row, net, slot.x, side)) in bare:
                        continue
                    probe = db.Box(nm(slot.x) + side * reach - 1, middle - 1, nm(slot.x) + side * reach + 1, middle + 1)
                    piece = diffusion.interacting(db.Region(probe))
                    found = contacts.interacting(piece)
                    own = found.inside(nets.get(net, db.Region()))
                    where = f"{self.cell.name}: the {net} side of {finger.device} at x = {slot.x}"
                    if piece.is_empty() or own.is_empty():
                        raise LayoutError(f"{where} reaches no contact of {net} through its active")
                    if own.count() != found.count():
                        raise LayoutError(f"{where} shares its active with a contact of another net")

    def islands(self):
        # a contact that no wire will join is drawn at M1.d now, so that the router sees all of it
        groups = {}
        for terminal in self.terminal_list:
            groups.setdefault(terminal.net, []).append(terminal)
        area = self.rules["M1.d"] * NM * NM
        for net, found in groups.items():
            if len(found) != 1 or found[0].kind != "contact" or net in self.ports:
                continue
            box = found[0].boxes[0]
            width = box[2] - box[0]
            height = max(box[3] - box[1], ceil_to(area / width, 2 * self.grid))
            middle = (box[1] + box[3]) // 2
            grown = (box[0], middle - height // 2, box[2], middle + height // 2)
            self.box("Metal1", grown)
            found[0].boxes[0] = grown
            self.metal = [shape for shape in self.metal if shape.box != box or shape.net != net]
            self.metal.append(Shape("Metal1", grown, net, "contact"))

    # gates

    def head_half(self):
        # half the poly head around a gate contact
        return nm(self.rules["Cnt.a"]) // 2 + nm(self.rules["Cnt.d"])

    def gates(self):
        head = self.head_half()
        pad_y = nm(self.template.pad_y)
        runs = []
        for slot in self.placement.slots:
            # a split slot's heads are terminals of their own, and no poly run passes the slot
            if slot.split:
                self.split_gate(slot)
                for found in slot.gate_heads():
                    self.terminal(found.net, [self.head(found, slot)], "gate pad")
                runs.append((None, []))
                continue
            net = slot.gate_heads()[0].net
            contact_x = nm(slot.contact_x)

            # each half of the stripe as long as its own gate, so that it meets the device's poly without a step
            length = 0
            for finger, row in ((slot.n, "n"), (slot.p, "p")):
                if finger is None:
                    continue
                length = max(length, finger.l)
                low, high = self.spans[slot.x, row]
                bottom, top = (high, pad_y) if row == "n" else (pad_y, low)
                left, right = self.gate_edges(slot.x, finger.l)
                self.box("GatPoly", (left, bottom, right, top))
            left, right = self.gate_edges(slot.x, length)
            self.box("GatPoly", (min(left, contact_x - head), pad_y - head, max(right, contact_x + head), pad_y + head))
            pad = self.head(slot.gate_heads()[0], slot)

            # neighbouring gates of one net share their poly in the channel
            if runs and runs[-1][0] == net:
                last = runs[-1][1][-1]
                self.box("GatPoly", (last[0] - head, pad_y - head, contact_x + head, pad_y + head))
                runs[-1][1].append((contact_x, pad))
            else:
                runs.append((net, [(contact_x, pad)]))
        for net, members in runs:
            if net is not None:
                self.terminal(net, [pad for _, pad in members], "gate pad")

    def head(self, found, slot):
        # gate contact and its Metal1 pad on the pad track
        size = nm(self.rules["Cnt.a"])
        pad_y = nm(self.template.pad_y)
        self.box("Cont", centred(nm(found.contact_x), pad_y, size, size))
        width = nm(found.pad_width)
        if width <= 0:
            raise LayoutError(f"{self.cell.name}: the gate pad of {found.net} at x = {slot.x} has no width")
        height = ceil_to(self.rules["M1.d"] * NM * NM / width, 2 * self.grid)
        pad_x = nm(found.pad_x)
        pad = (pad_x - width // 2, pad_y - height // 2, pad_x + width // 2, pad_y + height // 2)
        self.box("Metal1", pad)
        return pad

    def split_heights(self, length):
        # top of the N stub and bottom of the P stub of a split slot. The N bridge must reach under the heads on the
        # pad track, the P bridge stay Gat.d below the P active, and the stubs keep Gat.b apart.
        grid = self.grid
        head = self.head_half()
        pad_y = nm(self.template.pad_y)
        bridge = max(nm(self.rules["Gat.a"]), length)
        n_top, p_bottom = nm(self.template.n_active[1]), nm(self.template.p_active[0])
        lowest = max(pad_y - head + grid, n_top + nm(self.rules["Gat.c"]), n_top + nm(self.rules["Gat.d"]) + bridge)
        highest = min(pad_y + head - grid, p_bottom - nm(self.rules["Gat.c"]), p_bottom - nm(self.rules["Gat.d"]) - bridge)
        slack = highest - lowest - nm(self.rules["Gat.b"])
        if slack < 0:
            raise LayoutError(f"{self.cell.name}: the channel leaves no room for a split gate "
                              f"({slack / NM:g} um short of Gat.b between the stubs)")
        step = slack // 3 // grid * grid
        top = lowest + step
        return top, top + nm(self.rules["Gat.b"]) + step, bridge

    def split_gate(self, slot):
        # the N stub rises to its bridge, which runs under the N head on the left; the P stub falls to its bridge,
        # which runs to the P head on the right
        head = self.head_half()
        pad_y = nm(self.template.pad_y)
        heads = {found.row: found for found in slot.gate_heads()}
        length = max(nm(slot.n.l), nm(slot.p.l))
        n_top, p_bottom, bridge = self.split_heights(length)
        for finger, row in ((slot.n, "n"), (slot.p, "p")):
            left, right = self.gate_edges(slot.x, finger.l)
            low, high = self.spans[slot.x, row]
            contact_x = nm(heads[row].contact_x)
            if row == "n":
                self.box("GatPoly", (left, high, right, n_top))
                self.box("GatPoly", (contact_x - head, n_top - bridge, right, n_top))
            else:
                self.box("GatPoly", (left, p_bottom, right, low))
                self.box("GatPoly", (left, p_bottom, contact_x + head, p_bottom + bridge))
            self.box("GatPoly", (contact_x - head, pad_y - head, contact_x + head, pad_y + head))

    # wells, implants, rails

    def background(self):
        extension = nm(self.rules["NW.c"])
        self.box("NWell", (-extension, nm(self.template.nwell_lower), self.width + extension, self.height + extension))
        self.box("pSD", (0, nm(self.template.psd_lower), self.width, self.height))
        half = nm(self.template.rail_width) // 2
        for net, y in (("VSS", 0), ("VDD", self.height)):
            rail = (0, y - half, self.width, y + half)
            self.box("Metal1", rail)
            self.metal.append(Shape("Metal1", rail, net, "rail"))
            self.terminal_list.append(Terminal(net, [rail], "rail"))
        self.box("prBoundary", (0, 0, self.width, self.height))

    # routing

    def route(self, iterations=None, exact_model=True):
        pins = [net for net in self.ports if net not in POWER]
        reached = {terminal.net for terminal in self.terminal_list}
        for pin in pins:
            if pin not in reached:
                raise LayoutError(f"{self.cell.name}: port {pin} reaches no device")
        xs = [nm(column.x) for column in self.placement.columns if column.contact]
        for slot in self.placement.slots:
            xs += [nm(slot.x)] + [nm(value) for found in slot.gate_heads() for value in (found.pad_x, found.contact_x)]
        wiring = Wiring(self.width, self.height, self.template, self.rules)
        options = {} if iterations is None else {"iterations": iterations}
        wired = wiring.run(self.terminal_list, pins, xs, self.specials, exact_model=exact_model, **options)
        self.routed = [shape for shape in wired.shapes if shape.layer == "Metal1"]
        for shape in wired.shapes:
            self.box(shape.layer, shape.box)
        self.landings = wired.landings
        self.router = wired.router
        self.iterations = wired.iterations
        self.conflicts = wired.conflicts
        self.wire = wired.wire
        self.diffusion_contacts()
        self.close_notches()

    def effort(self):
        found = f"{self.router} after {self.iterations} iterations"
        return found + (f" and {self.conflicts} solver conflicts" if self.router == "cp-sat" else "")

    def check_drawn(self):
        # spacing, width and area that the routing grid does not see
        for layer, width, space, area in (("Metal1", "M1.a", "M1.b", "M1.d"), ("Metal2", "Mn.a", "Mn.b", "M2.d")):
            region = db.Region(self.top.shapes(self.index[layer])).merged()
            problems = []
            narrow = region.width_check(nm(self.rules[width]))
            if not narrow.is_empty():
                problems.append(f"{width} at {narrow.bbox()}")
            close = region.space_check(nm(self.rules[space]))
            if not close.is_empty():
                problems.append(f"{space} at {close.bbox()}")
            small = [poly.bbox() for poly in region.each() if poly.area() < self.rules[area] * NM * NM]
            if small:
                problems.append(f"{area} at {small[0]}")
            if problems:
                raise RouteError(f"{self.cell.name}: drawn {layer} breaks " + ", ".join(problems))

        # every signal pin keeps its Metal2 column open to the top or the bottom edge
        pins = [net for net in self.ports if net not in POWER]
        landings = getattr(self, "landings", {})
        missing = [pin for pin in pins if pin not in landings]
        if missing:
            raise RouteError(f"{self.cell.name}: pin {missing[0]} has no Via1 landing")
        region = db.Region(self.top.shapes(self.index["Metal2"])).merged()
        boxes = [(piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top)
                 for poly in region.each() for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        wiring = Wiring(self.width, self.height, self.template, self.rules)
        problems = wiring.column_problems({pin: landings[pin] for pin in pins}, boxes)
        if problems:
            raise RouteError(f"{self.cell.name}: " + "; ".join(problems))

    def close_notches(self):
        # gaps under M1.b inside a net are filled where the fill stays M1.b from every other net
        space = nm(self.rules["M1.b"])
        grow = ceil_to(space / 2, self.grid)
        nets = self.net_metal()
        for net, region in nets.items():
            closed = region.sized(grow).sized(-grow) - region
            others = db.Region()
            for name, other in nets.items():
                if name != net:
                    others += other
            for piece in closed.each():
                if others.interacting(db.Region(piece).sized(space - 1)).is_empty():
                    self.top.shapes(self.index["Metal1"]).insert(piece)

    def grow_small_metal(self):
        # pieces under M1.d are stretched along their longer side
        region = db.Region(self.top.shapes(self.index["Metal1"])).merged()
        minimum = self.rules["M1.d"] * NM * NM
        for poly in region.each():
            area = poly.area()
            if area >= minimum:
                continue
            box = poly.bbox()
            if box.height() >= box.width():
                need = snap(math.ceil(minimum / box.width()) + self.grid, self.grid)
                grow = ceil_to((need - box.height()) / 2, self.grid)
                grown = db.Box(box.left, box.bottom - grow, box.right, box.top + grow)
            else:
                need = snap(math.ceil(minimum / box.height()) + self.grid, self.grid)
                grow = ceil_to((need - box.width()) / 2, self.grid)
                grown = db.Box(box.left - grow, box.bottom, box.right + grow, box.top)
            others = region - db.Region(poly)
            if not others.interacting(db.Region(grown).sized(nm(self.rules["M1.b"]) - 1)).is_empty():
                raise LayoutError(f"{self.cell.name}: Metal1 at {box} is under M1.d and has no room to grow")
            self.top.shapes(self.index["Metal1"]).insert(grown)

    # pins

    def pins(self):
        metal = db.Region(self.top.shapes(self.index["Metal1"])).merged()
        text = self.index["Metal1.text"]
        pin = self.index["Metal1.pin"]

        # labels keep the netlist's own spelling of the rails
        spelling = getattr(self.cell, "spelling", {})
        for net in self.ports:
            if net in POWER:
                centre = db.Point(self.width // 2, 0 if net == "VSS" else self.height)
            else:
                landing = self.landings[net]
                centre = db.Point((landing[0] + landing[2]) // 2, (landing[1] + landing[3]) // 2)
            pieces = [poly for poly in metal.each() if poly.inside(centre)]
            for poly in pieces:
                self.top.shapes(pin).insert(poly)
            self.top.shapes(text).insert(db.Text(spelling.get(net, net), db.Trans(centre.x, centre.y)))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        for name in ("Metal1", "GatPoly", "Activ", "Cont"):
            index = self.index[name]
            merged = db.Region(self.top.shapes(index)).merged()
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(merged)
        self.layout.write(str(path))
        return path


def assemble(cell, placement, device_gds, template, rules, ports, out, exact_model=True):
    assembly = Assembly(cell, placement, device_gds, template, rules, ports)
    assembly.background()
    assembly.place_devices()
    assembly.column_terminals()
    assembly.gates()
    assembly.islands()
    try:
        assembly.route(exact_model=exact_model)
        assembly.grow_small_metal()
        assembly.check_drawn()
    except (LayoutError, RouteError) as error:
        # a failure after the router finished names its effort too
        if not getattr(error, "effort", "") and assembly.router is not None:
            error.effort = assembly.effort()
        raise
    assembly.pins()
    assembly.write(out)
    return assembly


def spacer(cell, sites, template, rules, out):
    placement = type("Empty", (), {"width": sites * template.site_width, "slots": [], "columns": []})()
    assembly = Assembly(cell, placement, {}, template, rules, ["VDD", "VSS"])
    assembly.background()
    assembly.landings = {}
    assembly.pins()
    assembly.write(out)
    return assembly


def tap(cell, template, rules, out):
    placement = type("Empty", (), {"width": template.tap_sites * template.site_width, "slots": [], "columns": []})()
    assembly = Assembly(cell, placement, {}, template, rules, ["VDD", "VSS"])
    assembly.background()
    size = nm(rules["Cnt.a"])
    inset = nm(rules["Cnt.c"])
    endcap = nm(rules["M1.c1"])
    grid = assembly.grid

    # tap side in whole pairs of grid steps, so that the centred ntap stays on grid
    side = ceil_to(max(size + 2 * inset, math.sqrt(rules["Act.d"]) * NM), 2 * grid)
    centre = assembly.width // 2
    half_rail = nm(template.rail_width) // 2

    # ptap outside the well; its implant stays pSD.b/2 from the sides so that taps abut
    implant_margin = ceil_to(nm(rules["pSD.b"]) / 2, grid)
    enclosure = nm(rules["pSD.c1"])
    implant_width = assembly.width - 2 * implant_margin
    bottom = nm(template.n_active[0])
    ptap = (implant_margin + enclosure, bottom, assembly.width - implant_margin - enclosure, bottom + side)
    assembly.box("Activ", ptap)
    implant_height = max(side + 2 * enclosure, ceil_to(rules["pSD.k"] * NM * NM / implant_width, grid))
    assembly.box("pSD", (implant_margin, bottom - enclosure, assembly.width - implant_margin, bottom - enclosure + implant_height))

    # ntap inside the well, under a full-width pSD strip along the top edge: without the strip, two taps that
    # meet corner to corner across a row boundary leave their neighbours' pSD touching at one point
    strip = ceil_to(nm(rules["pSD.a"]), grid)
    top = min(nm(template.p_active[1]), assembly.height - strip - ceil_to(nm(rules["pSD.d1"]), grid))
    ntap = (centre - side // 2, top - side, centre + side // 2, top)
    assembly.box("Activ", ntap)
    implant = assembly.index["pSD"]
    band = db.Region(assembly.top.shapes(implant))
    assembly.top.shapes(implant).clear()
    keep = band - db.Region(db.Box(-10**6, nm(template.psd_lower), assembly.width + 10**6, assembly.height - strip))
    assembly.top.shapes(implant).insert(keep)

    for active, rail_y in ((ptap, half_rail), (ntap, assembly.height - half_rail)):
        contact = centred((active[0] + active[2]) // 2, (active[1] + active[3]) // 2, size, size)
        assembly.box("Cont", contact)
        low = min(contact[1] - endcap, rail_y)
        high = max(contact[3] + endcap, rail_y)
        assembly.box("Metal1", (contact[0] - endcap, low, contact[2] + endcap, high))
    assembly.landings = {}
    assembly.pins()
    assembly.write(out)
    return assembly
