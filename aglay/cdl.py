import re
from dataclasses import dataclass, field, replace
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RAILS = ("VDD", "VSS")
DIRECTIONS = ("I", "O", "B")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}

# the template ties the substrate to VSS and the NWell to VDD
BODIES = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}


class CdlError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = str(path)
        self.line = line
        self.message = message


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    nf: int = 1
    m: int = 1
    widths: tuple = ()

    @property
    def row(self):
        return "n" if self.model == "sg13_lv_nmos" else "p"

    @property
    def finger_widths(self):
        # fold() sets widths where the fingers of one device differ by a grid step
        return self.widths or (round(self.w / self.nf, 6),) * self.nf


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    pininfo: dict
    devices: tuple
    spelling: dict = field(default_factory=dict)

    def spelt(self, net):
        # the netlist's own spelling of a rail, which every view keeps
        return self.spelling.get(net, net)


def rail(net):
    """VDD or VSS for a rail in any case, else None."""
    upper = net.upper()
    return upper if upper in RAILS else None


def cards(text):
    """Cards and PININFO lines with continuations joined, each with the number of its first line."""
    card = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if card is None:
                yield number, line
            else:
                card[1] += " " + line[1:].strip()
            continue
        if line.startswith("*") and not line.upper().startswith("*.PININFO"):
            continue
        if card is not None:
            yield tuple(card)
        card = [number, line]
    if card is not None:
        yield tuple(card)


def length(path, number, key, text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise CdlError(path, number, f"{key}={text} is not a length in u, n or plain metres")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if value <= 0:
        raise CdlError(path, number, f"{key}={text} must be positive")
    return round(value, 6)


def count(path, number, key, text):
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise CdlError(path, number, f"{key}={text} is not a whole number of at least 1")
    return int(text)


def device(path, number, fields):
    if len(fields) < 6:
        raise CdlError(path, number, f"device {fields[0]} needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = fields[:6]
    if "=" in "".join(fields[1:6]):
        raise CdlError(path, number, f"device {name} needs drain, gate, source, bulk and model before its parameters")
    if model.lower() not in MODELS:
        raise CdlError(path, number, f"device {name} uses model {model}, not one of the kit's {', '.join(MODELS)}")
    values = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or not text:
            raise CdlError(path, number, f"device {name}: parameter {field} is not key=value")
        if key in values:
            raise CdlError(path, number, f"device {name}: parameter {key} given twice")
        if key in ("w", "l"):
            values[key] = length(path, number, key, text)
        elif key in ("ng", "m"):
            values[key] = count(path, number, key, text)
        else:
            raise CdlError(path, number, f"device {name}: parameter {key} is not understood (w, l, ng, m)")
    for key in ("w", "l"):
        if key not in values:
            raise CdlError(path, number, f"device {name} has no {key}=")
    return Device(name, model.lower(), drain, gate, source, bulk,
                  values["w"], values["l"], values.get("ng", 1), values.get("m", 1))


def check_body(path, number, found, spelt=None):
    needed = BODIES[found.model]
    if rail(found.bulk) != needed:
        needed = (spelt or {}).get(needed.lower(), needed)
        raise CdlError(path, number, f"device {found.name} has body {found.bulk}, "
                                     f"but the template ties every {found.model} body to {needed}")


def check_nets(path, cell, lines, subckt):
    # an idle port or a floating gate stops here, not after every placement candidate has failed
    diffusion = {net for found in cell.devices for net in (found.drain, found.source)}
    reached = diffusion | {found.gate for found in cell.devices}
    for port in cell.ports:
        if rail(port) is None and port not in reached:
            raise CdlError(path, subckt, f"port {port} reaches no device")
    for found in cell.devices:
        net = found.gate
        if net in diffusion or net in cell.ports or rail(net):
            continue
        gates = [other.name for other in cell.devices if other.gate == net]
        raise CdlError(path, lines[found.name], f"net {net} reaches only the gates of {', '.join(gates)}, "
                                                "and no source, drain or port drives it")


def canonical(cell):
    """The cell with its rails named VDD and VSS, and their own spelling kept for the views."""
    name = lambda net: rail(net) or net
    spelling = {rail(port): port for port in cell.ports if rail(port) and rail(port) != port}
    devices = tuple(replace(found, drain=name(found.drain), gate=name(found.gate), source=name(found.source),
                            bulk=name(found.bulk)) for found in cell.devices)
    return Cell(cell.name, tuple(name(port) for port in cell.ports),
                {name(port): direction for port, direction in cell.pininfo.items()}, devices, spelling)


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(path, 0, f"cannot read the netlist: {error.strerror if isinstance(error, OSError) else error}") from None
    name = None
    ports = ()
    spelt = {}
    pininfo = {}
    devices = []
    lines = {}
    subckt = 0
    ended = False
    end = max(1, len(text.splitlines()))
    for number, line in cards(text):
        fields = line.split()
        head = fields[0].upper()
        if head.startswith("+"):
            raise CdlError(path, number, "continuation line with no card before it")
        if ended and head != ".SUBCKT":
            raise CdlError(path, number, f"{fields[0]} after .ENDS")
        if head == ".SUBCKT":
            if name is not None:
                raise CdlError(path, number, f"second .SUBCKT, but {path.name} may hold only {name}")
            if len(fields) < 2:
                raise CdlError(path, number, ".SUBCKT has no name")
            name, ports = fields[1], tuple(fields[2:])
            if len({port.lower() for port in ports}) != len(ports):
                raise CdlError(path, number, f"{name} lists a port twice (SPICE names ignore case)")
            spelt = {port.lower(): port for port in ports}
            subckt = number
            continue
        if name is None:
            raise CdlError(path, number, f"{fields[0]} before any .SUBCKT")
        if head == "*.PININFO":
            for field in fields[1:]:
                port, colon, direction = field.rpartition(":")
                if not colon or direction.upper() not in DIRECTIONS:
                    raise CdlError(path, number, f"PININFO entry {field} is not PORT:I, PORT:O or PORT:B")
                own = spelt.get(port.lower())
                if own is None or own not in ports:
                    raise CdlError(path, number, f"PININFO names {port}, which is not a port of {name}")
                pininfo[own] = direction.upper()
        elif head == ".ENDS":
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != name):
                raise CdlError(path, number, f".ENDS does not close {name}")
            ended = True
        elif head.startswith("M"):
            found = device(path, number, fields)
            if any(other.name.lower() == found.name.lower() for other in devices):
                raise CdlError(path, number, f"device {found.name} appears twice (SPICE names ignore case)")

            # nets that differ only in case are one net to SPICE and to lvs, but two to the placer
            for net in (found.drain, found.gate, found.source, found.bulk):
                first = spelt.setdefault(net.lower(), net)
                if first != net:
                    raise CdlError(path, number, f"device {found.name}: nets {first} and {net} differ only in case, "
                                                 "and SPICE reads them as one net")
            check_body(path, number, found, spelt)
            devices.append(found)
            lines[found.name] = number
        else:
            raise CdlError(path, number, f"card {fields[0]} is not understood (.SUBCKT, M device, .ENDS)")
    if name is None:
        raise CdlError(path, end, "no .SUBCKT")
    if not ended:
        raise CdlError(path, end, f"{name} has no .ENDS")
    cell = Cell(name, ports, pininfo, tuple(devices))
    check_nets(path, cell, lines, subckt)
    return canonical(cell)


def subckt(cell):
    """The cell as SPICE lines. The kit's devices are subcircuits, so the M cards become X instances."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"x{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.w:g}u l={device.l:g}u ng={device.nf} m={device.m}")
    lines.append(".ends")
    return lines
