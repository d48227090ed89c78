import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "cells" / "library.toml"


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


def from_pininfo(cell):
    # a static cell outside the library: pins and directions from its .PININFO
    missing = [port for port in cell.ports if port not in cell.pininfo]
    if missing:
        raise TableError(f"{cell.name}: ports {missing} have no .PININFO direction")
    signal = [port for port in cell.ports if port not in ("VDD", "VSS")]
    return {
        "kind": "static",
        "lef_class": "CORE",
        "inputs": [port for port in signal if cell.pininfo[port] == "I"],
        "outputs": {port: "" for port in signal if cell.pininfo[port] == "O"},
    }
