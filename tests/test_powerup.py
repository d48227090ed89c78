import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aglay import cdl
from aglay import characterise as ch
from aglay import powerup

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"
MODEL = ROOT / "verilog" / "aglay.v"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TYPICAL = ch.CORNERS["typ_1p20V_25C"]
TABLE = ch.read_cell_table()


def latch():
    cell = ch.cell_spec("aglay_dlat_1", TABLE)
    cell.ports = ["D", "GATE", "Q", "VDD", "VSS"]
    return cell


def tail(volts, base=1.2):
    time_ns = np.linspace(0, powerup.stop_ns(), 101)
    values = np.full(time_ns.shape, base)
    values[-len(volts):] = volts
    return time_ns, values


# level of the tail

@pytest.mark.parametrize("base, last, level", [
    (1.2, 1.08, "1"), (1.2, 1.08 - 1e-6, "between"), (0.0, 0.12, "0"), (0.0, 0.12 + 1e-6, "between"),
    (1.2, 0.6, "between"), (0.0, 0.6, "between"),
])
def test_level_at_each_limit(base, last, level):
    time_ns, volts = tail([last], base)
    assert powerup.settled_level(time_ns, volts, 1.2) == level


def test_dip_inside_the_tail_is_between():
    time_ns, volts = tail([1.2, 1.2, 1.0, 1.2, 1.2])
    assert powerup.settled_level(time_ns, volts, 1.2) == "between"


def test_dip_before_the_tail_is_settled():
    time_ns = np.linspace(0, powerup.stop_ns(), 101)
    volts = np.where(time_ns < powerup.stop_ns() - powerup.TAIL_NS - 0.2, 0.3, 1.2)
    assert powerup.settled_level(time_ns, volts, 1.2) == "1"


def test_short_run_fails():
    time_ns = np.linspace(0, powerup.stop_ns() - 0.1, 101)
    with pytest.raises(powerup.PowerUpError, match="the run ends at"):
        powerup.settled_level(time_ns, np.full(time_ns.shape, 1.2), 1.2)


# verdict

@pytest.mark.parametrize("model, level, passed", [
    ("x", "1", True), ("x", "0", True), ("z", "between", True), ("1", "1", True), ("0", "0", True),
    ("0", "1", False), ("1", "0", False), ("1", "between", False), ("0", "between", False),
])
def test_verdict(model, level, passed):
    assert powerup.Case("c", "typ", "low", "Q", 0.0, level, model).passed is passed


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_one_failing_case_fails_the_run_in_either_order(tmp_path, monkeypatch, order, capsys):
    cases = [powerup.Case("aglay_dlat_1", "typ", "low", "Q", 1.2, "1", "1" if passed else "0") for passed in order]
    monkeypatch.setattr(powerup, "cell_cases", lambda *arguments: cases)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "aglay_dlat_1.spice").write_text(".subckt aglay_dlat_1 D GATE Q VDD VSS\n.ends\n")
    assert powerup.main(["--verilog", str(MODEL), "--netlists", str(netlists), "aglay_dlat_1"]) == 1
    assert "1 of 2 cases agree" in capsys.readouterr().out


def test_no_stateful_cell_fails(capsys):
    assert powerup.main(["--verilog", str(MODEL), "aglay_inv_1"]) == 1
    assert "0 of 0 cases" in capsys.readouterr().out


# inputs

def test_bench_holds_the_clock_and_moves_the_data():
    text = powerup.bench(latch(), "rising")
    assert "reg GATE = 1'b0;" in text and "reg D = 1'b1;" in text
    assert "reg D = 1'b0;" in powerup.bench(latch(), "low")


def test_deck_holds_the_clock_at_0_and_ramps_the_data_with_the_supply():
    text = powerup.deck(latch(), TYPICAL, [], "rising")
    assert "vgate n_gate 0 0\n" in text
    assert "vd n_d 0 pwl(0 0 0.1n 1.2)\n" in text
    assert "vvdd vdd 0 pwl(0 0 0.1n 1.2)\n" in text


@pytest.mark.parametrize("text, message", [
    ("state Q 0\nstate Q 1\n", "printed twice"),
    ("state Q 2\n", "cannot read"),
    ("state Q\n", "cannot read"),
    ("state QN 1\n", "cannot read"),
    ("", "no state for Q"),
])
def test_garbled_model_output_fails(text, message):
    with pytest.raises(powerup.PowerUpError, match=message):
        powerup.read_states(text, ["Q"])


def test_missing_model_fails(tmp_path):
    with pytest.raises(powerup.PowerUpError, match="no Verilog model"):
        powerup.model_states(latch(), "low", tmp_path / "none.v", tmp_path)


def test_model_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.v"
    other.write_text("module other (A);\n  input A;\nendmodule\n")
    with pytest.raises(powerup.PowerUpError, match="iverilog failed"):
        powerup.model_states(latch(), "low", other, tmp_path / "run")


def test_missing_netlist_fails(tmp_path, capsys):
    assert powerup.main(["--verilog", str(MODEL), "--netlists", str(tmp_path), "aglay_dlat_1"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_cell_not_in_the_table_fails(capsys):
    assert powerup.main(["--verilog", str(MODEL), "nokit_dlat_1"]) == 1
    assert "not in the cell table" in capsys.readouterr().err


def test_failing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    cell = schematic(tmp_path, "aglay_dlat_1")
    with pytest.raises(powerup.PowerUpError, match="aglay_dlat_1 typ_1p20V_25C data low"):
        powerup.transistor_levels(cell, TYPICAL, header(cell, TYPICAL), "low", tmp_path / "run", KIT_ROOT)


# the schematic against the committed model and a copy that starts at 0

def schematic(folder, name):
    cell = ch.cell_spec(name, TABLE)
    cell.netlist = Path(folder) / f"{name}.spice"
    cell.netlist.write_text("\n".join(cdl.subckt(cdl.read(ROOT / "cells" / f"{name}.cdl"))) + "\n")
    cell.ports = ch.subckt_ports(cell.netlist, name)
    return cell


def header(cell, corner):
    return ch.deck_header(cell, corner, KIT_ROOT, "")[1:]


def model_starting_at_0(folder):
    copy = Path(folder) / "aglay.v"
    copy.write_text(MODEL.read_text())
    result = subprocess.run(["patch", "--batch", "--forward", "--silent", str(copy),
                             str(FAULTS / "dlat_model_starts_at_0.patch")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


@pytest.fixture(scope="module")
def latch_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("powerup")
    cell = schematic(folder, "aglay_dlat_1")
    runs = {}
    for corner in ch.CORNERS.values():
        for data in powerup.DATA:
            runs[corner.name, data] = powerup.transistor_levels(cell, corner, header(cell, corner), data,
                                                                folder / f"{corner.name}_{data}", KIT_ROOT)
    return cell, folder, runs


def judged(latch_runs, model):
    cell, folder, runs = latch_runs
    cases = []
    for (corner, data), levels in runs.items():
        states = powerup.model_states(cell, data, model, folder / f"{corner}_{data}")
        cases += powerup.compare(cell, ch.CORNERS[corner], data, levels, states)
    return cases


def test_latch_powers_up_high_at_both_corners(latch_runs):
    _, _, runs = latch_runs
    assert {levels["Q"][1] for levels in runs.values()} == {"1"}
    assert len(runs) == 2 * len(ch.CORNERS)


def test_committed_latch_model_starts_unknown_and_passes(latch_runs):
    cases = judged(latch_runs, MODEL)
    assert {case.model for case in cases} == {"x"}
    assert all(case.passed for case in cases)


def test_latch_model_starting_at_0_fails(latch_runs, tmp_path):
    cases = judged(latch_runs, model_starting_at_0(tmp_path))
    assert len(cases) == 4 and not any(case.passed for case in cases)


def test_domino_model_starts_at_0_as_its_precharged_output(tmp_path):
    cell = schematic(tmp_path, "aglay_dand2_1")
    cases = powerup.cell_cases(cell, [TYPICAL], MODEL, tmp_path / "work", KIT_ROOT)
    assert [(case.level, case.model) for case in cases] == [("0", "0"), ("0", "0")]


# build

def test_views_stage_runs_the_check_after_the_verilog_writer(dry_run):
    lines = dry_run("views")
    writer = next(k for k, line in enumerate(lines) if "-m aglay.verilog" in line)
    check = next(k for k, line in enumerate(lines) if "-m aglay.powerup" in line)
    assert writer < check
    assert "--verilog build/verilog/aglay.v --netlists build/extracted" in lines[check]
    assert all(name in lines[check] for name in TABLE if TABLE[name]["kind"] in ("latch", "domino"))
