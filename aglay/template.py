import tomllib
from dataclasses import dataclass
from pathlib import Path

from aglay.geometry import pad_size

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "aglay.toml"
# far below the 1 nm database unit and far above the rounding error of a sum of rule values
EPS = 1e-6


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    height: float
    tracks: int
    site_name: str
    site_width: float
    symmetry: str
    rail_width: float
    m1_pitch: float
    m2_offset: float
    m2_pitch: float
    pin_tracks: tuple
    n_active: tuple
    p_active: tuple
    nwell_lower: float
    psd_lower: float
    pad_track: int
    tap_cell: str
    tap_sites: int

    @property
    def pad_y(self):
        return self.pad_track * self.m1_pitch

    def track_y(self, k):
        return round(k * self.m1_pitch, 4)

    def m2_tracks(self, width):
        count = int(round(width / self.site_width))
        return [round(self.m2_offset + j * self.m2_pitch, 4) for j in range(count)]

    def pin_ys(self):
        return [self.track_y(k) for k in self.pin_tracks]


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"template not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    try:
        return Template(
            height=float(data["row"]["height"]),
            tracks=int(data["row"]["tracks"]),
            site_name=str(data["site"]["name"]),
            site_width=float(data["site"]["width"]),
            symmetry=str(data["site"]["symmetry"]),
            rail_width=float(data["rails"]["width"]),
            m1_pitch=float(data["metal1"]["pitch"]),
            m2_offset=float(data["metal2"]["offset"]),
            m2_pitch=float(data["metal2"]["pitch"]),
            pin_tracks=tuple(int(k) for k in data["pins"]["tracks"]),
            n_active=tuple(float(v) for v in data["active"]["n"]),
            p_active=tuple(float(v) for v in data["active"]["p"]),
            nwell_lower=float(data["nwell"]["lower"]),
            psd_lower=float(data["psd"]["lower"]),
            pad_track=int(data["channel"]["pad_track"]),
            tap_cell=str(data["taps"]["cell"]),
            tap_sites=int(data["taps"]["sites"]),
        )
    except KeyError as error:
        raise TemplateError(f"{path}: missing entry {error}") from None
    except (TypeError, ValueError) as error:
        raise TemplateError(f"{path}: bad value: {error}") from None


def landing(rules):
    # along the wire, then across it; the V1.c1 endcaps sit on the long sides
    cut = rules["V1.a"]
    return cut + 2 * rules["V1.c1"], cut + 2 * rules["V1.c"]


def strap_inset(rules):
    # the strap ends Cnt.c inside the active, so every contact under it, M1.c1 further in, keeps Cnt.c as well
    return rules["Cnt.c"]


def p_band(template, rules):
    # lowest foot and highest top of the P active: M1.b from the gate pad to the straps, pSD.i to the cell top
    _, pad_height = pad_size(rules, rules.grid)
    pad_top = template.pad_y + pad_height / 2
    return round(pad_top + rules["M1.b"] - strap_inset(rules), 6), round(template.height - rules["pSD.i"], 6)


def gaps(template, rules):
    half_rail = template.rail_width / 2
    height = template.height
    n_active, p_active = template.n_active, template.p_active
    _, land_short = landing(rules)
    _, pad_height = pad_size(rules, rules.grid)
    pad_top = template.pad_y + pad_height / 2
    pad_bottom = template.pad_y - pad_height / 2
    inset = strap_inset(rules)
    n_strap_top = n_active[1] - inset
    p_strap_bottom = p_active[0] + inset
    wire = rules["M1.a"]
    first_pin = template.track_y(min(template.pin_tracks))
    last_pin = template.track_y(max(template.pin_tracks))
    rows = [
        ("row height is whole Metal1 tracks", -abs(height - template.tracks * template.m1_pitch), 0.0),
        ("site width is the Metal2 pitch", -abs(template.site_width - template.m2_pitch), 0.0),
        ("Metal2 tracks on site centres", -abs(template.m2_offset - template.site_width / 2), 0.0),
        ("rail under the M1.e wide-metal width", rules["M1_e_w"] - template.rail_width, 0.0),
        ("M1.b VSS rail to N strap", n_active[0] + inset - half_rail, rules["M1.b"]),
        ("M1.b P strap to VDD rail", height - half_rail - (p_active[1] - inset), rules["M1.b"]),
        ("M1.b VSS rail to track 1 wire", template.track_y(1) - wire / 2 - half_rail, rules["M1.b"]),
        ("M1.b track 7 wire to VDD rail", height - half_rail - template.track_y(template.tracks - 1) - wire / 2, rules["M1.b"]),
        ("M1.b VSS rail to lowest pin landing", first_pin - land_short / 2 - half_rail, rules["M1.b"]),
        ("M1.b highest pin landing to VDD rail", height - half_rail - last_pin - land_short / 2, rules["M1.b"]),
        ("NW.d N active to NWell", template.nwell_lower - n_active[1], rules["NW.d"]),
        ("NW.c NWell around P active", p_active[0] - template.nwell_lower, rules["NW.c"]),
        ("pSD.j pSD to NFET gate", template.psd_lower - n_active[1], rules["pSD.j"]),
        ("pSD.i pSD below PFET gate", p_active[0] - template.psd_lower, rules["pSD.i"]),
        ("pSD.i pSD above PFET gate", height - p_active[1], rules["pSD.i"]),
        ("pSD.c pSD around P active", p_active[0] - template.psd_lower, rules["pSD.c"]),
        ("Cnt.e gate contact to N active", template.pad_y - rules["Cnt.a"] / 2 - n_active[1], rules["Cnt.e"]),
        ("Cnt.e gate contact to P active", p_active[0] - template.pad_y - rules["Cnt.a"] / 2, rules["Cnt.e"]),
        ("M1.b N strap to gate pad", pad_bottom - n_strap_top, rules["M1.b"]),
        ("M1.b gate pad to P strap", p_strap_bottom - pad_top, rules["M1.b"]),
        ("M1.b N strap to pad landing", template.pad_y - land_short / 2 - n_strap_top, rules["M1.b"]),
        ("M1.b pad landing to P strap", p_strap_bottom - template.pad_y - land_short / 2, rules["M1.b"]),
    ]
    return [(name, round(have, 6), need) for name, have, need in rows]


def check(template, rules):
    # every short row, one a line; the comparison is written so that a gap of nan (a garbled value) is short too
    short = [f"{name}: {have} um, needs {need} um" for name, have, need in gaps(template, rules)
             if not have + EPS >= need]
    if short:
        raise TemplateError("template constraints broken:\n" + "\n".join(short))


# built layouts

def _um(value):
    return round(value, 4)


def _open(gds_path, cell):
    from aglay import layers

    path = Path(gds_path)
    if not path.is_file():
        raise TemplateError(f"layout not found: {path}")
    layout, top = layers.open_cell(path, cell)
    if top is None:
        raise TemplateError(f"{path}: no cell {cell}")
    return layout, top


def _boundary(layout, top, cell):
    # counted before merging, so that a second box drawn over the first is found as well
    from aglay import layers

    shapes = layers.region(layout, top, "prBoundary")
    if shapes.count() != 1:
        return None, f"{cell}: expected one prBoundary box, found {shapes.count()}"
    if not next(shapes.each()).is_box():
        return None, f"{cell}: prBoundary is not a box"
    return shapes.bbox(), None


def fits(gds_path, cell, template, rules):
    import klayout.db as db
    from aglay import layers

    layout, top = _open(gds_path, cell)
    dbu = layout.dbu
    problems = []

    def region(name):
        return layers.region(layout, top, name).merged()

    box, problem = _boundary(layout, top, cell)
    if box is None:
        return [problem]
    width, height = _um(box.width() * dbu), _um(box.height() * dbu)
    if box.left != 0 or box.bottom != 0:
        problems.append(f"{cell}: prBoundary does not start at the origin")
    if abs(height - template.height) > EPS:
        problems.append(f"{cell}: height {height} um, template {template.height} um")
    sites = width / template.site_width
    if abs(sites - round(sites)) > EPS or round(sites) < 1:
        problems.append(f"{cell}: width {width} um is not a whole number of {template.site_width} um sites")

    # rails
    half = template.rail_width / 2
    metal = region("Metal1")
    for name, y in (("VSS", 0.0), ("VDD", template.height)):
        rail = db.Box(box.left, round((y - half) / dbu), box.right, round((y + half) / dbu))
        if not (db.Region(rail) - metal).is_empty():
            problems.append(f"{cell}: {name} rail not drawn full width on Metal1")

    # wells and implants
    well = region("NWell")
    band = db.Box(box.left, round(template.nwell_lower / dbu), box.right, box.top)
    if not (db.Region(band) - well).is_empty():
        problems.append(f"{cell}: NWell does not cover the cell from y = {template.nwell_lower}")
    if not (well & db.Region(db.Box(box.left, box.bottom, box.right, band.bottom))).is_empty():
        problems.append(f"{cell}: NWell below y = {template.nwell_lower}")
    implant = region("pSD")
    below = implant & db.Region(db.Box(box.left - 10**6, -10**6, box.right + 10**6, round(template.psd_lower / dbu)))
    active = region("Activ")
    taps = active & below
    if not (below - taps.sized(round(rules["pSD.c"] / dbu))).is_empty():
        problems.append(f"{cell}: pSD below y = {template.psd_lower} other than around a substrate tie")
    if template.tap_cell != cell:
        psd_band = db.Region(db.Box(box.left, round(template.psd_lower / dbu), box.right, box.top))
        if not (psd_band - implant).is_empty():
            problems.append(f"{cell}: pSD does not cover the cell from y = {template.psd_lower}")

    # extensions
    allowed = {
        "NWell": db.Box(box.left - 10**6, box.bottom, box.right + 10**6, box.top + 10**6),
        "pSD": db.Box(box.left, box.bottom, box.right, box.top),
        "Metal1": db.Box(box.left, round(-half / dbu), box.right, round((template.height + half) / dbu)),
    }
    for name in layers.DRAWN:
        shapes = region(name)
        if shapes.is_empty():
            continue
        limit = allowed.get(name, box)
        if not (shapes - db.Region(limit)).is_empty():
            problems.append(f"{cell}: {name} beyond the cell's stated extent")
    keep = {"Activ": rules["Act.b"] / 2, "GatPoly": rules["Gat.b"] / 2}
    for name, margin in keep.items():
        inner = db.Box(box.left + round(margin / dbu), box.bottom - 10**6, box.right - round(margin / dbu), box.top + 10**6)
        if not (region(name) - db.Region(inner)).is_empty():
            problems.append(f"{cell}: {name} within {margin:.3f} um of a side edge")
    rails = db.Region(db.Box(box.left, round(-half / dbu), box.right, round(half / dbu)))
    rails += db.Region(db.Box(box.left, round((template.height - half) / dbu), box.right, round((template.height + half) / dbu)))
    margin = round(rules["M1.b"] / 2 / dbu)
    inner = db.Region(db.Box(box.left + margin, box.bottom - 10**6, box.right - margin, box.top + 10**6))
    wires = metal - rails
    stray = (wires - inner) - rails.sized(0, 0)
    if not stray.is_empty():
        problems.append(f"{cell}: Metal1 other than the rails within {rules['M1.b'] / 2:.3f} um of a side edge")
    return problems


def pin_access(gds_path, cell, pins, template, rules):
    import klayout.db as db
    from aglay import layers

    layout, top = _open(gds_path, cell)
    dbu = layout.dbu
    box, problem = _boundary(layout, top, cell)
    if box is None:
        return [problem]
    left = box.left * dbu
    tracks = [left + x for x in template.m2_tracks(box.width() * dbu)]
    pin_layer = layout.find_layer(*layers.GDS["Metal1.pin"])
    text_layer = layout.find_layer(*layers.GDS["Metal1.text"])
    shapes = db.Region() if pin_layer is None else db.Region(top.shapes(pin_layer))
    labels = {}
    if text_layer is not None:
        for shape in top.shapes(text_layer).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(shape.text_pos)
    along, across = landing(rules)
    missing = []
    for pin in pins:
        points = labels.get(pin)
        if not points:
            missing.append(f"{cell}: pin {pin} has no label")
            continue
        pieces = [poly for poly in shapes.merged().each() if any(poly.inside(p) for p in points)]
        if not pieces:
            missing.append(f"{cell}: pin {pin} has no shape on Metal1 pin")
            continue
        shape = db.Region()
        for poly in pieces:
            shape.insert(poly)
        found = False
        for x in tracks:
            for y in template.pin_ys():
                for w, h in ((along, across), (across, along)):
                    target = db.Box(round((x - w / 2) / dbu), round((y - h / 2) / dbu), round((x + w / 2) / dbu), round((y + h / 2) / dbu))
                    if (db.Region(target) - shape).is_empty():
                        found = True
        if not found:
            missing.append(f"{cell}: pin {pin} covers no Via1 landing on a Metal2 track and a pin track")
    return missing
