import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aglay import keeper

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "aglay_dand2_1.cdl"
FAULTS = Path(__file__).parent / "faults"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = KIT_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

# the slow corner, and the typical models at 1.2 V, both at 125 C
TEMPERATURE = 125.0
POINTS = {"ss_1p08V": ("ss", 1.08), "tt_1p20V": ("tt", 1.2)}
HOT = "tt_1p20V"


def apply_fault(patch, folder):
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / NETLIST.name
    copy.write_text(NETLIST.read_text(encoding="utf-8"), encoding="utf-8")
    result = subprocess.run(["patch", "--batch", "--forward", "--silent", str(copy), str(FAULTS / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch} does not apply: {result.stdout}{result.stderr}"
    assert copy.read_text(encoding="utf-8") != NETLIST.read_text(encoding="utf-8")
    return copy


def run_at(netlist, point, folder):
    process, vdd = POINTS[point]
    cell = keeper.cell_spec(netlist, folder)
    return keeper.Run(keeper.kit_header(cell, process, TEMPERATURE, KIT_ROOT), cell, vdd, folder, KIT_ROOT)


def printed(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(value)
    return values


def header_file(folder, process="tt", temperature=TEMPERATURE, models=MODELS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"* {process} {temperature:g} C\n.lib {models} mos_{process}\n.temp {temperature:g}\n",
                    encoding="utf-8")
    return path


# synthetic waveforms

def floor_waveform(trip, vdd=1.2, ramp_ns=100.0, precharged=True):
    # Y grows tenfold for every 11.5 mV of A and passes 10 % of VDD exactly at A = trip
    time = np.linspace(0.0, keeper.ramp_start() + ramp_ns, 20001)
    a = vdd * np.clip((time - keeper.ramp_start()) / ramp_ns, 0, 1)
    y = np.minimum(keeper.LEVEL * vdd * np.exp((a - trip) / 0.005), vdd)
    if not precharged:
        y = np.maximum(y, 2 * keeper.LEVEL * vdd)
    return np.column_stack([time * 1e-9, a, y])


def holdoff_waveform(peaks, droops, vdd=1.2, end_ns=None):
    # each state's Y holds its peak for 10 ns after the clock edge; dyn sags by its droop
    end_ns = keeper.PRECHARGE_NS + keeper.EDGE_NS + keeper.HOLD_NS if end_ns is None else end_ns
    time = np.linspace(0.0, end_ns, 4001)
    columns = [time * 1e-9]
    for state in keeper.STATES:
        columns.append(np.where((time >= 10.0) & (time <= 20.0), peaks[state], 0.0))
        columns.append(vdd - droops[state] * np.clip((time - keeper.PRECHARGE_NS) / 100.0, 0, 1))
    return np.column_stack(columns)


# noise floor measurement

@pytest.mark.parametrize("trip, passes", [(0.6005, True), (0.5995, False), (0.75, True), (0.3, False)])
def test_floor_just_inside_and_past_the_limit(trip, passes):
    floor = keeper.measure_floor(floor_waveform(trip), 1.2)
    assert floor == pytest.approx(trip, abs=1e-4)
    assert (keeper.floor_failures(floor) == []) == passes


def test_floor_at_exactly_the_limit_passes_and_nan_fails():
    assert keeper.floor_failures(keeper.FLOOR_V) == []
    assert keeper.floor_failures(float("nan"))


def test_floor_without_a_crossing_fails():
    with pytest.raises(keeper.KeeperError, match="never reached 10 % of VDD"):
        keeper.measure_floor(floor_waveform(2.0), 1.2)


def test_floor_of_a_cell_that_never_held_fails():
    with pytest.raises(keeper.KeeperError, match="before A rose"):
        keeper.measure_floor(floor_waveform(0.6, precharged=False), 1.2)


def test_floor_of_a_run_that_stops_before_the_ramp_fails():
    data = floor_waveform(0.6)
    short = data[data[:, 0] * 1e9 < keeper.PRECHARGE_NS + keeper.EDGE_NS]
    with pytest.raises(keeper.KeeperError, match="the run covers"):
        keeper.measure_floor(short, 1.2)


# hold-off measurement

@pytest.mark.parametrize("peak, passes", [(0.1199, True), (0.1201, False), (0.12, True)])
def test_holdoff_peak_just_inside_and_past_the_limit(peak, passes):
    results = keeper.measure_holdoff(holdoff_waveform({"a0": peak, "b0": 0.001}, {"a0": 0.0, "b0": 0.0}), 1.2)
    assert results["a0"].peak == pytest.approx(peak, abs=1e-6)
    assert (keeper.holdoff_failures(results, 1.2) == []) == passes


def test_holdoff_peak_in_the_second_state_fails():
    results = keeper.measure_holdoff(holdoff_waveform({"a0": 0.001, "b0": 0.1201}, {"a0": 0.0, "b0": 0.0}), 1.2)
    failures = keeper.holdoff_failures(results, 1.2)
    assert len(failures) == 1 and "b0" in failures[0]


@pytest.mark.parametrize("high, low", [("a0", "b0"), ("b0", "a0")])
def test_holdoff_worst_state_in_either_order(high, low):
    data = holdoff_waveform({high: 0.05, low: 0.02}, {high: 0.001, low: 0.003})
    state, held = keeper.worst(keeper.measure_holdoff(data, 1.2))
    assert state == high
    assert held.peak == pytest.approx(0.05, abs=1e-6)
    assert held.droop == pytest.approx(0.003, abs=1e-9)
    assert held.dip == pytest.approx(0.003, abs=1e-9)


def test_holdoff_of_nothing_fails():
    with pytest.raises(keeper.KeeperError, match="no held-off state"):
        keeper.worst({})


def test_holdoff_run_shorter_than_the_evaluation_fails():
    data = holdoff_waveform({"a0": 0.0, "b0": 0.0}, {"a0": 0.0, "b0": 0.0}, end_ns=500.0)
    with pytest.raises(keeper.KeeperError, match="not the 1000 ns evaluation"):
        keeper.measure_holdoff(data, 1.2)


# decks

def test_floor_deck_precharges_then_ramps_a_slowly(tmp_path):
    run = run_at(NETLIST, HOT, tmp_path)
    deck = keeper.floor_deck(run)
    assert "vb n_b 0 1.2" in deck
    assert f"va n_a 0 pwl(0 0 {keeper.ramp_start():g}n 0 {keeper.ramp_start() + keeper.RAMP_NS:g}n 1.2)" in deck
    assert "vclk n_clk 0 pwl(0 0 2n 0 2.05n 1.2)" in deck
    assert " op" not in deck and "\nop" not in deck
    assert "xdut n_clk n_a n_b n_y vdd 0 aglay_dand2_1" in deck


def test_holdoff_deck_never_sets_both_inputs(tmp_path):
    deck = keeper.holdoff_deck(run_at(NETLIST, HOT, tmp_path))
    levels = {line.split()[0]: line.split()[-1] for line in deck.splitlines() if line.startswith(("va_", "vb_"))}
    assert levels == {"va_a0": "0", "vb_a0": "1.2", "va_b0": "1.2", "vb_b0": "0"}


def test_header_with_another_temperature_fails(tmp_path):
    cell = keeper.cell_spec(NETLIST, tmp_path)
    with pytest.raises(keeper.KeeperError, match="against SIGNOFF_TEMP 125"):
        keeper.signoff_header(header_file(tmp_path, temperature=25.0), cell, 125.0)


def test_header_without_models_fails(tmp_path):
    cell = keeper.cell_spec(NETLIST, tmp_path)
    path = tmp_path / "header.spice"
    path.write_text("* no models\n.temp 125\n", encoding="utf-8")
    with pytest.raises(keeper.KeeperError, match="loads no models"):
        keeper.signoff_header(path, cell, 125.0)


# the schematic netlist at both points

@pytest.fixture(scope="module")
def floors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floor")
    return {point: keeper.noise_floor(run_at(NETLIST, point, folder / point)) for point in POINTS}


@pytest.mark.parametrize("point", POINTS)
def test_chosen_keeper_meets_the_floor(floors, point):
    print(f"{point}: noise floor {floors[point]:.4f} V")
    assert keeper.floor_failures(floors[point]) == []


def test_keeper_one_step_too_weak_fails_the_floor(tmp_path, capsys):
    netlist = apply_fault("aglay_dand2_1_keeper_longer.patch", tmp_path / "fault")
    code = keeper.main(["floor", "--netlist", str(netlist), "--process", "tt", "--vdd", "1.2", "--temp", "125",
                        "--dir", str(tmp_path / "run"), "--judge"])
    out, err = capsys.readouterr()
    assert code == 1
    assert printed(out)["noise_floor_v"] < keeper.FLOOR_V
    assert "below 0.6 V" in err


@pytest.mark.parametrize("point", POINTS)
def test_no_keeper_fails_the_floor(tmp_path, point):
    netlist = apply_fault("aglay_dand2_1_no_keeper.patch", tmp_path / "fault")
    floor = keeper.noise_floor(run_at(netlist, point, tmp_path / "run"))
    assert keeper.floor_failures(floor)


@pytest.mark.parametrize("point", POINTS)
def test_chosen_keeper_holds_off(tmp_path, point):
    results = keeper.holdoff(run_at(NETLIST, point, tmp_path))
    for state, held in results.items():
        print(f"{point} {state}: Y peak {held.peak * 1e3:.3f} mV, dyn droop {held.droop * 1e6:.2f} uV")
    assert keeper.holdoff_failures(results, POINTS[point][1]) == []


def test_holdoff_passes_even_without_a_keeper(tmp_path):
    # the reason the keeper is sized by the noise floor: dyn droops about 0.2 V in 1 us and Y stays low
    netlist = apply_fault("aglay_dand2_1_no_keeper.patch", tmp_path / "fault")
    results = keeper.holdoff(run_at(netlist, HOT, tmp_path / "run"))
    assert keeper.holdoff_failures(results, 1.2) == []
    assert results["a0"].droop > 0.1


def test_leaky_stack_without_a_keeper_fails_holdoff(tmp_path, capsys):
    netlist = apply_fault("aglay_dand2_1_leaky_no_keeper.patch", tmp_path / "fault")
    code = keeper.main(["holdoff", "--netlist", str(netlist), "--process", "tt", "--vdd", "1.2", "--temp", "125",
                        "--dir", str(tmp_path / "run"), "--judge"])
    out, err = capsys.readouterr()
    assert code == 1
    assert printed(out)["holdoff_margin_mv"] < 0
    assert "held off with a0" in err


# the command line as signoff runs it

def signoff_environment(monkeypatch, tmp_path, netlist=NETLIST, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_file(tmp_path / "signoff")))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", "125.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))


def test_holdoff_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    assert keeper.main(["holdoff"]) == 0
    values = printed(capsys.readouterr().out)
    assert {"holdoff_peak_y_mv", "holdoff_margin_mv", "holdoff_droop_mv", "holdoff_dip_mv"} <= set(values)
    assert values["holdoff_margin_mv"] == pytest.approx(120.0 - values["holdoff_peak_y_mv"], abs=1e-3)
    assert (tmp_path / "signoff" / "keeper_holdoff" / "holdoff" / "deck.sp").is_file()


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, netlist=tmp_path / "none.spice")
    assert keeper.main(["floor"]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("* aglay_dand2_1\nX1 a b c\n", "no .subckt aglay_dand2_1"),
    (".subckt aglay_dand2_1 CLK A Y VDD VSS\n.ends\n", "expected CLK A B Y VDD VSS"),
])
def test_garbled_spice_netlist_fails(tmp_path, monkeypatch, capsys, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text, encoding="utf-8")
    signoff_environment(monkeypatch, tmp_path, netlist=netlist)
    assert keeper.main(["holdoff"]) == 1
    assert message in capsys.readouterr().err


def test_netlist_that_is_not_text_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(b"\xff\xfe\x00garbled")
    signoff_environment(monkeypatch, tmp_path, netlist=netlist)
    assert keeper.main(["holdoff"]) == 1
    assert "codec can't decode" in capsys.readouterr().err


def test_garbled_schematic_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "aglay_dand2_1.cdl"
    netlist.write_text(NETLIST.read_text(encoding="utf-8").replace("MN2 stack B foot", "MN2 stack B"),
                       encoding="utf-8")
    signoff_environment(monkeypatch, tmp_path, netlist=netlist)
    assert keeper.main(["floor"]) == 1
    assert "aglay_dand2_1.cdl" in capsys.readouterr().err


def test_failed_ngspice_run_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    header_file(tmp_path / "signoff", models=tmp_path / "nokit" / "cornerMOSlv.lib")
    assert keeper.main(["holdoff"]) == 1
    err = capsys.readouterr().err
    assert "ngspice failed" in err


def test_missing_crossing_fails_the_bench(tmp_path, monkeypatch, capsys):
    netlist = apply_fault("aglay_dand2_1_foot_off.patch", tmp_path / "fault")
    signoff_environment(monkeypatch, tmp_path, netlist=netlist)
    assert keeper.main(["floor"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "never reached 10 % of VDD" in err


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_VDD", ""), ("SIGNOFF_VDD", "abc"), ("SIGNOFF_VDD", "nan"), ("SIGNOFF_VDD", "-1.2"),
    ("SIGNOFF_TEMP", ""), ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_DIR", ""),
])
def test_garbled_setting_fails(tmp_path, monkeypatch, capsys, name, value):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv(name, value)
    assert keeper.main(["floor"]) == 1
    assert "error: keeper floor" in capsys.readouterr().err


def test_header_with_a_garbled_temperature_fails(tmp_path):
    cell = keeper.cell_spec(NETLIST, tmp_path)
    path = header_file(tmp_path)
    path.write_text(path.read_text(encoding="utf-8").replace(".temp 125", ".temp hot"), encoding="utf-8")
    with pytest.raises(keeper.KeeperError, match="not a number"):
        keeper.signoff_header(path, cell, 125.0)


def test_missing_kit_root_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert keeper.main(["floor"]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
