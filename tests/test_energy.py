import os
import re
from pathlib import Path

import pytest

from aglay import characterise as ch
from aglay import energy

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
NETLIST = CASES / "energy_inv.spice"
LIBERTY = CASES / "energy_inv.lib"
SWAPPED = CASES / "energy_inv_swapped.lib"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# the case's figures: Y carries 0.04 + 0.08 + 0.16 fF, X0 is 1.09 by 0.13 um
OUTPUT_FF = 0.28
GATE_FF = energy.GATE_FF_PER_UM2["sg13_lv_pmos"] * 1.09 * 0.13
HAND_FJ = 1.2 ** 2 * (OUTPUT_FF + 2 * GATE_FF)
FALL_FJ = -0.6


def written(tmp_path, source, old, new, name=None):
    text = source.read_text(encoding="utf-8")
    assert text.count(old) == 1, old
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path


def with_rise(tmp_path, rise_fj):
    return written(tmp_path, LIBERTY, '"0.00356,', f'"{rise_fj * 1e-3:.9g},')


def result(difference_fj):
    return energy.Result(cell="aglay_inv_1", slew=0.01, load=0.0005, vdd=1.2,
                         rise=(FALL_FJ + difference_fj) * 1e-15, fall=FALL_FJ * 1e-15,
                         output_farads=OUTPUT_FF * 1e-15, output_count=3,
                         gate_farads=GATE_FF * 1e-15, gates=[])


# figures of the case

def test_case_figures():
    found = energy.check(LIBERTY, NETLIST)
    assert found.rise == pytest.approx(3.56e-15)
    assert found.fall == pytest.approx(-0.6e-15)
    assert found.output_farads == pytest.approx(OUTPUT_FF * 1e-15)
    assert found.output_count == 3
    assert found.gate_farads == pytest.approx(GATE_FF * 1e-15)
    assert found.hand == pytest.approx(HAND_FJ * 1e-15)
    assert found.passed


def test_command_prints_its_figures(capsys):
    assert energy.main(["--liberty", str(LIBERTY), "--netlist", str(NETLIST)]) == 0
    printed = capsys.readouterr().out
    for figure in ("3.560 fJ", "-0.600 fJ", "4.160 fJ", "0.280 fF", f"{GATE_FF:.3f} fF", f"{HAND_FJ:.3f} fJ"):
        assert figure in printed
    assert printed.rstrip().endswith("energy aglay_inv_1: pass")


def test_point_is_read_by_its_index_values():
    found = energy.check(LIBERTY, NETLIST, point=(0.03, 0.0015))
    assert found.rise == pytest.approx(3.5e-15)
    assert found.fall == pytest.approx(-0.69e-15)


# limits

@pytest.mark.parametrize("share, passes", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_limit_on_each_side(share, passes):
    assert result(share * HAND_FJ).passed is passes


@pytest.mark.parametrize("share, status", [(1.299, 0), (1.301, 1), (0.701, 0), (0.699, 1)])
def test_command_limit_on_each_side(tmp_path, capsys, share, status):
    path = with_rise(tmp_path, FALL_FJ + share * HAND_FJ)
    assert energy.main(["--liberty", str(path), "--netlist", str(NETLIST)]) == status
    assert capsys.readouterr().out.rstrip().endswith("pass" if status == 0 else "FAIL")


def test_swapped_edges_fail(capsys):
    found = energy.check(SWAPPED, NETLIST)
    assert found.difference == pytest.approx(-4.16e-15)
    assert not found.passed
    assert energy.main(["--liberty", str(SWAPPED), "--netlist", str(NETLIST)]) == 1
    assert "FAIL" in capsys.readouterr().out


# netlist

def test_output_capacitance_counts_either_terminal():
    capacitors = [energy.Capacitor("c1", "Y", "VSS", 1e-16), energy.Capacitor("c2", "VDD", "Y", 2e-16),
                  energy.Capacitor("c3", "A", "VSS", 4e-16), energy.Capacitor("c4", "Y", "Y", 8e-16)]
    farads, count = energy.output_capacitance(capacitors, "Y")
    assert farads == pytest.approx(3e-16)
    assert count == 2


def test_fingers_and_multipliers_add_up(tmp_path):
    path = written(tmp_path, NETLIST, "X0 VDD A Y VDD sg13_lv_pmos",
                   "X2 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=2 pre_layout=0\nX0 VDD A Y VDD sg13_lv_pmos")
    found = energy.check(LIBERTY, path)
    area = 1.09 * 0.13 + 2 * 0.5 * 0.13
    assert found.gate_farads == pytest.approx(energy.GATE_FF_PER_UM2["sg13_lv_pmos"] * area * 1e-15)


@pytest.mark.parametrize("value, farads", [("1e-16", 1e-16), ("0.1f", 1e-16), ("2.86u", 2.86e-6),
                                           ("0.3706p", 0.3706e-12), ("1meg", 1e6), (".5", 0.5)])
def test_spice_numbers(value, farads):
    assert energy.spice_number(value) == pytest.approx(farads)


@pytest.mark.parametrize("old, new, message", [
    ("w=1.09u", "w=1.09x", "not a number"),
    ("Cw4 VSS Y 1.6e-16", "Cw4 VSS Y 1.6e-1o", "not a number"),
    ("Cw4 VSS Y 1.6e-16", "Cw4 VSS Y", "two nodes and a value"),
    (".subckt aglay_inv_1", ".subckt aglay_inv_2", "no .subckt aglay_inv_1"),
    (".ends aglay_inv_1", "", "no .ends"),
    ("Cw5 VDD VSS 1.2e-16", "R0 Y Y1 10", "neither a device nor a capacitor"),
    ("X0 VDD A Y VDD", "X0 VDD B Y VDD", "no PMOS gate on A"),
    ("w=1.09u l=0.13u pre_layout=0", "w=1.09u pre_layout=0", "no l="),
    ("w=1.09u l=0.13u pre_layout=0", "w=1.09u l=0.15u pre_layout=0", "0.13 um only"),
    ("w=1.09u l=0.13u pre_layout=0", "w=1.09u l=0.13u", "pre_layout"),
    ("w=1.09u l=0.13u pre_layout=0", "w=1.09u l=0.13u pre_layout=1", "pre_layout"),
    ("sg13_lv_pmos", "sg13_hv_pmos", "no gate figure"),
    ("A Y VDD VSS\n", "A Z VDD VSS\n", "Y not a port"),
])
def test_garbled_netlist_fails(tmp_path, capsys, old, new, message):
    path = written(tmp_path, NETLIST, old, new)
    with pytest.raises(energy.EnergyError, match=re.escape(message)):
        energy.check(LIBERTY, path)
    assert energy.main(["--liberty", str(LIBERTY), "--netlist", str(path)]) == 1
    assert "error: energy aglay_inv_1" in capsys.readouterr().err


def test_netlist_without_capacitors_fails(tmp_path):
    text = "".join(line for line in NETLIST.read_text().splitlines(keepends=True) if not line.startswith("Cw"))
    path = tmp_path / "schematic.spice"
    path.write_text(text)
    with pytest.raises(energy.EnergyError, match="not an extraction"):
        energy.check(LIBERTY, path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert energy.main(["--liberty", str(LIBERTY), "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


# liberty

@pytest.mark.parametrize("old, new, message", [
    ("      }\n    }\n  }\n}", "      }\n    }\n  }\n", "unbalanced"),
    ("cell (aglay_inv_1)", "cell (aglay_inv_2)", "0 groups cell (aglay_inv_1)"),
    ("fall_power (energy_2x2)", "fall_energy (energy_2x2)", "0 groups fall_power"),
    ("fall_power (energy_2x2)", "fall_power ()", "no template named"),
    ("fall_power (energy_2x2)", "fall_power (energy_7x7)", "no power_lut_template"),
    ('related_pin : "A"', 'related_pin : "B"', "0 internal_power groups"),
    ('index_1 ("0.01, 0.03")', 'index_1 ("0.02, 0.03")', "not a table point"),
    ('"-0.0006, -0.00053", ', "", "rows do not match"),
    ('"-0.0006, -0.00053"', '"-0.0006, x"', "not a list of numbers"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "units"),
    ("nom_voltage : 1.2", "nom_voltage : 1.08", "1.2 V and 25 C only"),
    ("nom_temperature : 25;\n", "", "no nominal voltage and temperature"),
    ("variable_1 : input_transition_time", "variable_1 : total_output_net_capacitance", "template variables"),
])
def test_garbled_liberty_fails(tmp_path, capsys, old, new, message):
    path = written(tmp_path, LIBERTY, old, new)
    with pytest.raises(energy.EnergyError, match=re.escape(message)):
        energy.check(path, NETLIST)
    assert energy.main(["--liberty", str(path), "--netlist", str(NETLIST)]) == 1
    assert "error: energy aglay_inv_1" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    assert energy.main(["--liberty", str(tmp_path / "absent.lib"), "--netlist", str(NETLIST)]) == 1
    assert "cannot read" in capsys.readouterr().err


# the stated gate figure against the kit's model

GATE_DECK = """* sg13_lv_pmos gate charge over a full swing
.lib {models} mos_tt
.temp 25
vvdd vdd 0 1.2
vg g 0 pwl(0 1.2 0.1n 1.2 1.1n 0)
xp vdd g vdd vdd sg13_lv_pmos w=1.09u l=0.13u pre_layout={pre_layout}
.control
tran 1p 1.2n
meas tran charge integ i(vg) from=0 to=1.2n
quit
.endc
.end
"""


@pytest.mark.parametrize("pre_layout, figure", [(0, energy.GATE_FF_PER_UM2["sg13_lv_pmos"]), (1, 10.98)])
def test_gate_figure_matches_the_kits_model(tmp_path, pre_layout, figure):
    models = KIT_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    deck = GATE_DECK.format(models=models, pre_layout=pre_layout)
    log = ch.run_ngspice(tmp_path / "gate", deck, ch.spiceinit(KIT_ROOT))
    found = re.findall(r"^charge\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, log[-2000:]
    per_area = float(found[0]) / 1.2 / (1.09 * 0.13) * 1e15
    print(f"pre_layout={pre_layout}: {per_area:.3f} fF/um2")
    assert per_area == pytest.approx(figure, rel=0.01)


# point of the kit comparison

def test_steady_point_within_the_step():
    table = [[1.0, 1.049, 3.0], [1.049, 2.0, 5.0], [4.0, 6.0, 9.0]]
    assert energy.steady_point(table) == ((0, 0), pytest.approx(0.049))


def test_steady_point_just_past_the_step_fails():
    table = [[1.0, 1.051, 3.0], [1.051, 2.0, 5.0], [4.0, 6.0, 9.0]]
    with pytest.raises(energy.EnergyError, match="within 5%"):
        energy.steady_point(table)


def test_steady_point_takes_the_least_step_in_either_order():
    first = [[1.0, 1.04, 1.5], [1.04, 1.06, 1.0], [2.0, 1.02, 1.0]]
    steps = {point: energy.largest_step(first, *point) for point in ((0, 0), (2, 2))}
    assert steps[(0, 0)] == pytest.approx(0.04) and steps[(2, 2)] == pytest.approx(0.02)
    assert energy.steady_point(first)[0] == (2, 2)
    mirrored = [row[::-1] for row in first[::-1]]
    assert energy.steady_point(mirrored)[0] == (0, 0)


@pytest.mark.parametrize("table", [[], [[]], [[1.0, 1.0], [1.0]], [[0.0, 0.0], [0.0, 0.0]], [[-1.0, -1.0]]])
def test_steady_point_of_a_garbled_table_fails(table):
    with pytest.raises(energy.EnergyError):
        energy.steady_point(table)


# build

def test_views_stage_runs_the_check_after_characterisation(dry_run):
    lines = dry_run("views")
    typical = next(k for k, line in enumerate(lines) if "aglay.characterise --corner typ_1p20V_25C" in line)
    check = next(k for k, line in enumerate(lines) if "-m aglay.energy" in line)
    assert typical < check
    assert "--liberty build/lib/aglay_typ_1p20V_25C.lib --netlist build/extracted/aglay_inv_1.spice" in lines[check]
    stage = next(line for line in (ROOT / "Makefile").read_text().splitlines()
                 if "first-release cells and views" in line)
    assert re.search(r"\$\(MAKE\) --no-print-directory views\)$", stage)
