import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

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
    assert powerup.Case("c", "typ", "ramp", "default", "Q", 0.0, level, model).passed is passed


@pytest.mark.parametrize("model, level, passed", [
    ("x", "1", False), ("z", "0", False), ("x", "between", False), ("1", "1", True), ("0", "0", True),
    ("0", "1", False), ("1", "0", False),
])
def test_verdict_where_the_inputs_decide_the_state(model, level, passed):
    assert powerup.Case("c", "typ", "steady", "-g2012", "Q", 0.0, level, model, True).passed is passed


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_one_failing_case_fails_the_run_in_either_order(tmp_path, monkeypatch, order, capsys):
    cases = [powerup.Case("aglay_dlat_1", "typ", "ramp", "default", "Q", 1.2, "1", "1" if passed else "0")
             for passed in order]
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

def start(ramp, **levels):
    return powerup.Start(ramp, tuple(levels.items()))


def test_starts_of_a_latch_and_a_domino():
    assert [(one.ramp, dict(one.levels)) for one in powerup.starts(latch())] == [
        (True, {"D": "0", "GATE": "0"}), (True, {"D": "rising", "GATE": "0"}),
        (False, {"D": "0", "GATE": "1"}), (False, {"D": "1", "GATE": "1"})]
    domino = ch.cell_spec("aglay_dand2_1", TABLE)
    assert [(one.ramp, dict(one.levels)) for one in powerup.starts(domino)][2:] == [
        (False, {"CLK": "1", "A": "1", "B": "1"})]


def test_domino_with_no_data_input_fails():
    with pytest.raises(powerup.PowerUpError, match="nokit_dclk: no input besides CLK"):
        powerup.starts(SimpleNamespace(name="nokit_dclk", kind="domino", inputs=["CLK"]))


def test_bench_sets_each_input_by_its_declaration():
    text = powerup.bench(latch(), start(True, D="rising", GATE="0"))
    assert "reg GATE = 1'b0;" in text and "reg D = 1'b1;" in text
    text = powerup.bench(latch(), start(False, D="0", GATE="1"))
    assert "reg GATE = 1'b1;" in text and "reg D = 1'b0;" in text


def test_deck_holds_the_clock_at_0_and_ramps_the_data_with_the_supply():
    text = powerup.deck(latch(), TYPICAL, [], start(True, D="rising", GATE="0"))
    assert "vgate n_gate 0 0\n" in text
    assert "vd n_d 0 pwl(0 0 0.1n 1.2)\n" in text
    assert "vvdd vdd 0 pwl(0 0 0.1n 1.2)\n" in text


def test_steady_deck_holds_the_supply_and_inputs_from_time_zero():
    text = powerup.deck(latch(), TYPICAL, [], start(False, D="0", GATE="1"))
    assert "vvdd vdd 0 1.2\n" in text and "vgate n_gate 0 1.2\n" in text and "vd n_d 0 0\n" in text
    assert "pwl" not in text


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
        powerup.model_states(latch(), powerup.starts(latch())[0], tmp_path / "none.v", tmp_path)


def test_model_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.v"
    other.write_text("module other (A);\n  input A;\nendmodule\n")
    with pytest.raises(powerup.PowerUpError, match="iverilog failed"):
        powerup.model_states(latch(), powerup.starts(latch())[0], other, tmp_path / "run")


def test_missing_netlist_fails(tmp_path, capsys):
    assert powerup.main(["--verilog", str(MODEL), "--netlists", str(tmp_path), "aglay_dlat_1"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_cell_not_in_the_table_fails(capsys):
    assert powerup.main(["--verilog", str(MODEL), "nokit_dlat_1"]) == 1
    assert "not in the cell table" in capsys.readouterr().err


def test_failing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    cell = schematic(tmp_path, "aglay_dlat_1")
    first = powerup.starts(cell)[0]
    with pytest.raises(powerup.PowerUpError, match="aglay_dlat_1 typ_1p20V_25C supply ramp, D 0, GATE 0"):
        powerup.transistor_levels(cell, TYPICAL, header(cell, TYPICAL), first, tmp_path / "run", KIT_ROOT)


# the schematic against the committed model and copies broken by a patch

def schematic(folder, name):
    cell = ch.cell_spec(name, TABLE)
    cell.netlist = Path(folder) / f"{name}.spice"
    cell.netlist.write_text("\n".join(cdl.subckt(cdl.read(ROOT / "cells" / f"{name}.cdl"))) + "\n")
    cell.ports = ch.subckt_ports(cell.netlist, name)
    return cell


def header(cell, corner):
    return ch.deck_header(cell, corner, KIT_ROOT, "")[1:]


def broken_model(folder, patch):
    copy = Path(folder) / "aglay.v"
    copy.write_text(MODEL.read_text())
    result = subprocess.run(["patch", "--batch", "--forward", "--silent", str(copy), str(FAULTS / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Transistor levels of each start of the latch and the domino at both corners."""
    folder = tmp_path_factory.mktemp("powerup")
    found = {}
    for name in ("aglay_dlat_1", "aglay_dand2_1"):
        cell = schematic(folder, name)
        for corner in ch.CORNERS.values():
            for one in powerup.starts(cell):
                where = folder / name / f"{corner.name}_{one.folder}"
                found[name, corner.name, one] = (cell, where, powerup.transistor_levels(
                    cell, corner, header(cell, corner), one, where, KIT_ROOT))
    return found


def judged(runs, model, name, ramp):
    cases = []
    for (cell_name, corner, one), (cell, where, levels) in runs.items():
        if cell_name == name and one.ramp == ramp:
            states = powerup.model_states(cell, one, model, where)
            cases += powerup.compare(cell, ch.CORNERS[corner], one, levels, states)
    return cases


def test_latch_powers_up_high_at_both_corners(runs):
    levels = [found[2]["Q"][1] for key, found in runs.items() if key[0] == "aglay_dlat_1" and key[2].ramp]
    assert levels == ["1"] * 2 * len(ch.CORNERS)


def test_committed_latch_model_starts_unknown_and_passes(runs):
    cases = judged(runs, MODEL, "aglay_dlat_1", True)
    assert len(cases) == 8 and {case.model for case in cases} == {"x"}
    assert all(case.passed for case in cases)


def test_latch_model_starting_at_0_fails(runs, tmp_path):
    cases = judged(runs, broken_model(tmp_path, "dlat_model_starts_at_0.patch"), "aglay_dlat_1", True)
    assert len(cases) == 8 and not any(case.passed for case in cases)


def test_domino_model_starts_at_0_as_its_precharged_output(runs):
    cases = judged(runs, MODEL, "aglay_dand2_1", True)
    assert [(case.level, case.model) for case in cases] == [("0", "0")] * 8


@pytest.mark.parametrize("name", ["aglay_dlat_1", "aglay_dand2_1"])
def test_committed_model_follows_inputs_held_from_time_zero(runs, name):
    cases = judged(runs, MODEL, name, False)
    assert len(cases) == (8 if name == "aglay_dlat_1" else 4)
    assert [case.line() for case in cases if not case.passed] == []


def test_models_that_wait_for_an_input_event_fail_in_1800_2012_alone(runs, tmp_path):
    model = broken_model(tmp_path, "models_wait_for_an_input_event.patch")
    cases = judged(runs, model, "aglay_dlat_1", False) + judged(runs, model, "aglay_dand2_1", False)
    assert {(case.mode, case.passed) for case in cases} == {("default", True), ("-g2012", False)}
    assert sorted({case.model for case in cases if case.mode == "-g2012"}) == ["0", "x"]


# build

def test_views_stage_runs_the_check_after_the_verilog_writer(dry_run):
    lines = dry_run("views")
    writer = next(k for k, line in enumerate(lines) if "-m aglay.verilog" in line)
    check = next(k for k, line in enumerate(lines) if "-m aglay.powerup" in line)
    assert writer < check
    assert "--verilog build/verilog/aglay.v --netlists build/extracted" in lines[check]
    assert all(name in lines[check] for name in TABLE if TABLE[name]["kind"] in ("latch", "domino"))
