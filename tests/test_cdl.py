import os
import re
from pathlib import Path

import pytest

from aglay import build, cdl, layers, lef, liberty, table, template, verilog
from aglay.cdl import CdlError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "cdl"
SYNTH = Path(__file__).resolve().parent / "cases" / "synth"
KIT_CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl"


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
    ("body_nmos_vdd", 5, "device MN1 has body VDD, but the template ties every sg13_lv_nmos body to VSS"),
    ("body_pmos_vss", 5, "device MP1 has body VSS, but the template ties every sg13_lv_pmos body to VDD"),
    ("body_nmos_signal", 5, "device MN1 has body A, but the template ties every sg13_lv_nmos body to VSS"),
    ("body_pmos_signal", 5, "device MP1 has body A, but the template ties every sg13_lv_pmos body to VDD"),
    ("body_lower", 5, "device mn1 has body vdd, but the template ties every sg13_lv_nmos body to vss"),
    ("port_idle", 2, "port B reaches no device"),
    ("floating_gate", 5, "net n1 reaches only the gates of MN2, MP2, and no source, drain or port drives it"),
])
def test_rejected(name, line, words):
    path = CASES / f"{name}.cdl"
    with pytest.raises(CdlError) as caught:
        cdl.read(path)
    error = caught.value
    assert error.line == line
    assert words in str(error)
    assert str(error).startswith(f"{path}:{line}: ")
    assert "\n" not in str(error)


def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match="cannot read the netlist"):
        cdl.read(tmp_path / "none.cdl")


# bodies, ports and gates

def test_bodies_on_their_rails():
    cell = cdl.read(CASES / "body_rails.cdl")
    assert {(found.row, found.bulk) for found in cell.devices} == {("n", "VSS"), ("p", "VDD")}


@pytest.mark.parametrize("name", ["port_gate_only", "gate_one_drain"])
def test_ports_and_gates_that_something_drives(name):
    assert cdl.read(CASES / f"{name}.cdl").name == name


def test_every_kit_device_has_its_rail_as_body():
    files = sorted(KIT_CDL.glob("*.cdl"))
    assert files, f"no kit netlist in {KIT_CDL}"
    checked = 0
    for path in files:
        for number, line in cdl.cards(path.read_text(encoding="utf-8")):
            if line[:1].upper() == "M":
                cdl.check_body(path, number, cdl.device(path, number, line.split()))
                checked += 1
    assert checked > 0


@pytest.mark.parametrize("name, words", [
    ("body_nmos_vdd", "device MN1 has body VDD"),
    ("body_pmos_signal", "device MP1 has body A"),
    ("port_idle", "port B reaches no device"),
    ("floating_gate", "net n1 reaches only the gates of MN2, MP2"),
])
def test_build_stops_at_the_netlist(name, words, tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "--cdl", str(CASES), name]) == 1
    printed = capsys.readouterr()
    lines = printed.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"build: {CASES / name}.cdl:") and words in lines[0]
    assert "candidate" not in printed.out
    assert not (tmp_path / "gds" / f"{name}.gds").exists()


# lower case

def test_lower_case_rails_and_ports():
    cell = cdl.read(CASES / "lower.cdl")
    assert cell.ports == ("a", "y", "VDD", "VSS")
    assert cell.pininfo == {"a": "I", "y": "O", "VDD": "B", "VSS": "B"}
    assert [(found.source, found.bulk) for found in cell.devices] == [("VSS", "VSS"), ("VDD", "VDD")]
    assert [cell.spelt(port) for port in cell.ports] == ["a", "y", "vdd", "Vss"]
    entry = table.from_pininfo(cell)
    assert entry["inputs"] == ["a"] and list(entry["outputs"]) == ["y"]
    assert entry["ports"] == ["a", "y", "vdd", "Vss"]
    assert table.check_ports("lower", entry, entry["ports"]) == ["a", "y", "vdd", "Vss"]
    library_entry = {"kind": "static", "inputs": ["a"], "outputs": {"y": "!a"}}
    assert table.ports("lower", library_entry, CASES) == ["a", "y", "vdd", "Vss"]


def test_cell_table_pin_in_another_case_fails():
    entry = {"kind": "static", "inputs": ["A"], "outputs": {"Y": "!A"}}
    assert table.check_ports("probe", entry, ("A", "Y", "vdd", "vss")) == ["A", "Y", "vdd", "vss"]
    with pytest.raises(table.TableError, match="names pin A, which its .SUBCKT line spells a$"):
        table.check_ports("probe", entry, ("a", "Y", "vdd", "vss"))


def labels(gds, name):
    layout, top = layers.open_cell(gds, name)
    index = layout.find_layer(*layers.GDS["Metal1.text"])
    return sorted(shape.text_string for shape in top.shapes(index).each() if shape.is_text())


def test_lower_case_netlist_keeps_its_spelling(tmp_path):
    name = "synth_inv_lower"
    assert build.main(["--out", str(tmp_path), "--cdl", str(SYNTH), name]) == 0
    gds = tmp_path / "gds" / f"{name}.gds"
    assert labels(gds, name) == ["a", "vdd", "vss", "y"]
    entry = table.from_pininfo(cdl.read(SYNTH / f"{name}.cdl"))
    text = lef.write([name], tmp_path / "gds", {name: entry}, tmp_path / "lower.lef", template.load()).read_text()
    pins = re.findall(r"^  PIN (\w+)\n    DIRECTION (\w+) ;\n    USE (\w+) ;", text, re.MULTILINE)
    assert pins == [("a", "INPUT", "SIGNAL"), ("y", "OUTPUT", "SIGNAL"), ("vdd", "INOUT", "POWER"),
                    ("vss", "INOUT", "GROUND")]
    assert text.count("SHAPE ABUTMENT") == 2


def test_lower_case_rails_stay_out_of_the_verilog_module(tmp_path):
    ports = ("A", "Y", "vdd", "vss")
    entry = {"kind": "static", "inputs": ["A"], "outputs": {"Y": "!A"}, "ports": list(ports)}
    grid = liberty.Table([[0.1 + 0.01 * (i + j) for j in range(7)] for i in range(7)])
    arc = liberty.Timing("A", "negative_unate", grid, grid, grid, grid, grid, grid)
    cell = liberty.Cell("probe", 4.8, leakage=[("!A", 1.0), ("A", 2.0)], ports=ports,
                        pins=[liberty.Pin("Y", "output", "!A", timings=[arc]),
                              liberty.Pin("A", "input", rise_capacitance=0.003, fall_capacitance=0.003)])
    slews = (0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5)
    loads = (0.0005, 0.0015, 0.004, 0.01, 0.022, 0.047, 0.1)
    path = liberty.write_library(tmp_path / "probe.lib", [cell], liberty.Conditions("typ_1p20V_25C", 1.2, 25.0),
                                 slews, loads, "probe")
    lines, _ = verilog.module("probe", entry, liberty.read(path))
    assert "module probe (A, Y);" in lines
    assert not [line for line in lines if "vdd" in line or "vss" in line]
