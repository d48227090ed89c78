import itertools
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from aglay import cdl
from aglay import characterise as ch

SYNTH = Path(__file__).parent / "cases" / "synth"
FAULTS = Path(__file__).parent / "faults"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNER = ch.CORNERS["typ_1p20V_25C"]

# one slot a vector: inputs switch at its start, outputs are sampled near its end
SLOT_NS = 0.5
EDGE_NS = 0.03
SAMPLE_NS = 0.45
MAX_STEP_PS = 5
LOAD_FF = 5
LOW = 0.1
HIGH = 0.9


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Slot:
    drive: dict
    expect: dict
    phase: str


@dataclass
class Bench:
    cell: str
    inputs: tuple
    outputs: tuple
    slots: list
    aux: tuple = ()
    extra: list = field(default_factory=list)


def node(name, output=False):
    return f"{'out' if output else 'in'}_{name.lower()}"


def sample_name(number, output):
    return f"s{number}_{output.lower()}"


def sequence(start, steps, model):
    """Slots from a starting drive and (changes, phase) steps; model(state, drive) gives (state, expected)."""
    drive = dict(start)
    state = None
    slots = []
    for changes, phase in steps:
        drive = {**drive, **changes}
        state, expect = model(state, drive)
        slots.append(Slot(dict(drive), expect, phase))
    return slots


# benches

def mux_bench():
    slots = []
    for select, low, high in itertools.product((0, 1), repeat=3):
        drive = {"S": select, "A0": low, "A1": high}
        slots.append(Slot(drive, {"X": high if select else low}, f"S={select}"))
    return Bench("synth_mux2_tg", ("A0", "A1", "S"), ("X",), slots)


def latch_bench():
    def model(state, drive):
        state = drive["D"] if drive["GATE"] else state
        return state, {} if state is None else {"Q": state}

    steps = [
        ({"GATE": 1, "D": 0}, "transparent"),
        ({"D": 1}, "transparent"),
        ({"D": 0}, "transparent"),
        ({"D": 1}, "transparent"),
        ({"GATE": 0}, "hold"),
        ({"D": 0}, "hold"),
        ({"D": 1}, "hold"),
        ({"D": 0}, "hold"),
        ({"GATE": 1}, "transparent"),
        ({"GATE": 0}, "hold"),
        ({"D": 1}, "hold"),
        ({"D": 0}, "hold"),
        ({"D": 1}, "hold"),
        ({"GATE": 1}, "transparent"),
    ]
    return Bench("synth_dlat", ("D", "GATE"), ("Q",), sequence({"GATE": 0, "D": 0}, steps, model))


def flop_bench():
    def model(state, drive):
        clock, before = state or (drive["CLK"], None)
        stored = drive["D"] if drive["CLK"] and not clock else before
        return (drive["CLK"], stored), {} if stored is None else {"Q": stored, "Q_N": 1 - stored}

    steps = [
        ({}, "start"),
        ({"CLK": 1}, "rise"),
        ({"CLK": 0}, "fall"),
        ({"D": 1}, "low"),
        ({"D": 0}, "low"),
        ({"D": 1}, "low"),
        ({"CLK": 1}, "rise"),
        ({"D": 0}, "high"),
        ({"CLK": 0}, "fall"),
        ({"D": 1}, "low"),
        ({"D": 0}, "low"),
        ({"CLK": 1}, "rise"),
        ({"D": 1}, "high"),
        ({"D": 0}, "high"),
        ({"D": 1}, "high"),
        ({"CLK": 0}, "fall"),
        ({"CLK": 1}, "rise"),
        ({"CLK": 0}, "fall"),
    ]
    return Bench("synth_dff", ("CLK", "D"), ("Q", "Q_N"), sequence({"CLK": 0, "D": 0}, steps, model))


def domino_bench(cell, inputs, function):
    # every combination is set while CLK is 0, then evaluated
    steps = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        steps.append(({"CLK": 0}, "precharge"))
        steps.append((dict(zip(inputs, levels)), "precharge"))
        steps.append(({"CLK": 1}, "evaluate"))

    def model(state, drive):
        return None, {"Y": function(*(drive[pin] for pin in inputs)) if drive["CLK"] else 0}

    start = {"CLK": 0, **{pin: 0 for pin in inputs}}
    return Bench(cell, ("CLK", *inputs), ("Y",), sequence(start, steps, model))


def clocked_inverter_bench():
    # while TE_B is 1 an ideal switch presets Z to LEVEL and then opens, so a driver left on
    # in the disabled state pulls Z away from the preset level
    def model(state, drive):
        if drive["FORCE"]:
            return drive["LEVEL"], {}
        state = 1 - drive["A"] if not drive["TE_B"] else state
        return state, {"Z": state}

    steps = [
        ({}, "enabled"),
        ({"A": 1}, "enabled"),
        ({"A": 0}, "enabled"),
        ({"TE_B": 1}, "disabled"),
        ({"A": 1}, "disabled"),
        ({"LEVEL": 0, "FORCE": 1}, "preset"),
        ({"A": 0}, "preset"),
        ({"FORCE": 0}, "disabled"),
        ({"A": 1}, "disabled"),
        ({"A": 0}, "disabled"),
        ({"LEVEL": 1, "FORCE": 1}, "preset"),
        ({"A": 1}, "preset"),
        ({"FORCE": 0}, "disabled"),
        ({"A": 0}, "disabled"),
        ({"A": 1}, "disabled"),
        ({"TE_B": 0}, "enabled"),
        ({"A": 0}, "enabled"),
    ]
    start = {"A": 0, "TE_B": 0, "FORCE": 0, "LEVEL": 0}
    extra = [f"spreset {node('Z', True)} {node('LEVEL')} {node('FORCE')} 0 preset",
             f".model preset sw vt={CORNER.vdd / 2:g} vh=0.1 ron=100 roff=1e13"]
    return Bench("synth_clkinv", ("A", "TE_B"), ("Z",), sequence(start, steps, model),
                 aux=("FORCE", "LEVEL"), extra=extra)


BENCHES = {
    "synth_mux2_tg": mux_bench,
    "synth_dlat": latch_bench,
    "synth_dff": flop_bench,
    "synth_dand2": lambda: domino_bench("synth_dand2", ("A", "B"), lambda a, b: a & b),
    "synth_dor3": lambda: domino_bench("synth_dor3", ("A", "B", "C"), lambda a, b, c: a | b | c),
    "synth_clkinv": clocked_inverter_bench,
}

# each fault and the phases of exactly the samples that fail with it
FAULT_PHASES = {
    "synth_mux2_tg": ("synth_mux2_tg_select.patch", {"S=0", "S=1"}),
    "synth_dlat": ("synth_dlat_pass.patch", {"hold"}),
    "synth_dff": ("synth_dff_master.patch", {"high", "fall"}),
    "synth_dand2": ("synth_dand2_input.patch", {"evaluate"}),
    "synth_dor3": ("synth_dor3_foot.patch", {"precharge"}),
    "synth_clkinv": ("synth_clkinv_pullup.patch", {"disabled"}),
}


# deck

def cell_ports(netlist, bench):
    try:
        cell = cdl.read(netlist)
    except cdl.CdlError as error:
        raise BenchError(str(error)) from None
    if cell.name != bench.cell:
        raise BenchError(f"{netlist}: holds {cell.name}, not {bench.cell}")
    unlisted = [port for port in cell.ports if port not in cell.pininfo]
    if unlisted:
        raise BenchError(f"{netlist}: port {', '.join(unlisted)} has no PININFO direction")
    by_direction = {direction: sorted(port for port in cell.ports if cell.pininfo[port] == direction)
                    for direction in cdl.DIRECTIONS}
    wanted = {"I": sorted(bench.inputs), "O": sorted(bench.outputs), "B": ["VDD", "VSS"]}
    for direction, names in wanted.items():
        if by_direction[direction] != names:
            raise BenchError(f"{netlist}: {direction} ports {' '.join(by_direction[direction]) or 'none'}, "
                             f"bench expects {' '.join(names)}")
    return cell


def waveform(bench, name):
    level = bench.slots[0].drive[name]
    points = [0.0, level]
    for number, slot in enumerate(bench.slots):
        if slot.drive[name] != level:
            start = number * SLOT_NS
            points += [start, level, start + EDGE_NS, slot.drive[name]]
            level = slot.drive[name]
    return " ".join(f"{time:g}n {value * CORNER.vdd:g}" for time, value in zip(points[::2], points[1::2]))


def deck(bench, cell, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    lines = [f"* {bench.cell} function {CORNER.name}", f".lib {models} {CORNER.section}",
             f".temp {CORNER.temperature:g}"]
    lines += cdl.subckt(cell)
    lines.append(f"vvdd vdd 0 {CORNER.vdd:g}")
    for name in bench.inputs + bench.aux:
        lines.append(f"v{name.lower()} {node(name)} 0 pwl({waveform(bench, name)})")
    for name in bench.outputs:
        lines.append(f"c{name.lower()} {node(name, True)} 0 {LOAD_FF:g}f")
    nets = {**{pin: node(pin) for pin in bench.inputs}, **{pin: node(pin, True) for pin in bench.outputs},
            "VDD": "vdd", "VSS": "0"}
    lines.append(f"xdut {' '.join(nets[port] for port in cell.ports)} {cell.name}")
    lines += bench.extra
    lines += [".control", "set noaskquit", f"tran 1p {len(bench.slots) * SLOT_NS:g}n 0 {MAX_STEP_PS:g}p"]
    for number, slot in enumerate(bench.slots):
        for output in slot.expect:
            at = number * SLOT_NS + SAMPLE_NS
            lines.append(f"meas tran {sample_name(number, output)} find v({node(output, True)}) at={at:g}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def samples(bench):
    return [sample_name(number, output) for number, slot in enumerate(bench.slots) for output in slot.expect]


def simulate(bench, netlist, folder, pdk_root=KIT_ROOT):
    cell = cell_ports(netlist, bench)
    try:
        log = ch.run_ngspice(folder, deck(bench, cell, pdk_root), ch.spiceinit(pdk_root))
        return ch.read_prints(log, samples(bench))
    except (ch.CharacteriseError, OSError) as error:
        raise BenchError(f"{bench.cell}: {error}") from None


# judging

def level(volts, vdd):
    if volts <= LOW * vdd:
        return 0
    if volts >= HIGH * vdd:
        return 1
    return None


def judge(bench, values, vdd=CORNER.vdd):
    failures = []
    for number, slot in enumerate(bench.slots):
        for output, expected in slot.expect.items():
            name = sample_name(number, output)
            at = f"{bench.cell} slot {number} ({slot.phase}) {output}"
            if name not in values:
                failures.append((slot.phase, f"{at}: no sample {name}"))
            elif level(values[name], vdd) != expected:
                failures.append((slot.phase, f"{at} = {values[name]:.3f} V, expected {expected}"))
    return failures


def apply_fault(netlist, patch, folder):
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / netlist.name
    copy.write_text(netlist.read_text(encoding="utf-8"), encoding="utf-8")
    result = subprocess.run(["patch", "--batch", "--forward", "--silent", str(copy), str(patch)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{patch} does not apply: {result.stdout}{result.stderr}".strip())
    return copy


# judge tests

def one_sample(output="Q", expected=0):
    return Bench("cell", ("D",), (output,), [Slot({"D": expected}, {output: expected}, "hold")])


@pytest.mark.parametrize("volts, found", [
    (0.12, 0), (0.1201, None), (1.08, 1), (1.0799, None), (0.6, None), (0.0, 0), (1.2, 1),
])
def test_level_limits(volts, found):
    assert level(volts, 1.2) == found


@pytest.mark.parametrize("expected, volts, passes", [
    (0, 0.119, True), (0, 0.121, False), (1, 1.081, True), (1, 1.079, False),
    (1, 0.121, False), (0, 1.079, False), (0, 0.6, False), (1, 0.6, False), (0, float("nan"), False),
])
def test_judge_at_each_limit(expected, volts, passes):
    failures = judge(one_sample(expected=expected), {"s0_q": volts}, 1.2)
    assert (failures == []) == passes


def test_judge_missing_sample_fails():
    failures = judge(one_sample(), {"s1_q": 0.0}, 1.2)
    assert failures and "no sample s0_q" in failures[0][1]


def test_judge_names_the_phase():
    assert judge(one_sample(expected=1), {"s0_q": 0.0}, 1.2)[0][0] == "hold"


# bench construction

@pytest.mark.parametrize("name", BENCHES)
def test_bench_ports_match_the_netlist(name):
    bench = BENCHES[name]()
    cell = cell_ports(SYNTH / f"{name}.cdl", bench)
    assert set(cell.ports) == set(bench.inputs) | set(bench.outputs) | {"VDD", "VSS"}


def test_bench_with_a_missing_input_fails():
    bench = mux_bench()
    bench.inputs = ("A0", "S")
    with pytest.raises(BenchError, match="I ports A0 A1 S, bench expects A0 S"):
        cell_ports(SYNTH / "synth_mux2_tg.cdl", bench)


def test_netlist_without_pininfo_fails(tmp_path):
    netlist = tmp_path / "synth_mux2_tg.cdl"
    text = (SYNTH / "synth_mux2_tg.cdl").read_text(encoding="utf-8")
    netlist.write_text(text.replace("*.PININFO", "* PININFO"), encoding="utf-8")
    with pytest.raises(BenchError, match="no PININFO direction"):
        cell_ports(netlist, mux_bench())


def test_mux_vectors_cover_every_combination():
    slots = mux_bench().slots
    assert {tuple(slot.drive[pin] for pin in ("S", "A0", "A1")) for slot in slots} == \
        set(itertools.product((0, 1), repeat=3))


@pytest.mark.parametrize("name, count", [("synth_dand2", 4), ("synth_dor3", 8)])
def test_domino_inputs_change_only_in_precharge(name, count):
    slots = BENCHES[name]().slots
    evaluated = set()
    for before, after in zip(slots, slots[1:]):
        inputs = {pin: level for pin, level in after.drive.items() if pin != "CLK"}
        if inputs != {pin: level for pin, level in before.drive.items() if pin != "CLK"}:
            assert before.drive["CLK"] == 0 and after.drive["CLK"] == 0
        if after.drive["CLK"]:
            evaluated.add(tuple(inputs.values()))
    assert len(evaluated) == count


def test_flop_data_changes_in_both_clock_phases():
    slots = flop_bench().slots
    phases = {after.phase for before, after in zip(slots, slots[1:]) if before.drive["D"] != after.drive["D"]}
    assert {"high", "low"} <= phases
    captured = {slot.expect["Q"] for slot in slots if slot.phase == "rise"}
    assert captured == {0, 1}


def test_latch_holds_both_values_against_changing_data():
    slots = latch_bench().slots
    held = {after.expect["Q"] for before, after in zip(slots, slots[1:])
            if not before.drive["GATE"] and not after.drive["GATE"] and after.drive["D"] != before.drive["D"]
            and after.expect["Q"] != after.drive["D"]}
    assert held == {0, 1}


def test_disabled_inverter_holds_both_levels_against_its_drive():
    slots = clocked_inverter_bench().slots
    opposed = {slot.expect["Z"] for slot in slots if slot.phase == "disabled" and slot.expect["Z"] == slot.drive["A"]}
    assert opposed == {0, 1}


def test_waveform_switches_at_slot_starts():
    vdd = f"{CORNER.vdd:g}"
    fall = 4 * SLOT_NS
    assert waveform(latch_bench(), "GATE").startswith(f"0n {vdd} {fall:g}n {vdd} {fall + EDGE_NS:g}n 0 ")


# a bench that cannot run fails

def fake_ngspice(monkeypatch, stdout, returncode=0):
    def run(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")

    monkeypatch.setattr(ch.subprocess, "run", run)


def passing_log(bench):
    return "".join(f"{name} = 0.000000e+00\n" for name in samples(bench))


def test_log_with_every_sample_reads(tmp_path, monkeypatch):
    bench = mux_bench()
    fake_ngspice(monkeypatch, passing_log(bench))
    values = simulate(bench, SYNTH / "synth_mux2_tg.cdl", tmp_path / "run")
    assert set(values) == set(samples(bench))
    deck_text = (tmp_path / "run" / "deck.sp").read_text(encoding="utf-8")
    assert f" {CORNER.section}\n" in deck_text and ".temp 25\n" in deck_text and "vvdd vdd 0 1.2\n" in deck_text
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text(encoding="utf-8")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice"):
        simulate(mux_bench(), SYNTH / "synth_mux2_tg.cdl", tmp_path / "run")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(BenchError, match="spiceinit"):
        simulate(mux_bench(), SYNTH / "synth_mux2_tg.cdl", tmp_path / "run", pdk_root=tmp_path / "nokit")


def test_absent_measure_fails(tmp_path, monkeypatch):
    bench = mux_bench()
    fake_ngspice(monkeypatch, passing_log(bench).replace("s3_x = ", "s3_y = "))
    with pytest.raises(BenchError, match="missing measure s3_x"):
        simulate(bench, SYNTH / "synth_mux2_tg.cdl", tmp_path / "run")


def test_garbled_measure_fails(tmp_path, monkeypatch):
    bench = mux_bench()
    fake_ngspice(monkeypatch, passing_log(bench).replace("s3_x = 0.000000e+00", "s3_x = 0.0000x0e+00"))
    with pytest.raises(BenchError, match="cannot read"):
        simulate(bench, SYNTH / "synth_mux2_tg.cdl", tmp_path / "run")


@pytest.mark.parametrize("log, returncode", [
    ("Error on line 4: could not find a valid modelname\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("", 1),
])
def test_failed_run_fails(tmp_path, monkeypatch, log, returncode):
    bench = mux_bench()
    fake_ngspice(monkeypatch, log + passing_log(bench), returncode)
    with pytest.raises(BenchError, match="ngspice failed"):
        simulate(bench, SYNTH / "synth_mux2_tg.cdl", tmp_path / "run")


def test_patch_that_does_not_apply_fails(tmp_path):
    patch = FAULTS / FAULT_PHASES["synth_dlat"][0]
    with pytest.raises(BenchError, match="does not apply"):
        apply_fault(SYNTH / "synth_mux2_tg.cdl", patch, tmp_path / "fault")


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_fault_patch_says_it_is_a_test_bug(patch):
    first = (FAULTS / patch).read_text(encoding="utf-8").splitlines()[0]
    assert first.startswith("Deliberate test bug")


# benches on the schematic netlists

@pytest.mark.parametrize("name", BENCHES)
def test_netlist_function(name, tmp_path):
    bench = BENCHES[name]()
    values = simulate(bench, SYNTH / f"{name}.cdl", tmp_path / "run")
    failures = judge(bench, values)
    assert not failures, "\n".join(text for _, text in failures)


@pytest.mark.parametrize("name", BENCHES)
def test_broken_netlist_fails_its_bench(name, tmp_path):
    bench = BENCHES[name]()
    patch, phases = FAULT_PHASES[name]
    netlist = apply_fault(SYNTH / f"{name}.cdl", FAULTS / patch, tmp_path / "fault")
    assert netlist.read_text(encoding="utf-8") != (SYNTH / f"{name}.cdl").read_text(encoding="utf-8")
    values = simulate(bench, netlist, tmp_path / "run")
    failures = judge(bench, values)
    print("\n".join(text for _, text in failures))
    assert failures, f"{patch} passed the {name} bench"
    assert {phase for phase, _ in failures} == phases


# breaks these benches cannot see, kept as listed misses
UNSEEN = {
    "synth_dlat": "synth_dlat_feedback.patch",
    "synth_dand2": "synth_dand2_foot.patch",
}


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the break leaves every sampled level right at tt (signoff/pending)")
@pytest.mark.parametrize("name", UNSEEN)
def test_unseen_break_fails_its_bench(name, tmp_path):
    bench = BENCHES[name]()
    netlist = apply_fault(SYNTH / f"{name}.cdl", FAULTS / UNSEEN[name], tmp_path / "fault")
    values = simulate(bench, netlist, tmp_path / "run")
    assert judge(bench, values), f"{UNSEEN[name]} passed the {name} bench"
