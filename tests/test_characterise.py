import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aglay import cdl
from aglay import characterise as ch
from aglay import energy
from aglay import liberty

CASES = Path(__file__).parent / "cases" / "characterise"
ROOT = Path(__file__).resolve().parent.parent
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = KIT_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_SPICE = KIT_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
TYPICAL = ch.CORNERS["typ_1p20V_25C"]
SAMPLE_NS = 0.0005


def spec(name="inv", inputs=("A",), outputs=None):
    return ch.CellSpec(name=name, kind="static", inputs=list(inputs), outputs=outputs or {"Y": "!A"},
                       ports=list(inputs) + list(outputs or {"Y": "!A"}) + ["VDD", "VSS"])


def edge_waveform(output_rises, vdd=1.2, slew=0.1, load=0.01, start=0.05, length=0.1, pulse=1e-4):
    # output ramps linearly from start over length (ns); VDD gives 1e-11 A of leakage, a pulse
    # of short-circuit current from 0.1 to 0.2 ns and, on a rising output, the load's charge
    samples = np.arange(2001)
    time = samples * SAMPLE_NS
    full = slew / ch.RAMP_SHARE

    # a block of n samples integrates to exactly n samples' width under the trapezoid rule
    def block(begin, width):
        first = round(begin / SAMPLE_NS)
        return ((samples >= first) & (samples < first + round(width / SAMPLE_NS))).astype(float)

    rising_input = np.clip((time - ch.LEAD_NS) / full, 0, 1)
    rising_output = np.clip((time - start) / length, 0, 1)
    vin = vdd * (1 - rising_input if output_rises else rising_input)
    vout = vdd * (rising_output if output_rises else 1 - rising_output)
    supply = 1e-11 + pulse * block(0.1, 0.1)
    if output_rises:
        supply += load * 1e-12 * vdd / (length * 1e-9) * block(start, length)
    driver = 0.01e-12 * vdd / (full * 1e-9) * block(ch.LEAD_NS, full) * (-1 if output_rises else 1)
    return np.column_stack([time * 1e-9, vin, vout, -supply, -driver])


# step comparison

def test_step_check_relative_limit():
    inside = ch.step_check([("A->Y cell_rise", (3, 3), 1.0 + 0.0099, 1.0, "time")], 1.2)[1]
    past = ch.step_check([("A->Y cell_rise", (3, 3), 1.0 - 0.0101, 1.0, "time")], 1.2)[1]
    assert inside == []
    assert len(past) == 1 and "cell_rise" in past[0]


def test_step_check_absolute_floor():
    inside = ch.step_check([("A->Y fall_transition", (0, 0), 0.02049, 0.02, "time")], 1.2)[1]
    past = ch.step_check([("A->Y fall_transition", (0, 0), 0.01949, 0.02, "time")], 1.2)[1]
    assert inside == []
    assert len(past) == 1


def test_step_check_energy_relative_limit():
    inside = ch.step_check([("A->Y rise_power", (3, 3), 0.004 * 1.0099, 0.004, "energy")], 1.2)[1]
    past = ch.step_check([("A->Y rise_power", (3, 3), 0.004 * 0.9899, 0.004, "energy")], 1.2)[1]
    assert inside == []
    assert len(past) == 1 and "rise_power" in past[0] and "aJ" in past[0]


def test_step_check_energy_floor():
    # 1 % of half of 0.5 fF at 1.2 V squared is 3.6 aJ, in pJ here
    floor = 0.01 * ch.LOADS[0] * 1.2 ** 2 / 2
    assert floor == pytest.approx(3.6e-6)
    inside = ch.step_check([("A->Y fall_power", (0, 0), -0.0001 + 0.99 * floor, -0.0001, "energy")], 1.2)[1]
    past = ch.step_check([("A->Y fall_power", (0, 0), -0.0001 + 1.01 * floor, -0.0001, "energy")], 1.2)[1]
    assert inside == []
    assert len(past) == 1


def test_step_check_prints_every_row():
    lines, _ = ch.step_check([("a", (0, 0), 0.02, 0.02, "time"), ("b", (1, 1), 0.5, 0.6, "time")], 1.2)
    assert len(lines) == 3
    assert "FAIL" not in lines[1] and "FAIL" in lines[2]


def test_step_check_prints_energy_under_its_own_units():
    lines, _ = ch.step_check([("a", (0, 0), 0.02, 0.02, "time"), ("b", (0, 0), 0.004, 0.004, "energy")], 1.2)
    assert len(lines) == 4
    assert "ns" in lines[0] and "fJ" in lines[2]
    assert "4.00000" in lines[3]


def fake_edges(energy_share):
    def measure(cell, corner, group, folder, points):
        share = energy_share if Path(folder).name.startswith("fine_") else 1.0
        return {point: ch.Edge(delay=0.1, slew=0.05, energy=0.004 * share, capacitance=0.003) for point in points}
    return measure


def finished(tmp_path, monkeypatch, energy_share):
    cell = spec()
    groups, senses = ch.arc_groups(cell)
    outcomes = []
    for group in groups:
        outcomes.append(("table", group, tmp_path / group.label, ch.ALL_POINTS, ""))
        outcomes.append(("fine", group, tmp_path / f"fine_{group.label}", list(ch.STEP_POINTS), ""))
    probes = ["i(vvdd0)", "i(vin0_a)", "i(vvdd1)", "i(vin1_a)"]
    outcomes.append(("leakage", None, tmp_path / "leakage", probes,
                     "\n".join(f"{probe} = -1e-11" for probe in probes)))
    monkeypatch.setattr(ch, "measure_files", fake_edges(energy_share))
    return ch.finish_cell(cell, TYPICAL, groups, senses, outcomes)


def test_cell_step_check_covers_energy(tmp_path, monkeypatch):
    _, lines, failures = finished(tmp_path, monkeypatch, 1.02)
    assert sum("rise_power" in line for line in lines) == len(ch.STEP_POINTS)
    assert sum("fall_power" in line for line in lines) == len(ch.STEP_POINTS)
    assert len(failures) == 2 * len(ch.STEP_POINTS)
    assert all("_power" in failure for failure in failures)


def test_cell_step_check_passes_matching_energy(tmp_path, monkeypatch):
    _, lines, failures = finished(tmp_path, monkeypatch, 1.005)
    assert failures == []
    assert len(lines) == 2 + 3 * 2 * len(ch.STEP_POINTS)


# picks and sums

def test_slowest_takes_the_larger_value_in_either_order():
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.5, 1.0]])
    expected = np.array([[2.0, 5.0], [3.5, 2.0]])
    assert np.array_equal(ch.slowest([first, second]), expected)
    assert np.array_equal(ch.slowest([second, first]), expected)


def test_slowest_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([])


def test_leakage_per_state_and_mean():
    cell = spec()
    log = "\n".join([
        "i(vvdd0) = -2.5e-11",
        "i(vin0_a) = 1.5e-11",
        "i(vvdd1) = -5.0e-11",
        "i(vin1_a) = -2.5e-11",
    ])
    currents = ch.read_prints(log, ["i(vvdd0)", "i(vin0_a)", "i(vvdd1)", "i(vin1_a)"])
    states = ch.leakage_power(cell, TYPICAL, currents)
    assert states[0][0] == "!A" and states[0][1] == pytest.approx(30.0)
    assert states[1][0] == "A" and states[1][1] == pytest.approx(90.0)
    assert liberty.mean_leakage(states) == pytest.approx(60.0)


# arcs

def test_inverter_arc_is_negative_unate():
    groups, senses = ch.arc_groups(spec())
    assert senses == {("A", "Y"): "negative_unate"}
    assert {(group.input_rises, group.output_rises) for group in groups} == {(True, False), (False, True)}


def test_nand_side_states():
    groups, senses = ch.arc_groups(spec("nand", ("A", "B"), {"Y": "!(A&B)"}))
    assert senses[("A", "Y")] == "negative_unate"
    assert {group.side for group in groups if group.pin == "A"} == {(("B", 1),)}


def test_xor_is_non_unate_with_two_side_states():
    groups, senses = ch.arc_groups(spec("xor", ("A", "B"), {"Y": "A^B"}))
    assert senses[("A", "Y")] == "non_unate"
    assert len([group for group in groups if group.pin == "A"]) == 4


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.arc_groups(spec("bad", ("A",), {"Y": "!C"}))


# inputs

def test_lef_areas():
    areas = ch.lef_areas(CASES / "cells.lef")
    assert areas["aglay_inv_1"] == pytest.approx(1.44 * 3.36)
    assert areas["aglay_fill_1"] == pytest.approx(0.48 * 3.36)
    assert set(areas) == {"aglay_inv_1", "aglay_tap", "aglay_fill_1"}


def test_ports_over_continuation_lines():
    assert ch.subckt_ports(CASES / "split_ports.spice", "two_line_cell") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(ch.CharacteriseError):
        ch.subckt_ports(CASES / "split_ports.spice", "other_cell")


def test_port_that_is_no_pin_fails():
    cell = spec()
    cell.ports = ["A", "Y", "VDD", "VSS", "VBIAS"]
    with pytest.raises(ch.CharacteriseError, match="VBIAS"):
        ch.instance(cell, "x1", {"A": "a", "Y": "y"})


def test_rails_in_lower_case_take_the_supplies():
    cell = spec()
    cell.ports = ["A", "Y", "vdd", "Vss"]
    assert ch.instance(cell, "x1", {"A": "a", "Y": "y"}, supply="vdd_corner") == "x1 a y vdd_corner 0 " + cell.name


# measurement

@pytest.mark.parametrize("output_rises", [False, True])
def test_measure_edge_of_known_waveform(output_rises):
    data = edge_waveform(output_rises, start=0.05, length=0.1)
    edge = ch.measure_edge(data, 1.2, 0.1, 0.01, output_rises=output_rises)
    full = 0.1 / ch.RAMP_SHARE
    assert edge.delay == pytest.approx(0.05 + 0.05 - (ch.LEAD_NS + full / 2), abs=1e-6)
    assert edge.slew == pytest.approx(0.06, abs=1e-6)
    assert edge.capacitance == pytest.approx(0.01, rel=0.01)


def test_falling_output_energy_is_the_short_circuit_pulse():
    # 1e-4 A for 0.1 ns at 1.2 V is 12 fJ, and the load discharges to ground, not through VDD
    edge = ch.measure_edge(edge_waveform(False), 1.2, 0.1, 0.01, output_rises=False)
    assert edge.energy == pytest.approx(1.2 * 1e-4 * 0.1e-9 * 1e12, rel=1e-6)


def test_rising_output_energy_leaves_out_the_load_charge():
    # VDD gives 10 fC of short-circuit charge and the load's 0.01 pF * 1.2 V = 12 fC;
    # only the 10 fC counts, 12 fJ at 1.2 V
    data = edge_waveform(True)
    seconds = data[:, 0]
    assert -np.trapezoid(data[:, 3], seconds) == pytest.approx(10e-15 + 12e-15 + 1e-11 * 1e-9, rel=1e-6)
    edge = ch.measure_edge(data, 1.2, 0.1, 0.01, output_rises=True)
    assert edge.energy == pytest.approx(1.2 * 10e-15 * 1e12, rel=1e-6)


def test_output_that_never_switches_fails():
    data = edge_waveform(False)
    data[:, 2] = 1.2
    with pytest.raises(ch.CharacteriseError, match="never crossed"):
        ch.measure_edge(data, 1.2, 0.1, 0.01, output_rises=False)


def test_output_that_does_not_settle_fails():
    data = edge_waveform(False)
    data[:, 2] = np.maximum(data[:, 2], 0.1 * 1.2)
    with pytest.raises(ch.CharacteriseError, match="settle"):
        ch.measure_edge(data, 1.2, 0.1, 0.01, output_rises=False)


def write_rows(path, header, rows):
    path.write_text(header + "\n" + "\n".join(rows) + "\n", encoding="utf-8")
    return path


NAMES = ["v(n_a)", "v(n_y)", "i(vvdd)", "i(vin)"]
HEADER = " time v(n_a) v(n_y) i(vvdd) i(vin)"
GOOD = [f"{step * 1e-11:e} 0 1.2 -1e-11 0" for step in range(5)]


def test_waveform_reads_back(tmp_path):
    data = ch.read_waveform(write_rows(tmp_path / "p.txt", HEADER, GOOD), NAMES)
    assert data.shape == (5, 5)


@pytest.mark.parametrize("header, rows", [
    (HEADER, GOOD[:2] + ["2e-11 0 1.2 -1e-11 garbage"] + GOOD[3:]),
    (HEADER, GOOD[:2] + ["2e-11 0 1.2 -1e-11"] + GOOD[3:]),
    (HEADER, GOOD[:2] + ["2e-11 0 nan -1e-11 0"] + GOOD[3:]),
    (HEADER, [GOOD[0], GOOD[3], GOOD[1], GOOD[2]]),
    (" time v(n_a) v(n_b) i(vvdd) i(vin)", GOOD),
    (HEADER, GOOD[:1]),
    ("", []),
])
def test_garbled_waveform_fails(tmp_path, header, rows):
    with pytest.raises(ch.CharacteriseError):
        ch.read_waveform(write_rows(tmp_path / "p.txt", header, rows), NAMES)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no data"):
        ch.read_waveform(tmp_path / "absent.txt", NAMES)


def test_missing_printed_measure_fails():
    with pytest.raises(ch.CharacteriseError, match="missing measure i\\(vvdd1\\)"):
        ch.read_prints("i(vvdd0) = -2.5e-11\n", ["i(vvdd0)", "i(vvdd1)"])


def test_garbled_printed_measure_fails():
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.read_prints("i(vvdd0) = -2.5e-1x1\n", ["i(vvdd0)"])


@pytest.mark.parametrize("log, returncode", [
    ("Error: unknown subckt: xdut\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("all fine\n", 1),
])
def test_failed_ngspice_log_fails(tmp_path, log, returncode):
    with pytest.raises(ch.CharacteriseError, match="ngspice failed"):
        ch.check_log(log, returncode, tmp_path)


def test_ngspice_runs_without_a_limit_in_seconds(tmp_path, monkeypatch):
    calls = []

    def failing(command, **options):
        calls.append(options)
        return subprocess.CompletedProcess(command, 1, stdout="", stderr="")

    monkeypatch.setattr(ch.subprocess, "run", failing)
    with pytest.raises(ch.CharacteriseError, match="ngspice failed: exit status 1"):
        ch.run_ngspice(tmp_path / "run", "* deck\n.end\n", "")
    assert len(calls) == 1 and "timeout" not in calls[0]
    assert (tmp_path / "run" / "ngspice.out").is_file()


def test_failed_run_stops_the_cell_and_writes_no_library(tmp_path, monkeypatch):
    def broken(folder, deck, init):
        raise ch.CharacteriseError(f"{folder}: ngspice failed: exit status 1")

    netlist = tmp_path / "aglay_inv_1.spice"
    netlist.write_text(".subckt aglay_inv_1 A Y VDD VSS\n.ends\n", encoding="utf-8")
    monkeypatch.setattr(ch, "run_ngspice", broken)
    monkeypatch.setattr(ch, "spiceinit", lambda root: "")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    out = tmp_path / "aglay_typ_1p20V_25C.lib"
    status = ch.main(["--corner", "typ_1p20V_25C", "--cells", "aglay_inv_1", "aglay_fill_1",
                      "--netlists", str(tmp_path), "--lef", str(CASES / "cells.lef"),
                      "--out", str(out), "--work", str(tmp_path / "char"), "--jobs", "2"])
    assert status == 1
    assert not out.exists()


def test_cell_without_area_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status = ch.main(["--corner", "typ_1p20V_25C", "--cells", "aglay_fill_2",
                      "--lef", str(CASES / "cells.lef"), "--out", str(tmp_path / "x.lib")])
    assert status == 1
    assert "no area" in capsys.readouterr().err


# one real ngspice run against the kit's Liberty

# the kit's schematic netlist is within 3 % of the kit's timing at the fastest input slew, but 9 to
# 18 % fast at (3, 3), which is more than rise and fall differ there
KIT_POINT = (0, 3)
KIT_TOLERANCE = 0.05
KIT_TABLES = {
    "delay": ("timing", "cell_rise", "cell_fall"),
    "slew": ("timing", "rise_transition", "fall_transition"),
    "energy": ("internal_power", "rise_power", "fall_power"),
}


def kit_library():
    kit = liberty.read(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib")
    return kit, kit.one("cell", "sg13g2_inv_1").one("pin", "Y")


def kit_cycle_energy(output):
    group = output.one("internal_power")
    rise, fall = (np.array(liberty.table_values(group.one(name))) for name in ("rise_power", "fall_power"))
    return (rise + fall).tolist()


@pytest.fixture(scope="module")
def kit_inverter(tmp_path_factory):
    table = ch.read_cell_table(CASES / "kit_cells.toml")
    cell = ch.cell_spec("sg13g2_inv_1", table)
    cell.netlist = KIT_SPICE
    cell.ports = ch.subckt_ports(KIT_SPICE, cell.name)

    # energy is compared where the kit's own rise plus fall is steady, because its first
    # two loads differ by 29 % at the fastest input
    kit, output = kit_library()
    slews, loads = liberty.template_index(kit, output.one("timing").one("cell_rise"))
    energy_point, _ = energy.steady_point(kit_cycle_energy(output))
    chosen = {quantity: energy_point if quantity == "energy" else KIT_POINT for quantity in KIT_TABLES}
    points = {quantity: (slews[row], loads[column]) for quantity, (row, column) in chosen.items()}
    edges = ch.measure_points(cell, TYPICAL, sorted(set(points.values())), tmp_path_factory.mktemp("kit"),
                              str(KIT_ROOT))
    measured = {group.output_rises: group_edges for group, group_edges in edges.items()}

    # our energy is supply energy per edge in pJ less the load's charge; the kit's Liberty does not
    # state how its rise_power and fall_power are split
    pairs = {}
    for quantity, (kind, rise, fall) in KIT_TABLES.items():
        group = output.one(kind)
        assert liberty.template_index(kit, group.one(rise)) == (slews, loads)
        row, column = chosen[quantity]
        kit_pair = tuple(liberty.table_values(group.one(name))[row][column] for name in (rise, fall))
        ours = tuple(getattr(measured[rises][points[quantity]], quantity) for rises in (True, False))
        pairs[quantity] = (ours, kit_pair)
    return pairs


ENERGY_MISS = ("the kit splits its energy about evenly between the edges (rise_power and fall_power 5 % apart "
               "here), while ours puts the output node's charge on the rising edge; only their sum is compared")


def match_edges(quantity, rise, fall, kit_rise, kit_fall):
    figures = f"{quantity}: rise {rise:g} against the kit's {kit_rise:g}, fall {fall:g} against {kit_fall:g}"
    print(figures)
    if quantity != "energy":
        # a swapped edge shows only where the kit's own edges differ by more than the tolerance
        assert KIT_TOLERANCE * (kit_rise + kit_fall) < abs(kit_rise - kit_fall), \
            f"kit's {quantity} edges {kit_rise:g} and {kit_fall:g} are too close for a swap to show"
    assert rise == pytest.approx(kit_rise, rel=KIT_TOLERANCE), figures
    assert fall == pytest.approx(kit_fall, rel=KIT_TOLERANCE), figures
    assert abs(rise - kit_rise) + abs(fall - kit_fall) <= abs(rise - kit_fall) + abs(fall - kit_rise), figures


def test_energy_equal_to_the_kits_matches():
    match_edges("energy", 0.0123, 0.0125, 0.0123, 0.0125)


def test_energy_one_tolerance_off_fails():
    with pytest.raises(AssertionError, match="energy: rise"):
        match_edges("energy", 0.0123 * 1.06, 0.0125, 0.0123, 0.0125)
    with pytest.raises(AssertionError, match="energy: rise"):
        match_edges("energy", 0.0123, 0.0125 * 0.94, 0.0123, 0.0125)


@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_close_kit_edges_cannot_show_a_swap(quantity):
    with pytest.raises(AssertionError, match="too close"):
        match_edges(quantity, 0.0123, 0.0125, 0.0123, 0.0125)


@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_swapped_edges_fail(quantity):
    match_edges(quantity, 0.030, 0.020, 0.030, 0.020)
    with pytest.raises(AssertionError):
        match_edges(quantity, 0.020, 0.030, 0.030, 0.020)


def test_kit_energy_point_has_steady_neighbours():
    table = kit_cycle_energy(kit_library()[1])
    point, step = energy.steady_point(table)
    old = energy.largest_step(table, *KIT_POINT)
    print(f"kit rise plus fall: {point} steps {step:.1%} to a neighbour, {KIT_POINT} {old:.1%}")
    assert point == (2, 4)
    assert step <= energy.KIT_STEP < old


@pytest.mark.parametrize("quantity", [
    "delay",
    "slew",
    pytest.param("energy", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=ENERGY_MISS)),
])
def test_kit_inverter_edges_match_kit_liberty(kit_inverter, quantity):
    (rise, fall), (kit_rise, kit_fall) = kit_inverter[quantity]
    match_edges(quantity, rise, fall, kit_rise, kit_fall)


def test_kit_inverter_cycle_energy_near_kit_liberty(kit_inverter):
    # a rise and a fall together, which does not depend on how the energy is split between them
    (rise, fall), (kit_rise, kit_fall) = kit_inverter["energy"]
    print(f"rise plus fall {(rise + fall) * 1e3:.3f} fJ against the kit's {(kit_rise + kit_fall) * 1e3:.3f} fJ "
          f"({(rise + fall) / (kit_rise + kit_fall) - 1:+.1%})")
    assert rise + fall == pytest.approx(kit_rise + kit_fall, rel=0.1)


def test_corners_come_from_the_limits_file():
    assert ch.CORNERS["typ_1p20V_25C"] == ch.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0)
    assert ch.CORNERS["slow_1p08V_125C"] == ch.Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0)


def test_missing_or_garbled_limits_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="cannot read the corners"):
        ch.load_corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "typ"\nvdd = 1.2\n')
    with pytest.raises(ch.CharacteriseError, match="cannot read the corners"):
        ch.load_corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(ch.CharacteriseError, match="no corner"):
        ch.load_corners(empty)


# domino cells

TABLE = ch.read_cell_table()
DOMINO_NETLIST = ROOT / "cells" / "aglay_dand2_1.cdl"


def domino(name="aglay_dand2_1", outputs=None, inputs=None):
    cell = ch.cell_spec(name, TABLE) if name in TABLE else ch.CellSpec(name, "domino", [], {})
    if outputs is not None:
        cell.outputs = outputs
    if inputs is not None:
        cell.inputs = list(inputs)
    cell.ports = cell.inputs + list(cell.outputs) + ["VDD", "VSS"]
    return cell


def summary(groups):
    return {(group.pin, group.input_rises, group.output_rises, group.side, group.evaluated) for group in groups}


def test_domino_groups_of_the_cell_table():
    cell = domino()
    assert (cell.kind, cell.outputs) == ("domino", {"Y": "CLK & A & B"})
    groups, senses = ch.arc_groups(cell)
    assert summary(groups) == {
        ("CLK", True, True, (("A", 1), ("B", 1)), False),
        ("CLK", False, False, (("A", 1), ("B", 1)), True),
        ("A", True, True, (("CLK", 1), ("B", 1)), True),
        ("B", True, True, (("CLK", 1), ("A", 1)), True),
        ("A", False, None, (("CLK", 0), ("B", 1)), False),
        ("B", False, None, (("CLK", 0), ("A", 1)), False),
    }
    assert len(groups) == 6
    assert senses == {("CLK", "Y"): "positive_unate", ("A", "Y"): "positive_unate", ("B", "Y"): "positive_unate"}

    # only rising output edges from the data inputs
    assert not [group for group in groups if group.pin != "CLK" and group.output_rises is False]


def test_every_domino_group_starts_precharged():
    groups, _ = ch.arc_groups(domino())
    for group in groups:
        assert group.start["CLK"] == 0, group.label
        assert group.clock == "CLK"
    evaluated = {group.label for group in groups if group.evaluated}
    assert evaluated == {"CLK_fall_A1_B1_Y", "A_rise_CLK1_B1_Y", "B_rise_CLK1_A1_Y"}


def test_domino_decks_hold_the_clock_at_0_until_their_own_clock_edge():
    cell = domino()
    cell.netlist = DOMINO_NETLIST
    groups, _ = ch.arc_groups(cell)
    for group in groups:
        deck, _ = ch.timing_deck(cell, TYPICAL, group, ch.indexed([(2, 2)]), ch.STEP_PS, str(KIT_ROOT))
        assert " op" not in deck and ".ic" not in deck
        clock = next(line for line in deck.splitlines() if line.startswith(("vin n_clk", "vside_clk")))
        words = clock.split("pwl(")[1].rstrip(")").split() if "pwl(" in clock else ["0n", clock.split()[-1]]
        assert words[:2] == ["0n", "0"], (group.label, clock)
        if group.evaluated:
            # the clock rises before the measured edge and is high when it starts
            levels = [float(word) for word in words[1::2]]
            assert levels[:3] == [0.0, 0.0, TYPICAL.vdd]


def test_domino_or3_clock_sides_are_single_inputs():
    cell = domino("or3", {"Y": "CLK & (A | B | C)"}, ("CLK", "A", "B", "C"))
    groups, senses = ch.arc_groups(cell)
    clock_sides = {group.side for group in groups if group.pin == "CLK" and group.input_rises}
    assert clock_sides == {(("A", 1), ("B", 0), ("C", 0)), (("A", 0), ("B", 1), ("C", 0)),
                           (("A", 0), ("B", 0), ("C", 1))}
    assert {group.side for group in groups if group.pin == "A" and group.output_rises} == \
        {(("CLK", 1), ("B", 0), ("C", 0))}
    assert senses[("C", "Y")] == "positive_unate"


@pytest.mark.parametrize("outputs, inputs, message", [
    ({"Y": "A & B"}, ("A", "B"), "needs the input CLK"),
    ({"Y": "!CLK & A & B"}, ("CLK", "A", "B"), "not 0 while CLK is 0"),
    ({"Y": "CLK | A"}, ("CLK", "A"), "not 0 while CLK is 0"),
    ({"Y": "CLK & !A & B"}, ("CLK", "A", "B"), "falls as A rises"),
    ({"Y": "CLK & A"}, ("CLK", "A", "B"), "does not depend on B"),
    ({"Y": "CLK & A & !A"}, ("CLK", "A"), "never evaluates"),
])
def test_function_that_no_domino_stage_has_fails(outputs, inputs, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.arc_groups(domino("bad", outputs, inputs))


def test_domino_checks_are_setup_and_hold_of_each_data_input():
    cell = domino()
    groups, _ = ch.arc_groups(cell)
    checks = {(check.kind, check.pin, check.related, check.side) for check in ch.constraint_checks(cell, groups)}
    assert checks == {
        ("setup_rising", "A", "CLK", (("B", 1),)), ("hold_falling", "A", "CLK", (("B", 1),)),
        ("setup_rising", "B", "CLK", (("A", 1),)), ("hold_falling", "B", "CLK", (("A", 1),)),
    }
    nand = spec("nand", ("A", "B"), {"Y": "!(A&B)"})
    assert ch.constraint_checks(nand, ch.arc_groups(nand)[0]) == []


def test_domino_leakage_states_keep_the_dynamic_node_defined():
    cell = domino()
    assert ch.leakage_states(cell) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 1, 1)]
    probes = [f"i(vvdd{number})" for number in range(5)]
    probes += [f"i(vin{number}_{pin.lower()})" for number in range(5) for pin in cell.inputs]
    currents = {probe: -1e-10 if probe.startswith("i(vvdd") else 0.0 for probe in probes}
    states = ch.leakage_power(cell, TYPICAL, currents)
    assert [when for when, _ in states] == ["!CLK&!A&!B", "!CLK&!A&B", "!CLK&A&!B", "!CLK&A&B", "CLK&A&B"]
    assert len(ch.leakage_states(spec("nand", ("A", "B"), {"Y": "!(A&B)"}))) == 4


# peak of the output over the evaluation

@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_glitch_limit_is_10_percent_of_vdd(vdd):
    assert ch.glitch_free(0.0999 * vdd, vdd)
    assert not ch.glitch_free(0.1001 * vdd, vdd)
    assert not ch.glitch_free(0.5, vdd)


def threshold_judge(limits, calls=None):
    limits = np.asarray(limits, dtype=float)

    def works(offsets):
        if calls is not None:
            calls.append(np.array(offsets))
        return np.asarray(offsets) >= limits
    return works


def test_bisection_finds_each_limit_to_1_ps():
    limits = [-0.0583, 0.3141, -0.0583 + 0.0004]
    calls = []
    found, short = ch.bisect(threshold_judge(limits, calls), 3)
    assert len(calls) == ch.CONSTRAINT_STEPS + 2
    assert np.all(found - short == pytest.approx(0.001))
    assert np.all(found >= limits) and np.all(short < limits)
    assert found == pytest.approx(np.array(limits), abs=0.001)
    # an edge just past each limit fails
    assert not np.any(threshold_judge(limits)(short))


@pytest.mark.parametrize("limit", [-2.049, -2.048, 2.0481, 5.0])
def test_bisection_that_does_not_bracket_fails(limit):
    # works at the lower bound, or not even at the upper one
    with pytest.raises(ch.CharacteriseError, match="does not bracket the answer at point 1"):
        ch.bisect(threshold_judge([0.0, limit]), 2)


@pytest.mark.parametrize("limit", [-2.0479, 2.048])
def test_bisection_just_inside_its_bounds_brackets(limit):
    found, short = ch.bisect(threshold_judge([0.0, limit]), 2)
    assert found[1] == pytest.approx(limit, abs=0.001) and short[1] < limit <= found[1]


def test_missing_peak_stops_the_bisection(tmp_path, monkeypatch):
    cell = domino()
    cell.netlist = DOMINO_NETLIST
    check = ch.constraint_checks(cell, ch.arc_groups(cell)[0])[0]
    monkeypatch.setattr(ch, "run_ngspice", lambda folder, deck, init: "peak0 = 0.01\nlast0 = 0.0\npeak1 = 0.01\n")
    with pytest.raises(ch.CharacteriseError, match=r"missing measure last1"):
        ch.constraint_limits(cell, TYPICAL, check, [(0.01, 0.01), (0.07, 0.07)], tmp_path, str(KIT_ROOT), "")


def test_garbled_peak_stops_the_bisection(tmp_path, monkeypatch):
    cell = domino()
    cell.netlist = DOMINO_NETLIST
    check = ch.constraint_checks(cell, ch.arc_groups(cell)[0])[0]
    monkeypatch.setattr(ch, "run_ngspice", lambda folder, deck, init: "peak0 = 0.0l\nlast0 = 0.0\n")
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.constraint_limits(cell, TYPICAL, check, [(0.01, 0.01)], tmp_path, str(KIT_ROOT), "")


def test_check_waveforms_place_the_edges_at_the_offset():
    cell = domino()
    setup, hold = ch.constraint_checks(cell, ch.arc_groups(cell)[0])[:2]
    for offset in (-0.3, 0.0, 0.2):
        data, clock, evaluation, end = ch.check_waveforms(setup, 0.07, 0.35, offset, 1.2)
        clock_middle = (clock[2] + clock[4]) / 2
        assert (clock[1], clock[-1], data[1], data[-1]) == (0.0, 1.2, 1.2, 0.0)
        assert clock_middle - (data[2] + data[4]) / 2 == pytest.approx(offset)
        assert evaluation == pytest.approx(clock[2])
        assert min(data[2], clock[2]) == pytest.approx(ch.LEAD_NS)
        assert end == pytest.approx(max(data[4], clock[4]) + ch.CONSTRAINT_TAIL_NS)

        data, clock, evaluation, end = ch.check_waveforms(hold, 0.07, 0.35, offset, 1.2)
        assert clock[:6] == ch.ramp(True, ch.PRELUDE_SLEW, 1.2) and clock[-1] == 0.0
        assert (data[2] + data[4]) / 2 - (clock[6] + clock[8]) / 2 == pytest.approx(offset)
        assert (data[1], data[-1]) == (0.0, 1.2)
        assert evaluation == ch.LEAD_NS


# measurement after an evaluation

def shifted_waveform(output_rises, begin):
    data = edge_waveform(output_rises)
    before = np.column_stack([np.linspace(0, begin, 50, endpoint=False) * 1e-9,
                              np.full(50, data[0, 1]), np.full(50, data[0, 2]),
                              np.full(50, data[0, 3]), np.zeros(50)])
    data[:, 0] += begin * 1e-9
    return np.vstack([before, data])


@pytest.mark.parametrize("output_rises", [False, True])
def test_edge_after_an_evaluation_matches_the_same_edge_alone(output_rises):
    alone = ch.measure_edge(edge_waveform(output_rises), 1.2, 0.1, 0.01, output_rises)
    later = ch.measure_edge(shifted_waveform(output_rises, 1.5), 1.2, 0.1, 0.01, output_rises, begin=1.5)
    for quantity in ("delay", "slew", "energy", "capacitance"):
        assert getattr(later, quantity) == pytest.approx(getattr(alone, quantity), rel=1e-6), quantity


def test_edge_that_starts_before_its_output_settled_fails():
    data = shifted_waveform(False, 1.5)
    start = np.searchsorted(data[:, 0], 1.5e-9)
    data[start, 2] = 0.98 * 1.2
    with pytest.raises(ch.CharacteriseError, match="had not settled"):
        ch.measure_edge(data, 1.2, 0.1, 0.01, False, begin=1.5)


def test_quiet_edge_gives_the_pin_charge_only():
    data = edge_waveform(False)
    data[:, 2] = 0.001
    edge = ch.measure_edge(data, 1.2, 0.1, 0.01, None)
    assert edge.capacitance == pytest.approx(0.01, rel=0.01)
    assert np.isnan(edge.delay) and np.isnan(edge.energy)


def test_quiet_edge_whose_output_moves_fails():
    data = edge_waveform(False)
    data[:, 2] = np.where(data[:, 0] > 0.2e-9, 0.13, 0.0)
    with pytest.raises(ch.CharacteriseError, match="should hold it"):
        ch.measure_edge(data, 1.2, 0.1, 0.01, None)


def fake_domino_edges(measure_calls):
    def measure(cell, corner, group, folder, points):
        measure_calls.append(group)
        if group.output_rises is None:
            return {point: ch.Edge(np.nan, np.nan, np.nan, 0.0013) for point in points}
        delay = {"CLK": 0.08, "A": 0.07, "B": 0.09}[group.pin]
        return {point: ch.Edge(delay, 0.03, 0.008, 0.002 if group.pin != "CLK" else 0.0045) for point in points}
    return measure


def domino_outcomes(cell, groups, tmp_path):
    outcomes = []
    for group in groups:
        if group.output_rises is None:
            outcomes.append(("quiet", group, tmp_path / group.label, ch.QUIET_POINTS, ""))
            continue
        outcomes.append(("table", group, tmp_path / group.label, ch.ALL_POINTS, ""))
        outcomes.append(("fine", group, tmp_path / f"fine_{group.label}", list(ch.STEP_POINTS), ""))
    states = ch.leakage_states(cell)
    probes = [f"i(vvdd{number})" for number in range(len(states))]
    probes += [f"i(vin{number}_{pin.lower()})" for number in range(len(states)) for pin in cell.inputs]
    outcomes.append(("leakage", None, tmp_path / "leakage", probes,
                     "\n".join(f"{probe} = -1e-11" for probe in probes)))
    return outcomes


def test_domino_cell_writes_rise_only_data_arcs_and_both_clock_edges(tmp_path, monkeypatch):
    cell = domino()
    groups, senses = ch.arc_groups(cell)
    monkeypatch.setattr(ch, "measure_files", fake_domino_edges([]))
    setup = np.full((4, 4), -0.05)
    hold = np.full((4, 4), -0.03)
    checks = {check: setup if check.kind == "setup_rising" else hold for check in ch.constraint_checks(cell, groups)}
    result, lines, failures = ch.finish_cell(cell, TYPICAL, groups, senses, domino_outcomes(cell, groups, tmp_path),
                                             checks)
    assert failures == []
    assert result.kind == "domino"
    pins = {pin.name: pin for pin in result.pins}
    timings = {timing.related_pin: timing for timing in pins["Y"].timings}
    assert timings["CLK"].cell_rise and timings["CLK"].cell_fall and timings["CLK"].fall_energy
    for data in ("A", "B"):
        assert timings[data].cell_rise.values[0][0] == pytest.approx({"A": 0.07, "B": 0.09}[data])
        assert (timings[data].cell_fall, timings[data].fall_transition, timings[data].fall_energy) == (None,) * 3
        assert pins[data].rise_capacitance == pytest.approx(0.002)
        assert pins[data].fall_capacitance == pytest.approx(0.0013)
        kinds = {(constraint.timing_type, constraint.related_pin): constraint for constraint in pins[data].constraints}
        assert set(kinds) == {("setup_rising", "CLK"), ("hold_falling", "CLK")}
        assert kinds[("setup_rising", "CLK")].rise_constraint is None
        assert kinds[("setup_rising", "CLK")].fall_constraint.values[0][0] == pytest.approx(-0.05)
        assert kinds[("hold_falling", "CLK")].fall_constraint is None
        assert kinds[("hold_falling", "CLK")].rise_constraint.values[3][3] == pytest.approx(-0.03)
    assert pins["CLK"].constraints == []
    assert [when for when, _ in result.leakage][-1] == "CLK&A&B"
    assert sum("fall_power" in line for line in lines) == len(ch.STEP_POINTS)


@pytest.mark.parametrize("order", [1, -1])
def test_constraints_of_two_side_states_take_the_later(tmp_path, monkeypatch, order):
    cell = domino("or2", {"Y": "CLK & (A | B)"}, ("CLK", "A", "B"))
    groups, senses = ch.arc_groups(cell)
    monkeypatch.setattr(ch, "measure_files", fake_domino_edges([]))
    early = np.full((4, 4), -0.05)
    late = np.full((4, 4), -0.05)
    late[1, 2] = 0.04
    early[2, 1] = 0.03
    checks = [ch.Check("setup_rising", "A", "CLK", "Y", (("B", 0),)),
              ch.Check("setup_rising", "A", "CLK", "Y", (("B", 1),))]
    tables = dict(zip(checks[::order], [early, late]))
    result, _, _ = ch.finish_cell(cell, TYPICAL, groups, senses, domino_outcomes(cell, groups, tmp_path), tables)
    setup = next(pin for pin in result.pins if pin.name == "A").constraints[0].fall_constraint.values
    assert setup[1][2] == pytest.approx(0.04) and setup[2][1] == pytest.approx(0.03)
    assert setup[0][0] == pytest.approx(-0.05)


# setup and hold of the schematic netlist at the slow corner, where a glitch of about 0.5 V returns to 0 (R18)

SLOW = ch.CORNERS["slow_1p08V_125C"]
CHECK_POINT = (0.35, 0.07)


def schematic_domino(folder):
    source = cdl.read(DOMINO_NETLIST)
    lines = [f".subckt {source.name} {' '.join(source.ports)}"]
    lines += [f"x{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
              f"w={device.w:g}u l={device.l:g}u" for device in source.devices]
    netlist = Path(folder) / "aglay_dand2_1.spice"
    netlist.write_text("\n".join(lines + [".ends"]) + "\n", encoding="utf-8")
    cell = domino()
    cell.netlist = netlist
    cell.ports = list(source.ports)
    return cell


@pytest.fixture(scope="module")
def domino_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("domino")
    cell = schematic_domino(folder)
    init = ch.spiceinit(str(KIT_ROOT))
    checks = {check.kind: check for check in ch.constraint_checks(cell, ch.arc_groups(cell)[0]) if check.pin == "A"}
    runs = []

    def levels(kind, offsets):
        runs.append(kind)
        return ch.run_check(cell, SLOW, checks[kind], [CHECK_POINT] * len(offsets), offsets,
                            folder / f"run{len(runs)}", str(KIT_ROOT), init)

    limits = {kind: ch.constraint_limits(cell, SLOW, checks[kind], [CHECK_POINT], folder / kind, str(KIT_ROOT), init)
              for kind in checks}
    return levels, limits


@pytest.mark.parametrize("kind", ["setup_rising", "hold_falling"])
def test_edge_just_past_each_limit_fails(domino_bench, kind):
    levels, limits = domino_bench
    found, short = (values[0] for values in limits[kind])
    assert found - short == pytest.approx(0.001)
    (peak, last), (short_peak, _) = levels(kind, [found, short])
    print(f"{kind}: {found * 1e3:.0f} ps, Y peaks {peak * 1e3:.1f} mV there and {short_peak * 1e3:.1f} mV 1 ps short")
    assert ch.glitch_free(peak, SLOW.vdd) and last < 0.1 * SLOW.vdd
    assert not ch.glitch_free(short_peak, SLOW.vdd)


def test_glitch_that_returns_fails_the_setup(domino_bench):
    # the latest falling A at which Y is back under 10 % by the end of evaluation lifts Y far
    # past 10 % first, as a second domino stage would see
    levels, limits = domino_bench
    ends = ch.bisect(lambda offsets: [last < 0.1 * SLOW.vdd for _, last in levels("setup_rising", offsets)], 1)[0]
    (peak, last), = levels("setup_rising", list(ends))
    print(f"end of evaluation passes {ends[0] * 1e3:.0f} ps, where Y peaks at {peak:.3f} V; "
          f"the peak passes {limits['setup_rising'][0][0] * 1e3:.0f} ps")
    assert last < 0.1 * SLOW.vdd
    assert 0.3 < peak < 0.9 * SLOW.vdd
    assert not ch.glitch_free(peak, SLOW.vdd)
    assert ends[0] < limits["setup_rising"][0][0]


# latch cells

LATCH_NETLIST = ROOT / "cells" / "aglay_dlat_1.cdl"


def latch(name="aglay_dlat_1", **entry):
    cell = ch.cell_spec(name, TABLE) if name in TABLE else ch.CellSpec(name, "latch", [], {})
    for key, value in entry.items():
        setattr(cell, key, value)
    cell.ports = cell.inputs + list(cell.outputs) + ["VDD", "VSS"]
    return cell


def test_latch_groups_of_the_cell_table():
    cell = latch()
    assert (cell.kind, cell.outputs, cell.latch) == ("latch", {"Q": "IQ"}, {"enable": "GATE", "data_in": "D"})
    groups, senses = ch.arc_groups(cell)
    assert summary(groups) == {
        ("GATE", True, True, (("D", 1),), True),
        ("GATE", True, False, (("D", 0),), True),
        ("D", True, True, (("GATE", 1),), False),
        ("D", False, False, (("GATE", 1),), False),
        ("GATE", False, None, (("D", 0),), False),
        ("GATE", False, None, (("D", 1),), False),
        ("D", True, None, (("GATE", 0),), True),
        ("D", False, None, (("GATE", 0),), True),
    }
    assert len(groups) == 8
    assert senses == {("GATE", "Q"): "non_unate", ("D", "Q"): "positive_unate"}
    assert (ch.timing_type(cell, "GATE"), ch.timing_type(cell, "D")) == ("rising_edge", "combinational")


def test_latch_opening_edge_finds_the_other_value_stored():
    groups, _ = ch.arc_groups(latch())
    for group in groups:
        if group.pin == "GATE" and group.input_rises:
            level = dict(group.side)["D"]
            # open on the old value, close, move D, then open
            assert group.start == {"GATE": 1, "D": 1 - level}
            assert group.prelude == (("GATE", 0), ("D", level))
            shapes = ch.waveforms(group, 0.07, 0.004, 1.2)
            gate = [value for value in shapes["GATE"][1::2]]
            data = [value for value in shapes["D"][1::2]]
            assert gate == [1.2, 1.2, 0.0, 0.0, 1.2]
            assert data == [1.2 * (1 - level)] * 2 + [1.2 * level]
            times = shapes["GATE"][::2]
            assert times == sorted(times) and shapes["D"][2] > times[2] and shapes["D"][4] < times[3]
            assert times[3] == pytest.approx(ch.origin(group, 0.004) + ch.LEAD_NS)


def test_latch_holds_while_closed_from_a_stored_value():
    cell = latch()
    cell.netlist = LATCH_NETLIST
    groups, _ = ch.arc_groups(cell)
    closed = [group for group in groups if group.pin == "D" and group.output_rises is None]
    for group in closed:
        assert group.start == {"GATE": 1, "D": 0 if group.input_rises else 1}
        deck, _ = ch.timing_deck(cell, TYPICAL, group, ch.indexed([(1, 0)]), ch.STEP_PS, str(KIT_ROOT))
        assert "vside_gate n_gate 0 pwl(0n 1.2 0.02n 1.2 0.07n 0)" in deck
        assert "stop when" not in deck


def test_prelude_that_misses_its_side_level_fails():
    for prelude in ((("GATE", 0), ("GATE", 0)), (("GATE", 1),)):
        with pytest.raises(ch.CharacteriseError, match="GATE is already at"):
            ch.waveforms(ch.Group("GATE", "Q", (("D", 1),), True, True, "GATE", prelude), 0.07, 0.004, 1.2)
    group = ch.Group("GATE", "Q", (("D", 1),), True, True, "GATE", (("GATE", 0), ("D", 1), ("D", 0)))
    with pytest.raises(ch.CharacteriseError, match="leaves D off its side level"):
        ch.waveforms(group, 0.07, 0.004, 1.2)


@pytest.mark.parametrize("entry, message", [
    ({"latch": {}}, "needs latch"),
    ({"latch": {"enable": "G", "data_in": "D"}}, "latch pin G is not an input"),
    ({"inputs": ["D", "GATE", "R"]}, "are not the latch's"),
    ({"outputs": {"Q": "D & GATE"}}, "is not the stored value"),
    ({"outputs": {}}, "needs an output"),
])
def test_latch_row_that_no_latch_has_fails(entry, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.arc_groups(latch(**entry))


def test_inverted_latch_output_swaps_its_edges():
    cell = latch(outputs={"QN": "IQN"})
    groups, senses = ch.arc_groups(cell)
    opening = {dict(group.side)["D"]: group.output_rises for group in groups
               if group.pin == "GATE" and group.input_rises}
    assert opening == {1: False, 0: True}
    assert senses[("D", "QN")] == "negative_unate"
    assert ch.leakage_states(cell)[:3] == [(0, 0, 1), (0, 0, 0), (0, 1, 1)]


def test_latch_checks_are_setup_hold_and_pulse_of_each_data_edge():
    cell = latch()
    checks = ch.constraint_checks(cell, ch.arc_groups(cell)[0])
    found = {(check.kind, check.pin, check.related, check.data_rises, check.table) for check in checks}
    assert found == {
        ("setup_falling", "D", "GATE", True, "rise_constraint"), ("setup_falling", "D", "GATE", False, "fall_constraint"),
        ("hold_falling", "D", "GATE", True, "rise_constraint"), ("hold_falling", "D", "GATE", False, "fall_constraint"),
        ("min_pulse_width", "GATE", "GATE", True, "rise_constraint"),
        ("min_pulse_width", "GATE", "GATE", False, "rise_constraint"),
    }
    assert len({check.label for check in checks}) == 6


def test_latch_leakage_states_name_the_stored_value():
    cell = latch()
    assert ch.leakage_names(cell) == ["D", "GATE", "Q"]
    assert ch.leakage_states(cell) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    probes = [f"i(vvdd{number})" for number in range(6)]
    probes += [f"i(vin{number}_{pin})" for number in range(6) for pin in ("d", "gate")]
    currents = {probe: -1e-10 if probe.startswith("i(vvdd") else -1e-11 for probe in probes}
    states = ch.leakage_power(cell, TYPICAL, currents)
    assert [when for when, _ in states] == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q",
                                           "D&GATE&Q"]
    # inputs held high add their own current
    assert states[0][1] == pytest.approx(120.0) and states[5][1] == pytest.approx(120.0 + 2 * 12.0)


def test_latch_leakage_deck_sweeps_into_each_state():
    cell = latch()
    cell.netlist = LATCH_NETLIST
    deck, probes = ch.leakage_deck(cell, TYPICAL, str(KIT_ROOT))
    assert " op" not in deck and "dc vsweep 0 2" in deck
    # D&!GATE&!Q: GATE falls over the first unit with D at 0, then D rises over the second
    assert "b3_gate m3_gate 0 v = 1.2 + -1.2 * max(0, min(1, v(sweep) - 0))" in deck
    assert "b3_d m3_d 0 v = 0 + 1.2 * max(0, min(1, v(sweep) - 1))" in deck
    # D&GATE&Q: nothing moves
    assert "b5_gate m5_gate 0 v = 1.2\n" in deck and "b5_d m5_d 0 v = 1.2\n" in deck
    assert len(probes) == 18 and f'echo "{probes[-1]} = $&final17"' in deck


# latch setup, hold and pulse width

def test_pulse_has_its_width_between_the_50_percent_points():
    for width, slew in ((0.2, 0.07), (0.05, 0.35), (0.0, 0.07)):
        shape = ch.pulse(1.0, width, slew, 1.2)
        times = np.array(shape[::2])
        levels = np.array(shape[1::2])
        assert np.all(np.diff(times) > 0) and levels[0] == levels[-1] == 0.0
        fine = np.linspace(times[0], times[-1], 200001)
        high = fine[np.interp(fine, times, levels) >= 0.6]
        assert high[-1] - high[0] == pytest.approx(width, abs=1e-4)
        # a narrow pulse is a triangle at the given slope, short of VDD
        slope = np.max(np.abs(np.diff(levels) / np.diff(times)))
        assert slope == pytest.approx(1.2 * ch.RAMP_SHARE / slew)
        assert (levels.max() < 1.2) == (width < slew / ch.RAMP_SHARE)


def latch_checks():
    cell = latch()
    return cell, {(check.kind, check.data_rises): check for check in ch.constraint_checks(cell, ch.arc_groups(cell)[0])}


def test_latch_check_waveforms_place_the_edges_at_the_offset():
    _, checks = latch_checks()
    for offset in (-0.3, 0.0, 0.2):
        for rises in (True, False):
            old, new = (0.0, 1.2) if rises else (1.2, 0.0)
            data, clock, middle, end = ch.latch_check_waveforms(checks[("setup_falling", rises)], 0.07, 0.35,
                                                                offset, 1.2)
            assert (clock[1], clock[-1], data[1], data[-1]) == (1.2, 0.0, old, new)
            assert (clock[2] + clock[4]) / 2 - (data[2] + data[4]) / 2 == pytest.approx(offset)
            assert middle == pytest.approx((data[2] + data[4]) / 2)
            assert min(data[2], clock[2]) == pytest.approx(ch.LEAD_NS)
            assert end == pytest.approx(max(data[4], clock[4]) + ch.CONSTRAINT_TAIL_NS)

            data, clock, middle, end = ch.latch_check_waveforms(checks[("hold_falling", rises)], 0.07, 0.35,
                                                                offset, 1.2)
            assert (data[2] + data[4]) / 2 - (clock[2] + clock[4]) / 2 == pytest.approx(offset)
            assert min(data[2], clock[2]) == pytest.approx(ch.LEAD_NS)


def test_pulse_check_closes_moves_d_then_opens():
    _, checks = latch_checks()
    data, clock, middle, end = ch.latch_check_waveforms(checks[("min_pulse_width", True)], 0.03, 0.35, 0.1, 1.2)
    assert clock[:6] == ch.ramp(False, ch.PRELUDE_SLEW, 1.2)
    assert clock[4] < data[2] < data[4] < clock[6]
    assert clock[6:] == ch.pulse(2 * ch.prelude_period(ch.CONSTRAINT_LOAD), 0.1, 0.35, 1.2)
    assert end == pytest.approx(clock[-2] + ch.CONSTRAINT_TAIL_NS)
    assert (data[1], data[-1]) == (0.0, 1.2)


def test_last_crossing_takes_the_last():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.2, 0.4, 1.2])
    assert ch.last_crossing(time, values, 0.6, True) == pytest.approx(3.25)
    assert ch.last_crossing(time, values, 0.6, False) == pytest.approx(1.5)
    assert ch.last_crossing(time, values, 1.3, True) is None


def q_wave(points):
    times, levels = zip(*points)
    time = np.linspace(times[0], times[-1], 2001)
    return np.column_stack([time * 1e-9, np.interp(time, times, levels)])


def test_latch_point_measures_d_to_q_and_the_moves_of_q():
    _, checks = latch_checks()
    rising = q_wave([(0, 0.0), (0.2, 0.0), (0.3, 1.2), (1.0, 1.19)])
    point = ch.latch_point(checks[("setup_falling", True)], False, rising, 1.2, 0.1)
    assert point.delay == pytest.approx(0.15, abs=1e-3)
    assert point.disturbance == pytest.approx(1.2)
    assert point.final == pytest.approx(0.01) and point.sag == pytest.approx(0.01)

    # at the new rail, then back down by 0.18 V before it settles
    sagging = q_wave([(0, 0.0), (0.2, 0.0), (0.3, 1.2), (0.5, 1.02), (0.7, 1.2), (1.0, 1.2)])
    point = ch.latch_point(checks[("setup_falling", True)], False, sagging, 1.2, 0.1)
    assert point.delay == pytest.approx(0.15, abs=1e-3) and point.final == pytest.approx(0.0)
    assert point.sag == pytest.approx(0.18, abs=1e-3)

    # held at 1 with a dip, for a falling D whose hold is checked
    dip = q_wave([(0, 1.2), (0.2, 1.2), (0.3, 1.05), (0.4, 1.2), (1.0, 1.2)])
    point = ch.latch_point(checks[("hold_falling", False)], False, dip, 1.2, 0.1)
    assert np.isnan(point.delay)
    assert point.disturbance == pytest.approx(0.15, abs=1e-3)
    assert point.final == pytest.approx(1.2) and point.sag == pytest.approx(0.15, abs=1e-3)

    # an inverted output holds the other rail
    point = ch.latch_point(checks[("hold_falling", True)], True, dip, 1.2, 0.1)
    assert point.disturbance == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_setup_limit_is_10_percent_over_early_data(vdd):
    _, checks = latch_checks()
    setup = checks[("setup_falling", True)]
    assert ch.latch_works(setup, ch.LatchPoint(0.1099, 0.0, 0.0, 0.0), vdd, 0.1)
    assert not ch.latch_works(setup, ch.LatchPoint(0.1101, 0.0, 0.0, 0.0), vdd, 0.1)
    assert not ch.latch_works(setup, ch.LatchPoint(np.nan, 0.0, 0.0, 0.0), vdd, 0.1)
    # quick, but Q sags back from its new rail before it settles, or does not end there
    assert ch.latch_works(setup, ch.LatchPoint(0.1, 0.0, 0.0, 0.0999 * vdd), vdd, 0.1)
    assert not ch.latch_works(setup, ch.LatchPoint(0.1, 0.0, 0.0, 0.1001 * vdd), vdd, 0.1)
    assert ch.latch_works(setup, ch.LatchPoint(0.1, 0.0, 0.0999 * vdd, 0.0), vdd, 0.1)
    assert not ch.latch_works(setup, ch.LatchPoint(0.1, 0.0, 0.1001 * vdd, 0.0), vdd, 0.1)
    with pytest.raises(ch.CharacteriseError, match="early data"):
        ch.latch_works(setup, ch.LatchPoint(0.1, 0.0, 0.0, 0.0), vdd)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_hold_and_pulse_limits_are_10_percent_of_vdd(vdd):
    _, checks = latch_checks()
    hold = checks[("hold_falling", False)]
    assert ch.latch_works(hold, ch.LatchPoint(np.nan, 0.0999 * vdd, vdd, vdd), vdd)
    assert not ch.latch_works(hold, ch.LatchPoint(np.nan, 0.1001 * vdd, vdd, vdd), vdd)
    width = checks[("min_pulse_width", True)]
    assert ch.latch_works(width, ch.LatchPoint(0.05, vdd, 0.0, 0.0999 * vdd), vdd)
    assert not ch.latch_works(width, ch.LatchPoint(0.05, vdd, 0.0, 0.1001 * vdd), vdd)
    assert ch.latch_works(width, ch.LatchPoint(0.05, vdd, 0.0999 * vdd, 0.0), vdd)
    assert not ch.latch_works(width, ch.LatchPoint(0.05, vdd, 0.1001 * vdd, 0.0), vdd)
    with pytest.raises(ch.CharacteriseError, match="unknown"):
        ch.latch_works(ch.Check("recovery_rising", "D", "GATE", "Q", ()), ch.LatchPoint(0.05, 0.0, 0.0, 0.0), vdd)


def fake_latch_runs(delay, disturbance, off, calls):
    def run(cell, corner, check, points, offsets, folder, pdk_root, init, step_ps=ch.STEP_PS):
        calls.append((Path(folder).name, np.array(offsets)))
        return [ch.LatchPoint(delay(offset), disturbance(offset), off(offset), off(offset))
                for offset in offsets]
    return run


def test_latch_bisection_finds_the_push_out_limit(monkeypatch):
    cell, checks = latch_checks()
    calls = []
    # D to Q grows as D comes later than 0.0613 ns before GATE falls, and Q is lost past 0.02
    delay = lambda offset: 0.08 if offset >= 0.0613 else (0.08 + (0.0613 - offset) * 2 if offset > 0.02 else np.nan)
    monkeypatch.setattr(ch, "run_latch_check", fake_latch_runs(delay, lambda offset: 1.2, lambda offset: 0.0, calls))
    found, short = ch.latch_limits(cell, TYPICAL, checks[("setup_falling", True)], [(0.07, 0.07)], "run", "", "")
    assert calls[0][0] == "early" and calls[0][1][0] == ch.CONSTRAINT_RANGE_NS[1]
    assert len(calls) == 1 + 2 + ch.CONSTRAINT_STEPS
    # 10 % of 80 ps is 8 ps, 4 ps of offset at this slope
    assert found[0] == pytest.approx(0.0613 - 0.004, abs=0.001) and found[0] - short[0] == pytest.approx(0.001)


def test_pulse_bisection_runs_over_its_own_range(monkeypatch):
    cell, checks = latch_checks()
    calls = []
    off = lambda width: 0.0 if width >= 0.0471 else 1.2
    monkeypatch.setattr(ch, "run_latch_check", fake_latch_runs(lambda width: 0.05, lambda width: 1.2, off, calls))
    found, short = ch.latch_limits(cell, TYPICAL, checks[("min_pulse_width", True)], [(0.03, 0.07)], "run", "", "")
    assert len(calls) == 2 + ch.PULSE_STEPS
    assert {tuple(offsets) for _, offsets in calls[:2]} == {(ch.PULSE_RANGE_NS[0],), (ch.PULSE_RANGE_NS[1],)}
    assert short[0] < 0.0471 <= found[0] and found[0] - short[0] == pytest.approx(0.001)


@pytest.mark.parametrize("kind, limit", [("hold_falling", -2.049), ("hold_falling", 2.0481),
                                         ("min_pulse_width", -0.001), ("min_pulse_width", 2.0481)])
def test_latch_bisection_that_does_not_bracket_fails(monkeypatch, kind, limit):
    cell, checks = latch_checks()
    disturbance = lambda offset: 0.0 if offset >= limit else 1.2
    monkeypatch.setattr(ch, "run_latch_check", fake_latch_runs(lambda offset: 0.05, disturbance, disturbance, []))
    with pytest.raises(ch.CharacteriseError, match="does not bracket the answer at point 0"):
        ch.latch_limits(cell, TYPICAL, checks[(kind, False)], [(0.07, 0.07)], "run", "", "")


def test_setup_without_early_capture_fails(monkeypatch):
    cell, checks = latch_checks()
    runs = fake_latch_runs(lambda offset: np.nan, lambda offset: 0.0, lambda offset: 1.2, [])
    monkeypatch.setattr(ch, "run_latch_check", runs)
    with pytest.raises(ch.CharacteriseError, match="Q does not take it at point 0, 1"):
        ch.latch_limits(cell, TYPICAL, checks[("setup_falling", False)], [(0.07, 0.07)] * 2, "run", "", "")


def test_missing_or_garbled_latch_waveform_fails(tmp_path, monkeypatch):
    cell, checks = latch_checks()
    cell.netlist = LATCH_NETLIST
    check = checks[("hold_falling", True)]
    monkeypatch.setattr(ch, "run_ngspice", lambda folder, deck, init: "")
    with pytest.raises(ch.CharacteriseError, match="check0.txt: ngspice wrote no data"):
        ch.run_latch_check(cell, TYPICAL, check, [(0.07, 0.07)], [0.0], tmp_path, str(KIT_ROOT), "")
    write_rows(tmp_path / "check0.txt", " time v(n_q)", ["0 0", "1e-11 0.1", "2e-11 0.x"])
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.run_latch_check(cell, TYPICAL, check, [(0.07, 0.07)], [0.0], tmp_path, str(KIT_ROOT), "")


def test_latch_bisection_that_does_not_bracket_stops_the_cell(tmp_path, monkeypatch):
    cell = latch()
    cell.netlist = LATCH_NETLIST
    cell.area = 8.16 * 3.36
    # every setup and hold works from the lowest offset, so no limit is found
    monkeypatch.setattr(ch, "run_ngspice", lambda folder, deck, init: "")
    monkeypatch.setattr(ch, "run_latch_check",
                        fake_latch_runs(lambda offset: 0.05, lambda offset: 0.0, lambda offset: 0.0, []))
    results, errors = ch.characterise([cell], TYPICAL, tmp_path, 2, str(KIT_ROOT), report=lambda line: None)
    assert results == []
    assert "does not bracket" in errors["aglay_dlat_1"]


def latch_outcomes(cell, groups, tmp_path):
    outcomes = domino_outcomes(cell, groups, tmp_path)
    probes = [f"i(vvdd{number})" for number in range(6)]
    probes += [f"i(vin{number}_{pin})" for number in range(6) for pin in ("d", "gate")]
    outcomes[-1] = ("leakage", None, tmp_path / "leakage", probes, "\n".join(f"{probe} = -1e-11" for probe in probes))
    return outcomes


def fake_latch_edges(group_edges):
    def measure(cell, corner, group, folder, points):
        if group.output_rises is None:
            return {point: ch.Edge(np.nan, np.nan, np.nan, 0.0047) for point in points}
        delay = {"GATE": 0.06, "D": 0.07}[group.pin] + (0.01 if group.output_rises else 0.0)
        return {point: ch.Edge(delay, 0.02, 0.009, 0.005) for point in points}
    return measure


@pytest.mark.parametrize("order", [1, -1])
def test_latch_cell_writes_its_arcs_checks_and_latch(tmp_path, monkeypatch, order):
    cell = latch()
    groups, senses = ch.arc_groups(cell)
    monkeypatch.setattr(ch, "measure_files", fake_latch_edges([]))
    checks = ch.constraint_checks(cell, groups)
    tables = {}
    for check in checks:
        if check.kind == "min_pulse_width":
            # the two written values need unequal pulses, the wider one taken either way
            widths = [np.array([0.047, 0.089, 0.165, 0.147]), np.array([0.044, 0.095, 0.128, 0.121])]
            tables[check] = widths[check.data_rises] if order == 1 else widths[not check.data_rises]
        else:
            tables[check] = np.full((4, 4), 0.06 if check.kind == "setup_falling" else -0.04) + 0.01 * check.data_rises
    result, lines, failures = ch.finish_cell(cell, TYPICAL, groups, senses, latch_outcomes(cell, groups, tmp_path),
                                             tables)
    assert failures == [] and result.latch == ("GATE", "D")
    pins = {pin.name: pin for pin in result.pins}
    assert pins["GATE"].clock and not pins["D"].clock
    timings = {timing.related_pin: timing for timing in pins["Q"].timings}
    assert (timings["GATE"].timing_type, timings["GATE"].sense) == ("rising_edge", "non_unate")
    assert (timings["D"].timing_type, timings["D"].sense) == ("combinational", "positive_unate")
    assert timings["GATE"].cell_rise.values[0][0] == pytest.approx(0.07)
    assert timings["GATE"].cell_fall.values[0][0] == pytest.approx(0.06)
    assert pins["GATE"].rise_capacitance == pytest.approx(0.005)
    assert pins["GATE"].fall_capacitance == pytest.approx(0.0047)
    # the mean over every point measured, 49 open and 7 closed
    assert pins["D"].rise_capacitance == pytest.approx((49 * 0.005 + 7 * 0.0047) / 56)

    constraints = {(constraint.timing_type, constraint.related_pin): constraint for constraint in pins["D"].constraints}
    assert set(constraints) == {("setup_falling", "GATE"), ("hold_falling", "GATE")}
    assert constraints[("setup_falling", "GATE")].rise_constraint.values[0][0] == pytest.approx(0.07)
    assert constraints[("setup_falling", "GATE")].fall_constraint.values[3][3] == pytest.approx(0.06)
    assert constraints[("hold_falling", "GATE")].rise_constraint.values[2][1] == pytest.approx(-0.03)
    width, = pins["GATE"].constraints
    assert (width.timing_type, width.related_pin, width.fall_constraint) == ("min_pulse_width", "GATE", None)
    assert width.rise_constraint.values == [pytest.approx([0.047, 0.095, 0.165, 0.147])]
    assert [when for when, _ in result.leakage][0] == "!D&!GATE&!Q"


# setup, hold and pulse width of the schematic latch at the slow corner

PULSE_POINT = (ch.PRELUDE_SLEW, 0.07)


def schematic_latch(folder):
    source = cdl.read(LATCH_NETLIST)
    lines = [f".subckt {source.name} {' '.join(source.ports)}"]
    lines += [f"x{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
              f"w={device.w:g}u l={device.l:g}u" for device in source.devices]
    netlist = Path(folder) / "aglay_dlat_1.spice"
    netlist.write_text("\n".join(lines + [".ends"]) + "\n", encoding="utf-8")
    cell = latch()
    cell.netlist = netlist
    cell.ports = list(source.ports)
    return cell


@pytest.fixture(scope="module")
def latch_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    cell = schematic_latch(folder)
    init = ch.spiceinit(str(KIT_ROOT))
    checks = {(check.kind, check.data_rises): check for check in ch.constraint_checks(cell, ch.arc_groups(cell)[0])}
    point = {key: PULSE_POINT if key[0] == "min_pulse_width" else CHECK_POINT for key in checks}
    runs = []

    def measured(key, offsets):
        runs.append(key)
        return ch.run_latch_check(cell, SLOW, checks[key], [point[key]] * len(offsets), offsets,
                                  folder / f"run{len(runs)}", str(KIT_ROOT), init)

    limits = {key: ch.latch_limits(cell, SLOW, check, [point[key]], folder / check.label, str(KIT_ROOT), init)
              for key, check in checks.items()}
    early = {rises: measured(("setup_falling", rises), [ch.CONSTRAINT_RANGE_NS[1]])[0].delay for rises in (True, False)}
    return checks, measured, limits, early


@pytest.mark.parametrize("key", [("setup_falling", True), ("setup_falling", False), ("hold_falling", True),
                                 ("hold_falling", False), ("min_pulse_width", True), ("min_pulse_width", False)])
def test_latch_edge_just_past_each_limit_fails(latch_bench, key):
    checks, measured, limits, early = latch_bench
    found, short = (values[0] for values in limits[key])
    assert found - short == pytest.approx(0.001)
    at, past = measured(key, [found, short])
    reference = early[key[1]] if key[0] == "setup_falling" else None
    print(f"{checks[key].label}: {found * 1e3:.0f} ps; D to Q {at.delay * 1e3:.1f} and {past.delay * 1e3:.1f} ps, "
          f"Q moves {at.disturbance * 1e3:.0f} and {past.disturbance * 1e3:.0f} mV off its old rail and "
          f"sags {at.sag * 1e3:.0f} and {past.sag * 1e3:.0f} mV, ends {at.final * 1e3:.0f} and {past.final * 1e3:.0f} mV "
          f"off its new rail, there and 1 ps short")
    assert ch.latch_works(checks[key], at, SLOW.vdd, reference)
    assert not ch.latch_works(checks[key], past, SLOW.vdd, reference)


@pytest.mark.parametrize("rises", [True, False])
def test_stored_value_alone_passes_a_late_setup(latch_bench, rises):
    # the latest D edge that still ends stored fails the setup: a falling D by its push-out, and a
    # rising one because Q switches before GATE closes and then sags while the loop sits near VDD/2
    checks, measured, limits, early = latch_bench
    key = ("setup_falling", rises)
    stored = ch.bisect(lambda offsets: [point.final < ch.GLITCH_SHARE * SLOW.vdd for point in measured(key, offsets)],
                       1)[0]
    point, = measured(key, list(stored))
    print(f"{checks[key].label}: stored from {stored[0] * 1e3:.0f} ps, where D to Q is {point.delay * 1e3:.0f} ps "
          f"against {early[rises] * 1e3:.0f} ps early and Q sags {point.sag * 1e3:.0f} mV; the limit is "
          f"{limits[key][0][0] * 1e3:.0f} ps")
    assert stored[0] < limits[key][0][0]
    assert not ch.latch_works(checks[key], point, SLOW.vdd, early[rises])


def test_energy_runs_until_the_inner_nodes_settle(tmp_path):
    # D to Q of the open latch, as a static arc: Q settles before the feedback node does, and a run
    # stopped on Q alone left 17 % of the energy out
    cell = schematic_latch(tmp_path)
    cell.kind = "static"
    cell.outputs = {"Q": "D & GATE"}
    group = next(group for group in ch.arc_groups(cell)[0] if group.pin == "D" and group.input_rises)
    init = ch.spiceinit(str(KIT_ROOT))
    points = ch.indexed([(0, 0)])
    deck, files = ch.timing_deck(cell, TYPICAL, group, points, ch.STEP_PS, str(KIT_ROOT))
    ch.run_ngspice(tmp_path / "stopped", deck, init)
    stopped = ch.measure_files(cell, TYPICAL, group, tmp_path / "stopped", files)[(0, 0)]
    whole = "\n".join(line for line in deck.splitlines() if not line.startswith("stop when")) + "\n"
    ch.run_ngspice(tmp_path / "whole", whole, init)
    full = ch.measure_files(cell, TYPICAL, group, tmp_path / "whole", files)[(0, 0)]
    print(f"D to Q rise energy {stopped.energy * 1e3:.3f} fJ stopped, {full.energy * 1e3:.3f} fJ over the whole run")
    assert stopped.energy == pytest.approx(full.energy, rel=ch.STEP_TOLERANCE)
