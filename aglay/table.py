import tomllib
from pathlib import Path

from aglay import cdl

DEFAULT = Path(__file__).resolve().parent.parent / "cells" / "library.toml"
CELLS = DEFAULT.parent
POWER = ("VDD", "VSS")


class TableError(Exception):
    pass


def read(path=DEFAULT):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise TableError(f"cannot read the cell table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def check_ports(name, entry, ports):
    # rails in any case, as SPICE reads them; signal pins as the table spells them
    named = list(entry.get("inputs", [])) + list(entry.get("outputs", {})) + list(POWER)
    own = {cdl.rail(port) or port: port for port in ports}
    spelt = {port.lower(): port for port in ports}
    for pin in named:
        if pin not in own and pin.lower() in spelt:
            raise TableError(f"{name}: the cell table names pin {pin}, "
                             f"which its .SUBCKT line spells {spelt[pin.lower()]}")
    missing = [pin for pin in named if pin not in own]
    if missing:
        raise TableError(f"{name}: the cell table names pins {missing} that its .SUBCKT line lacks")
    unnamed = [port for pin, port in own.items() if pin not in named]
    if unnamed:
        raise TableError(f"{name}: .SUBCKT ports {unnamed} are not pins in the cell table")
    return list(ports)


def is_power(pin):
    return cdl.rail(pin) is not None


def ports(name, entry, folder=CELLS):
    # every view lists the pins in the order of the cell's .SUBCKT line
    if "ports" in entry:
        return check_ports(name, entry, entry["ports"])
    try:
        cell = cdl.read(Path(folder) / f"{name}.cdl")
    except cdl.CdlError as error:
        raise TableError(f"{name}: no port order, {error}") from None
    if cell.name != name:
        raise TableError(f"{name}: {folder}/{name}.cdl holds {cell.name}")
    check_ports(name, entry, cell.ports)
    return [cell.spelt(port) for port in cell.ports]


def from_pininfo(cell):
    # a static cell outside the library: pins and directions from its .PININFO
    missing = [port for port in cell.ports if port not in cell.pininfo]
    if missing:
        raise TableError(f"{cell.name}: ports {missing} have no .PININFO direction")
    signal = [port for port in cell.ports if port not in POWER]
    return {
        "kind": "static",
        "lef_class": "CORE",
        "inputs": [port for port in signal if cell.pininfo[port] == "I"],
        "outputs": {port: "" for port in signal if cell.pininfo[port] == "O"},
        "ports": [cell.spelt(port) for port in cell.ports],
    }
