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
    groups, _ = ch.arc_groups(domino())
    checks = {(check.kind, check.pin, check.related, check.side) for check in ch.constraint_checks(groups)}
    assert checks == {
        ("setup_rising", "A", "CLK", (("B", 1),)), ("hold_falling", "A", "CLK", (("B", 1),)),
        ("setup_rising", "B", "CLK", (("A", 1),)), ("hold_falling", "B", "CLK", (("A", 1),)),
    }
    assert ch.constraint_checks(ch.arc_groups(spec("nand", ("A", "B"), {"Y": "!(A&B)"}))[0]) == []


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
    check = ch.constraint_checks(ch.arc_groups(cell)[0])[0]
    monkeypatch.setattr(ch, "run_ngspice", lambda folder, deck, init: "peak0 = 0.01\nlast0 = 0.0\npeak1 = 0.01\n")
    with pytest.raises(ch.CharacteriseError, match=r"missing measure last1"):
        ch.constraint_limits(cell, TYPICAL, check, [(0.01, 0.01), (0.07, 0.07)], tmp_path, str(KIT_ROOT), "")


def test_garbled_peak_stops_the_bisection(tmp_path, monkeypatch):
    cell = domino()
    cell.netlist = DOMINO_NETLIST
    check = ch.constraint_checks(ch.arc_groups(cell)[0])[0]
    monkeypatch.setattr(ch, "run_ngspice", lambda folder, deck, init: "peak0 = 0.0l\nlast0 = 0.0\n")
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.constraint_limits(cell, TYPICAL, check, [(0.01, 0.01)], tmp_path, str(KIT_ROOT), "")


def test_check_waveforms_place_the_edges_at_the_offset():
    groups, _ = ch.arc_groups(domino())
    setup, hold = ch.constraint_checks(groups)[:2]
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
    checks = {check: setup if check.kind == "setup_rising" else hold for check in ch.constraint_checks(groups)}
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
    checks = {check.kind: check for check in ch.constraint_checks(ch.arc_groups(cell)[0]) if check.pin == "A"}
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
