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
