from pathlib import Path

import pytest

from aglay import cdl
from aglay.cdl import CdlError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "cdl"


# library cells

def test_inverter():
    cell = cdl.read(ROOT / "cells" / "aglay_inv_1.cdl")
    assert cell.name == "aglay_inv_1"
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    assert cell.pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    n, p = cell.devices
    assert (n.name, n.model, n.drain, n.gate, n.source, n.bulk) == ("MN1", "sg13_lv_nmos", "Y", "A", "VSS", "VSS")
    assert (n.w, n.l, n.nf, n.m) == (0.74, 0.13, 1, 1)
    assert (p.model, p.w, p.row, n.row) == ("sg13_lv_pmos", 1.09, "p", "n")


@pytest.mark.parametrize("name", ["aglay_tap", "aglay_fill_1", "aglay_fill_2"])
def test_cells_without_devices(name):
    cell = cdl.read(ROOT / "cells" / f"{name}.cdl")
    assert cell.name == name
    assert cell.ports == ("VDD", "VSS")
    assert cell.pininfo == {"VDD": "B", "VSS": "B"}
    assert cell.devices == ()


def test_units_and_continuation():
    cell = cdl.read(CASES / "units.cdl")
    n, p = cell.devices
    assert (n.w, n.l, n.nf, n.m) == (0.74, 0.13, 2, 1)
    assert p.model == "sg13_lv_pmos"
    assert cell.pininfo == {"A": "I", "Y": "O"}


# rejected netlists

@pytest.mark.parametrize("name, line, words", [
    ("unknown_card", 3, "card X1 is not understood"),
    ("missing_fields", 2, "needs drain, gate, source, bulk and model"),
    ("bad_number", 3, "w=1.09x is not a length"),
    ("unknown_parameter", 2, "parameter ad is not understood"),
    ("foreign_model", 2, "model nokit_nmos, not one of the kit's"),
    ("no_subckt", 2, "before any .SUBCKT"),
    ("comments_only", 1, "no .SUBCKT"),
    ("missing_ends", 3, "has no .ENDS"),
    ("pininfo_not_port", 2, "PININFO names B, which is not a port"),
    ("second_subckt", 4, "second .SUBCKT"),
    ("zero_width", 2, "w=0 must be positive"),
    ("zero_fingers", 2, "ng=0 is not a whole number of at least 1"),
    ("twice_device", 3, "device MN1 appears twice"),
    ("twice_port", 1, "twice_port lists a port twice"),
    ("wrong_ends", 3, ".ENDS does not close wrong_ends"),
    ("case_port", 1, "case_port lists a port twice (SPICE names ignore case)"),
    ("case_device", 3, "device mn1 appears twice"),
    ("case_net", 2, "device MN1: nets Y and y differ only in case"),
    ("case_internal", 4, "device MN2: nets q and Q differ only in case"),
])
def test_rejected(name, line, words):
    path = CASES / f"{name}.cdl"
    with pytest.raises(CdlError) as caught:
        cdl.read(path)
    error = caught.value
    assert error.line == line
    assert words in str(error)
    assert str(error).startswith(f"{path}:{line}: ")


def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match="cannot read the netlist"):
        cdl.read(tmp_path / "none.cdl")
