import argparse
import itertools
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aglay import cdl, liberty
from aglay import table as table_file

ROOT = Path(__file__).resolve().parent.parent
CELL_TABLE = table_file.DEFAULT

# table index, ns (20 to 80 % input slew) and pF
SLEWS = (0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5)
LOADS = (0.0005, 0.0015, 0.004, 0.01, 0.022, 0.047, 0.1)

# transient step and its check against a finer run
STEP_PS = 2.0
FINE_STEP_PS = 1.0
STEP_TOLERANCE = 0.01
STEP_FLOOR_NS = 0.0005
STEP_POINTS = ((0, 0), (1, 1), (3, 3))
STEP_UNITS = {"time": (1.0, "ns", "ps"), "energy": (1e3, "fJ", "aJ")}

# a ramp rises 60 % of the swing between its 20 and 80 % points
RAMP_SHARE = 0.6
LEAD_NS = 0.02
SETTLED = 0.01

# a run stops once its output is within SETTLED of the rail and the supply current is below this
# (A), because a latch's inner nodes are still moving when Q has settled and stopping on Q alone
# left 17 % of D to Q's energy out
SETTLED_CURRENT = 1e-6

# domino cells: every run starts precharged with the clock at 0. An arc measured after an
# evaluation gets a clock rise at this slew first, and the time below to settle in.
DOMINO_CLOCK = "CLK"
PRELUDE_SLEW = SLEWS[1]
PRELUDE_SETTLE_NS = 1.0
PRELUDE_SETTLE_NS_PER_PF = 40.0
QUIET_TAIL_NS = 0.3

# a closed latch's leakage: the step of the DC sweep that carries it into each state
LEAKAGE_SWEEP_STEP = 0.01

# domino input setup and hold: a bisection of the data edge over a fixed range, 12 steps to 1 ps,
# judged by the peak of the output over the whole evaluation. The smallest table load lets the
# largest glitch through.
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4], SLEWS[6])
CONSTRAINT_RANGE_NS = (-2.048, 2.048)
CONSTRAINT_STEPS = 12
CONSTRAINT_LOAD = LOADS[0]
CONSTRAINT_TAIL_NS = 1.0
GLITCH_SHARE = 0.1

# latch setup and hold of D against the closing GATE: setup by D to Q at most this share over its
# value with early data, hold by Q moving less than GLITCH_SHARE of VDD, since the stored value
# alone sits on the metastable point, where a finer step can flip it. The least GATE pulse writes
# the new D; it is bisected over its own range to 1 ps. Setup and pulse also need Q to end within
# GLITCH_SHARE of its new rail and never sag back by as much, because a rising D can switch Q
# before GATE closes and leave the loop near VDD/2 for 400 ps at the slow corner with no push-out
# at Q's crossing.
PUSH_OUT_SHARE = 0.1
PULSE_RANGE_NS = (0.0, 2.048)
PULSE_STEPS = 11


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


LIMITS = ROOT / "signoff" / "aglay.limits.toml"


def load_corners(path=LIMITS):
    # process tt selects the model section mos_tt
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
        corners = {entry["name"]: Corner(entry["name"], f"mos_{entry['process']}", float(entry["vdd"]),
                                         float(entry["temp"])) for entry in entries}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"cannot read the corners from {path}: {error}") from None
    if not corners:
        raise CharacteriseError(f"{path} lists no corner")
    return corners


CORNERS = load_corners()

@dataclass
class CellSpec:
    name: str
    kind: str
    inputs: list
    outputs: dict
    area: float = 0.0
    netlist: Path = None
    ports: list = field(default_factory=list)
    latch: dict = field(default_factory=dict)


# one input edge of one arc in one side state; an output that holds (output_rises None) gives
# the pin's charge only. The prelude is a list of (pin, level) edges that run one after another
# before the measured edge, each at PRELUDE_SLEW and settled: a domino group that is evaluated
# has its clock rise first, and a latch group closes and loads its stored value first.
@dataclass(frozen=True)
class Group:
    pin: str
    output: str
    side: tuple
    input_rises: bool
    output_rises: bool
    clock: str = ""
    prelude: tuple = ()

    @property
    def label(self):
        side = "".join(f"_{name}{value}" for name, value in self.side)
        return f"{self.pin}_{'rise' if self.input_rises else 'fall'}{side}_{self.output}"

    @property
    def evaluated(self):
        return bool(self.prelude)

    @property
    def start(self):
        levels = {self.pin: 0 if self.input_rises else 1, **dict(self.side)}
        for pin, level in reversed(self.prelude):
            levels[pin] = 1 - level
        return levels

    @property
    def table(self):
        return "cell_rise" if self.output_rises else "cell_fall"


# a domino input's setup (falling data against the rising clock) or hold (rising data against
# the falling clock) in one side state of the other data inputs; a latch's setup and hold of D
# against the closing GATE, and its least GATE pulse, for each edge of D
@dataclass(frozen=True)
class Check:
    kind: str
    pin: str
    related: str
    output: str
    side: tuple
    data_rises: bool = False

    @property
    def label(self):
        side = "".join(f"_{name}{value}" for name, value in self.side)
        return f"{self.kind}_{self.pin}_{'rise' if self.data_rises else 'fall'}{side}_{self.related}"

    @property
    def table(self):
        # a pulse check is of the high pulse, whichever value it writes
        if self.kind == "min_pulse_width":
            return "rise_constraint"
        return "rise_constraint" if self.data_rises else "fall_constraint"


@dataclass
class Edge:
    delay: float
    slew: float
    energy: float
    capacitance: float


# cell table, netlists, LEF

def read_cell_table(path=CELL_TABLE):
    try:
        return table_file.read(path)
    except table_file.TableError as error:
        raise CharacteriseError(str(error)) from None


def cell_spec(name, table):
    if name not in table:
        raise CharacteriseError(f"{name}: not in the cell table")
    entry = table[name]
    return CellSpec(name=name, kind=entry["kind"], inputs=list(entry.get("inputs", [])),
                    outputs=dict(entry.get("outputs", {})), latch=dict(entry.get("latch", {})))


def subckt_ports(path, name):
    text = Path(path).read_text(encoding="utf-8")
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise CharacteriseError(f"{name}: no .subckt {name} in {path}")


def lef_areas(path):
    areas = {}
    macro = None
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            macro = words[1]
        elif words[0] == "END" and len(words) > 1 and words[1] == macro:
            macro = None
        elif macro and words[0] == "SIZE" and len(words) >= 4 and words[2] == "BY":
            areas[macro] = float(words[1]) * float(words[3])
    return areas


# arcs

def arc_groups(cell):
    if cell.kind == "domino":
        return domino_groups(cell)
    if cell.kind == "latch":
        return latch_groups(cell)
    expressions = {output: liberty.parse_function(text) for output, text in cell.outputs.items()}
    groups = []
    senses = {}
    for output, expression in expressions.items():
        unknown = liberty.variables(expression) - set(cell.inputs)
        if unknown:
            raise CharacteriseError(f"{cell.name}: {output} uses {', '.join(sorted(unknown))}, not an input")
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            found = set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                values = dict(side)
                low = liberty.evaluate(expression, {**values, pin: 0})
                high = liberty.evaluate(expression, {**values, pin: 1})
                if low == high:
                    continue
                positive = high == 1
                found.add(positive)
                for input_rises in (True, False):
                    groups.append(Group(pin, output, side, input_rises, input_rises == positive))
            if found:
                senses[(pin, output)] = ("positive_unate" if found == {True} else
                                         "negative_unate" if found == {False} else "non_unate")
    return groups, senses


def domino_groups(cell):
    clock = DOMINO_CLOCK
    if clock not in cell.inputs:
        raise CharacteriseError(f"{cell.name}: a domino cell needs the input {clock}")
    data = [pin for pin in cell.inputs if pin != clock]
    states = [dict(zip(data, levels)) for levels in itertools.product((0, 1), repeat=len(data))]
    groups = []
    senses = {}
    for output, text in cell.outputs.items():
        expression = liberty.parse_function(text)
        unknown = liberty.variables(expression) - set(cell.inputs)
        if unknown:
            raise CharacteriseError(f"{cell.name}: {output} uses {', '.join(sorted(unknown))}, not an input")

        def value(state, level):
            return liberty.evaluate(expression, {**state, clock: level})

        if any(value(state, 0) for state in states):
            raise CharacteriseError(f"{cell.name}: {output} = {text} is not 0 while {clock} is 0")

        # the clock evaluates in each state where every input at 1 is needed, as these are the slowest
        needed = [state for state in states if value(state, 1)
                  and not any(value({**state, pin: 0}, 1) for pin in data if state[pin])]
        if not needed:
            raise CharacteriseError(f"{cell.name}: {output} = {text} never evaluates to 1")
        for state in needed:
            side = tuple(state.items())
            groups.append(Group(clock, output, side, True, True, clock))
            groups.append(Group(clock, output, side, False, False, clock, ((clock, 1),)))
        senses[(clock, output)] = "positive_unate"

        # data inputs rise during evaluation and fall during precharge
        for pin in data:
            found = False
            for state in states:
                if state[pin]:
                    continue
                low, high = value(state, 1), value({**state, pin: 1}, 1)
                if low == high:
                    continue
                if high < low:
                    raise CharacteriseError(f"{cell.name}: {output} falls as {pin} rises, "
                                            f"which a domino stack cannot do")
                others = [name for name in cell.inputs if name != pin]
                evaluating = tuple((name, 1 if name == clock else state[name]) for name in others)
                precharging = tuple((name, 0 if name == clock else state[name]) for name in others)
                groups.append(Group(pin, output, evaluating, True, True, clock, ((clock, 1),)))
                groups.append(Group(pin, output, precharging, False, None, clock))
                found = True
            if not found:
                raise CharacteriseError(f"{cell.name}: {output} = {text} does not depend on {pin}")
            senses[(pin, output)] = "positive_unate"
    return groups, senses


def latch_pins(cell):
    """Enable, data input, and each output with whether it is the stored value's inverse."""
    enable = cell.latch.get("enable")
    data = cell.latch.get("data_in")
    if not enable or not data:
        raise CharacteriseError(f"{cell.name}: a latch needs latch = {{ enable, data_in }} in the cell table")
    for pin in (enable, data):
        if pin not in cell.inputs:
            raise CharacteriseError(f"{cell.name}: latch pin {pin} is not an input")
    if sorted(cell.inputs) != sorted((enable, data)):
        raise CharacteriseError(f"{cell.name}: inputs {cell.inputs} are not the latch's {enable} and {data}")
    outputs = {}
    for output, text in cell.outputs.items():
        expression = liberty.parse_function(text)
        if expression in (("var", "IQ"), ("not", ("var", "IQN"))):
            outputs[output] = False
        elif expression in (("var", "IQN"), ("not", ("var", "IQ"))):
            outputs[output] = True
        else:
            raise CharacteriseError(f"{cell.name}: {output} = {text} is not the stored value IQ or its inverse")
    if not outputs:
        raise CharacteriseError(f"{cell.name}: a latch needs an output")
    return enable, data, outputs


def latch_groups(cell):
    enable, data, outputs = latch_pins(cell)
    groups = []
    senses = {}
    for output, inverted in outputs.items():
        # the opening edge, with D at the other value from the one stored
        for level in (1, 0):
            groups.append(Group(enable, output, ((data, level),), True, (level == 1) != inverted, enable,
                                ((enable, 0), (data, level))))
        senses[(enable, output)] = "non_unate"

        # D through the open latch
        for rises in (True, False):
            groups.append(Group(data, output, ((enable, 1),), rises, rises != inverted, enable))
        senses[(data, output)] = "negative_unate" if inverted else "positive_unate"

        # the closing edge, and D moving while the latch is closed, hold the output
        for level in (0, 1):
            groups.append(Group(enable, output, ((data, level),), False, None, enable))
        for rises in (True, False):
            groups.append(Group(data, output, ((enable, 0),), rises, None, enable, ((enable, 0),)))
    return groups, senses


def timing_type(cell, pin):
    if cell.kind == "latch" and pin == cell.latch.get("enable"):
        return "rising_edge"
    return "combinational"


def constraint_checks(cell, groups):
    checks = []
    if cell.kind == "latch":
        enable, data, outputs = latch_pins(cell)
        output = next(iter(outputs))
        for kind, pin in (("setup_falling", data), ("hold_falling", data), ("min_pulse_width", enable)):
            for rises in (True, False):
                checks.append(Check(kind, pin, enable, output, (), rises))
        return checks
    for group in groups:
        if group.clock and group.pin != group.clock and group.output_rises:
            side = tuple((name, level) for name, level in group.side if name != group.clock)
            for kind, rises in (("setup_rising", False), ("hold_falling", True)):
                checks.append(Check(kind, group.pin, group.clock, group.output, side, rises))
    return checks


def slowest(tables):
    if not tables:
        raise CharacteriseError("no side state to pick from")
    return np.max(np.stack(tables), axis=0)


# decks

def spiceinit(pdk_root):
    source = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    lines = []
    for line in source.read_text(encoding="utf-8").splitlines():
        if line.strip().startswith("osdi"):
            line = line.replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", "ihp-sg13g2")
            lines.append(line.strip())
    if not lines:
        raise CharacteriseError(f"no osdi lines in {source}")
    # ngspice sets its own OpenMP thread count and ignores OMP_NUM_THREADS; two threads
    # on a shared or pinned core spin and ran a 2 s deck for 400 s
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def deck_header(cell, corner, pdk_root, title):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [
        f"* {title}",
        f".lib {models} {corner.section}",
        f".include {Path(cell.netlist).resolve()}",
        f".temp {corner.temperature:g}",
    ]


def instance(cell, name, nodes, supply="vdd"):
    # rails in any case, as the extracted netlist keeps the schematic's spelling
    rails = {"VDD": supply, "VSS": "0"}
    nodes = {**nodes, **{port: rails[cdl.rail(port)] for port in cell.ports if cdl.rail(port)}}
    missing = [port for port in cell.ports if port not in nodes]
    if missing:
        raise CharacteriseError(f"{cell.name}: port {', '.join(missing)} is neither a pin nor a supply")
    unused = [pin for pin in cell.inputs + list(cell.outputs) if pin not in cell.ports]
    if unused:
        raise CharacteriseError(f"{cell.name}: pin {', '.join(unused)} is not a port of the netlist")
    return f"{name} {' '.join(nodes[port] for port in cell.ports)} {cell.name}"


def ramp(input_rises, slew, vdd):
    start, end = (0.0, vdd) if input_rises else (vdd, 0.0)
    full = slew / RAMP_SHARE
    return [0.0, start, LEAD_NS, start, LEAD_NS + full, end]


def shifted(points, offset):
    return [value + offset if position % 2 == 0 else value for position, value in enumerate(points)]


def prelude_period(load):
    return LEAD_NS + PRELUDE_SLEW / RAMP_SHARE + PRELUDE_SETTLE_NS + PRELUDE_SETTLE_NS_PER_PF * load


def origin(group, load):
    # where the measured edge's run window starts
    return len(group.prelude) * prelude_period(load)


def waveforms(group, slew, load, vdd):
    """PWL of every pin that moves: the prelude's edges one period apart, then the measured edge."""
    period = prelude_period(load)
    edges = [(pin, level, number * period, PRELUDE_SLEW) for number, (pin, level) in enumerate(group.prelude)]
    edges.append((group.pin, 1 if group.input_rises else 0, origin(group, load), slew))
    levels = group.start
    shapes = {}
    for pin, level, offset, edge_slew in edges:
        if levels[pin] == level:
            raise CharacteriseError(f"{group.label}: {pin} is already at {level} for its edge")
        shape = shapes.setdefault(pin, [0.0, vdd * levels[pin]])
        shape += shifted(ramp(level == 1, edge_slew, vdd), offset)[2:]
        levels[pin] = level
    unmet = [name for name, level in group.side if levels[name] != level]
    if unmet:
        raise CharacteriseError(f"{group.label}: the prelude leaves {', '.join(unmet)} off its side level")
    return shapes


def stop_time(slew, load):
    # the run stops once the output and supply have settled; only a cell that never does reaches this
    return LEAD_NS + slew / RAMP_SHARE + 5.0 + 300.0 * load


def pwl(values):
    return " ".join(f"{value:g}n" if position % 2 == 0 else f"{value:g}"
                    for position, value in enumerate(values))


def timing_deck(cell, corner, group, points, step_ps, pdk_root):
    vdd = corner.vdd
    lines = deck_header(cell, corner, pdk_root, f"{cell.name} {group.label} {corner.name}")
    lines.append(f"vvdd vdd 0 {vdd:g}")
    nodes = {pin: f"n_{pin.lower()}" for pin in cell.inputs + list(cell.outputs)}
    _, slew, load = points[0]
    shapes = waveforms(group, slew, load, vdd)
    sources = {group.pin: "vin", **{name: f"vside_{name.lower()}" for name, _ in group.side}}
    lines.append(f"vin {nodes[group.pin]} 0 pwl({pwl(shapes[group.pin])})")
    for name, level in group.side:
        if name in shapes:
            lines.append(f"{sources[name]} {nodes[name]} 0 pwl({pwl(shapes[name])})")
        else:
            lines.append(f"{sources[name]} {nodes[name]} 0 {vdd * level:g}")
    lines.append(f"cload {nodes[group.output]} 0 {load:g}p")
    lines.append(instance(cell, "xdut", nodes))
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    out = nodes[group.output]
    threshold = vdd * (1 - SETTLED) if group.output_rises else vdd * SETTLED
    comparison = ">" if group.output_rises else "<"
    files = []
    for number, (key, slew, load) in enumerate(points):
        name = f"point{number}.txt"
        files.append((key, slew, load, name))
        begin = origin(group, load)
        lines.append(f"alter cload {load:g}p")
        for pin, shape in waveforms(group, slew, load, vdd).items():
            lines.append(f"alter @{sources[pin]}[pwl] = [ {pwl(shape)} ]")
        if group.output_rises is None:
            stop = begin + LEAD_NS + slew / RAMP_SHARE + QUIET_TAIL_NS
        else:
            lines.append(f"stop when v({out}) {comparison} {threshold:g} when i(vvdd) > {-SETTLED_CURRENT:g} "
                         f"when i(vvdd) < {SETTLED_CURRENT:g} when time > {(begin + LEAD_NS + slew / RAMP_SHARE):g}n")
            stop = begin + stop_time(slew, load)
        lines += [
            f"tran 1p {stop:g}n 0 {step_ps:g}p",
            f"wrdata {name} v({nodes[group.pin]}) v({out}) i(vvdd) i(vin)",
            "destroy all",
            "delete all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", files


def leakage_names(cell):
    # a latch's states name its output too, as a closed latch holds either value
    if cell.kind == "latch":
        return cell.inputs + list(latch_pins(cell)[2])
    return list(cell.inputs)


def leakage_states(cell):
    """Levels of leakage_names(cell) in each state where the cell is defined."""
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    if cell.kind == "latch":
        enable, data, outputs = latch_pins(cell)
        defined = []
        for state in states:
            levels = dict(zip(cell.inputs, state))
            for stored in ([levels[data]] if levels[enable] else [0, 1]):
                defined.append(state + tuple(stored ^ inverted for inverted in outputs.values()))
        return defined
    if cell.kind != "domino":
        return states

    # a DC point with the clock at 1 and the stack off leaves the dynamic node to the keeper's
    # loop, which has two solutions, so only precharge and a discharged stack are taken
    expressions = [liberty.parse_function(text) for text in cell.outputs.values()]
    defined = []
    for state in states:
        levels = dict(zip(cell.inputs, state))
        if levels.get(DOMINO_CLOCK) == 0 or all(liberty.evaluate(expression, levels) for expression in expressions):
            defined.append(state)
    return defined


def leakage_deck(cell, corner, pdk_root):
    if cell.kind == "latch":
        return latch_leakage_deck(cell, corner, pdk_root)
    lines = deck_header(cell, corner, pdk_root, f"{cell.name} leakage {corner.name}")
    probes = []
    for number, state in enumerate(leakage_states(cell)):
        supply = f"vdd{number}"
        nodes = {pin: f"n{number}_{pin.lower()}" for pin in cell.inputs + list(cell.outputs)}
        lines.append(f"v{supply} {supply} 0 {corner.vdd:g}")
        probes.append(f"i(v{supply})")
        for pin, level in zip(cell.inputs, state):
            lines.append(f"vin{number}_{pin.lower()} {nodes[pin]} 0 {corner.vdd * level:g}")
            probes.append(f"i(vin{number}_{pin.lower()})")
        lines.append(instance(cell, f"x{number}", nodes, supply))
    lines += [".control", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def latch_leakage_deck(cell, corner, pdk_root):
    # a closed latch has two DC solutions, and a transient into one still drew 1.3 nA against
    # 0.2 nA of leakage 20 ns after GATE fell, so each state is reached by a DC sweep of one
    # variable whose solutions follow on from each other: GATE falls over its first unit with D at
    # the stored value, and D moves to its level over the second
    enable, data, outputs = latch_pins(cell)
    output, inverted = next(iter(outputs.items()))
    vdd = corner.vdd
    lines = deck_header(cell, corner, pdk_root, f"{cell.name} leakage {corner.name}")
    lines.append("vsweep sweep 0 0")
    probes = []
    names = leakage_names(cell)
    for number, state in enumerate(leakage_states(cell)):
        levels = dict(zip(names, state))
        stored = levels[output] ^ inverted
        supply = f"vdd{number}"
        nodes = {pin: f"n{number}_{pin.lower()}" for pin in cell.inputs + list(cell.outputs)}
        lines.append(f"v{supply} {supply} 0 {vdd:g}")
        probes.append(f"i(v{supply})")
        paths = {enable: (1, levels[enable], 0), data: (stored, levels[data], 1)}
        for pin in cell.inputs:
            first, last, phase = paths[pin]
            level = f"{vdd * first:g}"
            if first != last:
                level += f" + {vdd * (last - first):g} * max(0, min(1, v(sweep) - {phase}))"
            lines.append(f"b{number}_{pin.lower()} m{number}_{pin.lower()} 0 v = {level}")
            lines.append(f"vin{number}_{pin.lower()} {nodes[pin]} m{number}_{pin.lower()} 0")
            probes.append(f"i(vin{number}_{pin.lower()})")
        lines.append(instance(cell, f"x{number}", nodes, supply))
    lines += [".control", "set noaskquit", f"dc vsweep 0 2 {LEAKAGE_SWEEP_STEP:g}",
              "let last = length(v(sweep)) - 1"]
    for number, probe in enumerate(probes):
        lines.append(f"let final{number} = {probe}[last]")
        lines.append(f'echo "{probe} = $&final{number}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


# running

def run_ngspice(folder, deck, init):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(init, encoding="utf-8")
    (folder / "deck.sp").write_text(deck, encoding="utf-8")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # no limit in seconds: the stop time, step and point count bound the run, and a hung
    # ngspice is left to the CI job's own time limit
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log, encoding="utf-8")
    check_log(log, result.returncode, folder)
    return log


def check_log(log, returncode, folder):
    bad = [line.strip() for line in log.splitlines()
           if re.search(r"error|timestep too small|singular matrix|not found|no such vector", line, re.I)]
    if returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {returncode}"
        raise CharacteriseError(f"{folder}: ngspice failed: {detail}")


def read_waveform(path, names):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: ngspice wrote no data")
    lines = path.read_text(encoding="utf-8").splitlines()
    header = lines[0].split() if lines else []
    if [word.lower() for word in header] != ["time"] + [name.lower() for name in names]:
        raise CharacteriseError(f"{path}: unexpected columns {' '.join(header)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(row) != len(header):
            raise CharacteriseError(f"{path}:{number}: {len(row)} values, expected {len(header)}")
        rows.append(row)
    data = np.array(rows, dtype=float)
    if len(rows) < 3 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise CharacteriseError(f"{path}: too few rows, or not finite and in time order")
    return data


def read_prints(log, probes):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).lower() not in probes:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"cannot read {line.strip()!r}") from None
        if name in values:
            raise CharacteriseError(f"{name} printed twice")
        values[name] = value
    missing = [probe for probe in probes if probe not in values]
    if missing:
        raise CharacteriseError(f"missing measure {', '.join(missing)}")
    return values


# measurement

def crossing(time, values, level, rising, after):
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def measure_edge(data, vdd, slew, load, output_rises, label="edge", begin=0.0):
    # the window starts at begin (ns), after any evaluation that the edge needs first
    data = data[np.searchsorted(data[:, 0] * 1e9, begin - 1e-6):]
    if len(data) < 3:
        raise CharacteriseError(f"{label}: no data after {begin:.4g} ns")
    time = data[:, 0] * 1e9
    output = data[:, 2]
    supply = -data[:, 3]
    driver = -data[:, 4]
    full = slew / RAMP_SHARE
    seconds = data[:, 0]
    swing = data[-1, 1] - data[0, 1]
    if abs(swing) < 0.9 * vdd:
        raise CharacteriseError(f"{label}: input swung {swing:.3g} V only")
    capacitance = np.trapezoid(driver, seconds) / swing * 1e12
    if output_rises is None:
        moved = np.max(np.abs(output - output[0]))
        if moved >= GLITCH_SHARE * vdd:
            raise CharacteriseError(f"{label}: output moved {moved:.3g} V on an edge that should hold it")
        return Edge(delay=np.nan, slew=np.nan, energy=np.nan, capacitance=capacitance)

    start = SETTLED * vdd if output_rises else (1 - SETTLED) * vdd
    if (output[0] > start) if output_rises else (output[0] < start):
        raise CharacteriseError(f"{label}: output at {output[0]:.3g} V had not settled when the edge began")
    levels = {}
    for share in (0.2, 0.5, 0.8):
        found = crossing(time, output, share * vdd, output_rises, begin + LEAD_NS)
        if found is None:
            raise CharacteriseError(f"{label}: output never crossed {share:.0%} of VDD")
        levels[share] = found
    # the deck writes times to six digits, so a run may stop a hair before the ramp's exact end
    settled = output[-1] >= (1 - SETTLED) * vdd if output_rises else output[-1] <= SETTLED * vdd
    if not settled or time[-1] < begin + LEAD_NS + full - 1e-4:
        raise CharacteriseError(f"{label}: output did not settle by {time[-1]:.3g} ns")
    delay = levels[0.5] - (begin + LEAD_NS + full / 2)
    slew_out = abs(levels[0.8] - levels[0.2])

    # energy beyond the starting state's leakage, and beyond the load's charge when VDD supplies it
    charge = np.trapezoid(supply, seconds) - supply[0] * (seconds[-1] - seconds[0])
    if output_rises:
        charge -= load * 1e-12 * (output[-1] - output[0])
    return Edge(delay=delay, slew=slew_out, energy=vdd * charge * 1e12, capacitance=capacitance)


# domino input constraints

def glitch_free(peak, vdd):
    return peak < GLITCH_SHARE * vdd


def check_waveforms(check, data_slew, clock_slew, offset, vdd):
    """Data and clock PWL, the start of the evaluation and the run's end, all in ns.

    offset is the setup (clock less data, 50 % points) or the hold (data less clock). The first
    edge starts LEAD_NS into the run, or into the evaluation for a hold.
    """
    data_full = data_slew / RAMP_SHARE
    clock_full = clock_slew / RAMP_SHARE
    if check.kind == "setup_rising":
        clock_middle = LEAD_NS + max(offset + data_full / 2, clock_full / 2)
        data_middle = clock_middle - offset
        clock = [0.0, 0.0, clock_middle - clock_full / 2, 0.0, clock_middle + clock_full / 2, vdd]
        data = [0.0, vdd, data_middle - data_full / 2, vdd, data_middle + data_full / 2, 0.0]
        evaluation = clock_middle - clock_full / 2
    elif check.kind == "hold_falling":
        prelude = ramp(True, PRELUDE_SLEW, vdd)
        settled = prelude[-2] + PRELUDE_SETTLE_NS + PRELUDE_SETTLE_NS_PER_PF * CONSTRAINT_LOAD
        clock_middle = settled + max(-offset + data_full / 2, clock_full / 2)
        data_middle = clock_middle + offset
        clock = prelude + [clock_middle - clock_full / 2, vdd, clock_middle + clock_full / 2, 0.0]
        data = [0.0, 0.0, data_middle - data_full / 2, 0.0, data_middle + data_full / 2, vdd]
        evaluation = LEAD_NS
    else:
        raise CharacteriseError(f"unknown constraint {check.kind}")
    end = max(clock_middle + clock_full / 2, data_middle + data_full / 2) + CONSTRAINT_TAIL_NS
    return data, clock, evaluation, end


def constraint_deck(cell, corner, check, points, offsets, step_ps, pdk_root):
    vdd = corner.vdd
    lines = deck_header(cell, corner, pdk_root, f"{cell.name} {check.label} {corner.name}")
    lines.append(f"vvdd vdd 0 {vdd:g}")
    nodes = {pin: f"n_{pin.lower()}" for pin in cell.inputs + list(cell.outputs)}
    data, clock, _, _ = check_waveforms(check, *points[0], offsets[0], vdd)
    lines.append(f"vdata {nodes[check.pin]} 0 pwl({pwl(data)})")
    lines.append(f"vclock {nodes[check.related]} 0 pwl({pwl(clock)})")
    for name, level in check.side:
        lines.append(f"vside_{name.lower()} {nodes[name]} 0 {vdd * level:g}")
    lines.append(f"cload {nodes[check.output]} 0 {CONSTRAINT_LOAD:g}p")
    lines.append(instance(cell, "xdut", nodes))
    lines += [".control", "set noaskquit"]
    names = []
    out = f"v({nodes[check.output]})"
    for number, ((data_slew, clock_slew), offset) in enumerate(zip(points, offsets)):
        data, clock, evaluation, end = check_waveforms(check, data_slew, clock_slew, offset, vdd)
        names.append((f"peak{number}", f"last{number}"))
        lines += [
            f"alter @vdata[pwl] = [ {pwl(data)} ]",
            f"alter @vclock[pwl] = [ {pwl(clock)} ]",
            f"tran 1p {end:g}n 0 {step_ps:g}p",
            f"meas tran peak{number} max {out} from={evaluation:g}n to={end:g}n",
            f"let last{number} = {out}[length({out}) - 1]",
            f"print peak{number} last{number}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def bisect(works, count, steps=CONSTRAINT_STEPS, bounds=CONSTRAINT_RANGE_NS, label="bisection"):
    """Least offset at which works(offsets) holds, for count points at once.

    works takes an array of offsets and gives one bool a point. Returns the least working offset
    and the failing one a resolution below it, both arrays.
    """
    low, high = bounds
    lows = np.full(count, float(low))
    highs = np.full(count, float(high))
    at_high = np.asarray(works(highs), dtype=bool)
    at_low = np.asarray(works(lows), dtype=bool)
    astray = [number for number in range(count) if not at_high[number] or at_low[number]]
    if astray:
        raise CharacteriseError(f"{label}: {low:g} to {high:g} ns does not bracket the answer at point "
                                f"{', '.join(str(number) for number in astray)}")
    for _ in range(steps):
        middle = (lows + highs) / 2
        passed = np.asarray(works(middle), dtype=bool)
        highs = np.where(passed, middle, highs)
        lows = np.where(passed, lows, middle)
    return highs, lows


def run_check(cell, corner, check, points, offsets, folder, pdk_root, init, step_ps=STEP_PS):
    """Peak and final output level of each point, in V."""
    deck, names = constraint_deck(cell, corner, check, points, offsets, step_ps, pdk_root)
    log = run_ngspice(folder, deck, init)
    values = read_prints(log, [name for pair in names for name in pair])
    return [(values[peak], values[last]) for peak, last in names]


def constraint_limits(cell, corner, check, points, folder, pdk_root, init, step_ps=STEP_PS):
    if cell.kind == "latch":
        return latch_limits(cell, corner, check, points, folder, pdk_root, init, step_ps)
    runs = []

    def works(offsets):
        levels = run_check(cell, corner, check, points, offsets, Path(folder) / f"run{len(runs):02d}",
                           pdk_root, init, step_ps)
        runs.append(levels)
        return [glitch_free(peak, corner.vdd) for peak, _ in levels]

    return bisect(works, len(points), label=f"{cell.name} {corner.name} {check.label}")


CONSTRAINT_POINTS = [(i, j) for i in range(len(CONSTRAINT_SLEWS)) for j in range(len(CONSTRAINT_SLEWS))]


def constraint_table(cell, corner, check, work, pdk_root, init, step_ps=STEP_PS):
    folder = Path(work) / corner.name / cell.name / check.label
    if check.kind == "min_pulse_width":
        # one row, by GATE's own slew
        points = [(PRELUDE_SLEW, slew) for slew in CONSTRAINT_SLEWS]
        limits, _ = latch_limits(cell, corner, check, points, folder, pdk_root, init, step_ps)
        return np.round(np.asarray(limits, dtype=float), 6)
    points = [(CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]) for i, j in CONSTRAINT_POINTS]
    limits, _ = constraint_limits(cell, corner, check, points, folder, pdk_root, init, step_ps)
    table = np.zeros((len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS)))
    for (i, j), value in zip(CONSTRAINT_POINTS, limits):
        table[i, j] = round(value, 6)
    return table


# latch constraints

def latch_levels(check):
    """D before and after its edge."""
    return (0, 1) if check.data_rises else (1, 0)


def pulse(start, width, slew, vdd):
    """A high pulse from start whose 50 % points are width apart; one narrower than its ramp
    is a triangle that stops short of VDD."""
    full = slew / RAMP_SHARE
    if width > full:
        return [start, 0.0, start + full, vdd, start + width, vdd, start + width + full, 0.0]
    half = (width + full) / 2
    return [start, 0.0, start + half, vdd * half / full, start + 2 * half, 0.0]


def latch_check_waveforms(check, data_slew, clock_slew, offset, vdd):
    """Data and GATE PWL, the data edge's 50 % time and the run's end, all in ns.

    offset is the setup (GATE less data), the hold (data less GATE) or the pulse width. Every run
    starts with GATE at 1, where the latch has one DC solution.
    """
    old, new = latch_levels(check)
    data_full = data_slew / RAMP_SHARE
    clock_full = clock_slew / RAMP_SHARE
    if check.kind in ("setup_falling", "hold_falling"):
        before = offset if check.kind == "setup_falling" else -offset
        clock_middle = LEAD_NS + max(before + data_full / 2, clock_full / 2)
        data_middle = clock_middle - before
        clock = [0.0, vdd, clock_middle - clock_full / 2, vdd, clock_middle + clock_full / 2, 0.0]
        last = max(clock_middle + clock_full / 2, data_middle + data_full / 2)
    elif check.kind == "min_pulse_width":
        # GATE closes on the old value, D moves, then GATE opens for the pulse
        period = prelude_period(CONSTRAINT_LOAD)
        data_middle = period + LEAD_NS + data_full / 2
        clock = ramp(False, PRELUDE_SLEW, vdd) + pulse(2 * period, offset, clock_slew, vdd)
        last = clock[-2]
    else:
        raise CharacteriseError(f"unknown latch constraint {check.kind}")
    data = [0.0, vdd * old, data_middle - data_full / 2, vdd * old, data_middle + data_full / 2, vdd * new]
    return data, clock, data_middle, last + CONSTRAINT_TAIL_NS


def latch_check_deck(cell, corner, check, points, offsets, step_ps, pdk_root):
    enable, data_pin, _ = latch_pins(cell)
    vdd = corner.vdd
    lines = deck_header(cell, corner, pdk_root, f"{cell.name} {check.label} {corner.name}")
    lines.append(f"vvdd vdd 0 {vdd:g}")
    nodes = {pin: f"n_{pin.lower()}" for pin in cell.inputs + list(cell.outputs)}
    data, clock, _, _ = latch_check_waveforms(check, *points[0], offsets[0], vdd)
    lines.append(f"vdata {nodes[data_pin]} 0 pwl({pwl(data)})")
    lines.append(f"vclock {nodes[enable]} 0 pwl({pwl(clock)})")
    lines.append(f"cload {nodes[check.output]} 0 {CONSTRAINT_LOAD:g}p")
    lines.append(instance(cell, "xdut", nodes))

    # each run stops on v(timer), the time in ns, short of its stop time: ngspice 45 gave up with
    # a timestep too small at the stop time, or at a stop on time itself, in 3 of about 270 decks
    lines.append("vtimer timer 0 pwl(0 0 1u 1000)")
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    files = []
    for number, ((data_slew, clock_slew), offset) in enumerate(zip(points, offsets)):
        data, clock, middle, end = latch_check_waveforms(check, data_slew, clock_slew, offset, vdd)
        files.append((f"check{number}.txt", middle))
        lines += [
            f"alter @vdata[pwl] = [ {pwl(data)} ]",
            f"alter @vclock[pwl] = [ {pwl(clock)} ]",
            f"stop when v(timer) > {end:g}",
            f"tran 1p {end + CONSTRAINT_TAIL_NS:g}n 0 {step_ps:g}p",
            f"wrdata check{number}.txt v({nodes[check.output]})",
            "destroy all",
            "delete all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", files


def last_crossing(time, values, level, rising):
    for index in range(len(time) - 1, 0, -1):
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    return None


@dataclass
class LatchPoint:
    # D to Q (ns, nan where Q never reaches the new value), then in V Q's greatest distance from
    # its old rail, its last distance from the new rail, and its greatest move back away from the
    # new rail after the closest it had come
    delay: float
    disturbance: float
    final: float
    sag: float


def latch_point(check, inverted, data, vdd, data_middle):
    old, new = latch_levels(check)
    time = data[:, 0] * 1e9
    output = data[:, 1]
    old_rail = vdd * (old ^ inverted)
    new_rail = vdd * (new ^ inverted)
    crossed = last_crossing(time, output, vdd / 2, new_rail > old_rail)
    delay = np.nan if crossed is None else crossed - data_middle
    off = np.abs(output - new_rail)
    sag = float(np.max(off - np.minimum.accumulate(off)))
    return LatchPoint(delay, float(np.max(np.abs(output - old_rail))), float(off[-1]), sag)


def settled(point, vdd):
    return bool(point.final < GLITCH_SHARE * vdd and point.sag < GLITCH_SHARE * vdd)


def latch_works(check, point, vdd, reference=None):
    if check.kind == "setup_falling":
        if reference is None:
            raise CharacteriseError("a setup needs its D to Q with early data")
        return bool(point.delay <= (1 + PUSH_OUT_SHARE) * reference and settled(point, vdd))
    if check.kind == "hold_falling":
        return bool(point.disturbance < GLITCH_SHARE * vdd)
    if check.kind == "min_pulse_width":
        return settled(point, vdd)
    raise CharacteriseError(f"unknown latch constraint {check.kind}")


def run_latch_check(cell, corner, check, points, offsets, folder, pdk_root, init, step_ps=STEP_PS):
    inverted = latch_pins(cell)[2][check.output]
    deck, files = latch_check_deck(cell, corner, check, points, offsets, step_ps, pdk_root)
    run_ngspice(folder, deck, init)
    output = f"v(n_{check.output.lower()})"
    return [latch_point(check, inverted, read_waveform(Path(folder) / name, [output]), corner.vdd, middle)
            for name, middle in files]


def latch_limits(cell, corner, check, points, folder, pdk_root, init, step_ps=STEP_PS):
    label = f"{cell.name} {corner.name} {check.label}"
    runs = []

    def measured(offsets, name):
        found = run_latch_check(cell, corner, check, points, offsets, Path(folder) / name, pdk_root, init, step_ps)
        runs.append(found)
        return found

    bounds, steps = (PULSE_RANGE_NS, PULSE_STEPS) if check.kind == "min_pulse_width" else \
        (CONSTRAINT_RANGE_NS, CONSTRAINT_STEPS)
    references = [None] * len(points)
    if check.kind == "setup_falling":
        early = measured(np.full(len(points), bounds[1]), "early")
        lost = [number for number, point in enumerate(early)
                if not np.isfinite(point.delay) or not settled(point, corner.vdd)]
        if lost:
            raise CharacteriseError(f"{label}: with D {bounds[1]:g} ns early, Q does not take it at point "
                                    f"{', '.join(str(number) for number in lost)}")
        references = [point.delay for point in early]

    def works(offsets):
        found = measured(offsets, f"run{len(runs):02d}")
        return [latch_works(check, point, corner.vdd, reference) for point, reference in zip(found, references)]

    return bisect(works, len(points), steps, bounds, label)


def step_floor(quantity, vdd):
    if quantity == "time":
        return STEP_FLOOR_NS
    # 1 % of C*VDD^2/2 for the smallest table load, in pJ. A power tool adds C*VDD^2/2 of the net
    # to every edge, so an error under this floor stays under 1 % of any edge's total energy.
    return STEP_TOLERANCE * LOADS[0] * vdd ** 2 / 2


def step_check(entries, vdd):
    lines = []
    failures = []
    for quantity, (scale, unit, small) in STEP_UNITS.items():
        rows = [entry for entry in entries if entry[4] == quantity]
        if not rows:
            continue
        lines.append(f"{'table':<34} {'point':>6} {'coarse ' + unit:>10} {'fine ' + unit:>10} "
                     f"{'diff ' + small:>8} {'limit ' + small:>8}")
        for table, point, coarse, fine, _ in rows:
            limit = max(STEP_TOLERANCE * abs(fine), step_floor(quantity, vdd))
            difference = coarse - fine
            mark = "" if abs(difference) <= limit else "  FAIL"
            lines.append(f"{table:<34} {point[0]},{point[1]:<4} {coarse * scale:10.5f} {fine * scale:10.5f} "
                         f"{difference * scale * 1e3:8.3f} {limit * scale * 1e3:8.3f}{mark}")
            if mark:
                failures.append(f"{table} at {point}: {difference * scale * 1e3:.3f} {small} "
                                f"against {limit * scale * 1e3:.3f} {small}")
    return lines, failures


# one cell

ALL_POINTS = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
QUIET_POINTS = [(i, 0) for i in range(len(SLEWS))]


def indexed(points):
    return [((i, j), SLEWS[i], LOADS[j]) for i, j in points]


def plan_cell(cell, corner, work, pdk_root, step_ps=STEP_PS):
    groups, senses = arc_groups(cell)
    folder = Path(work) / corner.name / cell.name
    runs = []
    for group in groups:
        if group.output_rises is None:
            deck, files = timing_deck(cell, corner, group, indexed(QUIET_POINTS), step_ps, pdk_root)
            runs.append(("quiet", group, folder / group.label, deck, files))
            continue
        deck, files = timing_deck(cell, corner, group, indexed(ALL_POINTS), step_ps, pdk_root)
        runs.append(("table", group, folder / group.label, deck, files))
        deck, files = timing_deck(cell, corner, group, indexed(STEP_POINTS), FINE_STEP_PS, pdk_root)
        runs.append(("fine", group, folder / f"fine_{group.label}", deck, files))
    deck, probes = leakage_deck(cell, corner, pdk_root)
    runs.append(("leakage", None, folder / "leakage", deck, probes))
    return groups, senses, runs


def measure_files(cell, corner, group, folder, files):
    names = [f"v(n_{group.pin.lower()})", f"v(n_{group.output.lower()})", "i(vvdd)", "i(vin)"]
    edges = {}
    for key, slew, load, name in files:
        data = read_waveform(Path(folder) / name, names)
        label = f"{cell.name} {corner.name} {group.label} at {slew:g} ns, {load:g} pF"
        edges[key] = measure_edge(data, corner.vdd, slew, load, group.output_rises, label, origin(group, load))
    return edges


def measure_points(cell, corner, points, work, pdk_root, step_ps=STEP_PS):
    groups, _ = arc_groups(cell)
    init = spiceinit(pdk_root)
    results = {}
    for group in groups:
        if group.output_rises is None:
            continue
        folder = Path(work) / corner.name / cell.name / f"spot_{group.label}"
        deck, files = timing_deck(cell, corner, group, [(point, *point) for point in points], step_ps, pdk_root)
        run_ngspice(folder, deck, init)
        results[group] = measure_files(cell, corner, group, folder, files)
    return results


def leakage_power(cell, corner, currents):
    # inputs held high feed gate leakage through the cell, so their power counts as well;
    # the kit's inverter figures agree with this sum and not with the supply alone
    states = []
    names = leakage_names(cell)
    for number, state in enumerate(leakage_states(cell)):
        power = -currents[f"i(vvdd{number})"] * corner.vdd
        for pin, level in zip(names, state):
            if pin in cell.inputs:
                power -= currents[f"i(vin{number}_{pin.lower()})"] * corner.vdd * level
        when = "&".join(pin if level else f"!{pin}" for pin, level in zip(names, state))
        states.append((when, power * 1e12))
    return states


def constraint_lines(checks):
    lines = []
    for check, table in checks.items():
        if np.ndim(table) == 1:
            lines.append(f"{check.label} (ps): {check.pin} slew across "
                         + " ".join(f"{slew:g}" for slew in CONSTRAINT_SLEWS) + " ns")
            lines.append("  " + " ".join(f"{value * 1e3:8.0f}" for value in table))
            continue
        lines.append(f"{check.label} (ps): {check.pin} slew down, {check.related} slew across "
                     + " ".join(f"{slew:g}" for slew in CONSTRAINT_SLEWS) + " ns")
        for slew, row in zip(CONSTRAINT_SLEWS, table):
            lines.append(f"  {slew:<6g} " + " ".join(f"{value * 1e3:8.0f}" for value in row))
    return lines


def constraint_heading(cell, corner):
    if cell.kind == "latch":
        return (f"latch constraints {cell.name} {corner.name}: least setup at which D to Q is at most "
                f"{PUSH_OUT_SHARE:.0%} over its value with early data, least hold at which Q moves less than "
                f"{GLITCH_SHARE:.0%} of VDD, least GATE pulse that writes D, Q ending within {GLITCH_SHARE:.0%} "
                f"of VDD of its new rail and never sagging back by as much, {CONSTRAINT_LOAD:g} pF load")
    return (f"input constraints {cell.name} {corner.name}: least setup and hold at which the output peaks below "
            f"{GLITCH_SHARE:.0%} of VDD, {CONSTRAINT_LOAD:g} pF load")


def finish_cell(cell, corner, groups, senses, outcomes, checks=None):
    shape = (len(SLEWS), len(LOADS))
    measured = {}
    fine = {}
    quiet = {}
    leakage = None
    for kind, group, folder, payload, log in outcomes:
        if kind == "leakage":
            leakage = read_prints(log, [probe.lower() for probe in payload])
            continue
        found = {"table": measured, "fine": fine, "quiet": quiet}[kind]
        found[group] = measure_files(cell, corner, group, folder, payload)

    entries = []
    for group in measured:
        for point in STEP_POINTS:
            coarse, exact = measured[group][point], fine[group][point]
            name = f"{group.pin}->{group.output} {group.table}"
            side = "".join(f" {pin}={value}" for pin, value in group.side)
            direction = "rise" if group.output_rises else "fall"
            entries.append((name + side, point, coarse.delay, exact.delay, "time"))
            entries.append((f"{group.pin}->{group.output} {direction}_transition{side}", point,
                            coarse.slew, exact.slew, "time"))
            entries.append((f"{group.pin}->{group.output} {direction}_power{side}", point,
                            coarse.energy, exact.energy, "energy"))
    lines, failures = step_check(entries, corner.vdd)

    def grid(edges, attribute):
        table = np.zeros(shape)
        for (i, j), edge in edges.items():
            table[i, j] = getattr(edge, attribute)
        return table

    pins = {pin: liberty.Pin(pin, "input") for pin in cell.inputs}
    capacitance = {pin: {True: [], False: []} for pin in cell.inputs}
    for group, edges in [*measured.items(), *quiet.items()]:
        capacitance[group.pin][group.input_rises].append([edge.capacitance for edge in edges.values()])
    for pin in cell.inputs:
        rises = np.concatenate(capacitance[pin][True]) if capacitance[pin][True] else None
        falls = np.concatenate(capacitance[pin][False]) if capacitance[pin][False] else None
        if rises is None or falls is None:
            raise CharacteriseError(f"{cell.name}: no arc from {pin}, so no capacitance")
        pins[pin].rise_capacitance = float(rises.mean())
        pins[pin].fall_capacitance = float(falls.mean())
        pins[pin].rise_capacitance_range = (float(rises.min()), float(rises.max()))
        pins[pin].fall_capacitance_range = (float(falls.min()), float(falls.max()))

    outputs = []
    for output, function in cell.outputs.items():
        pin = liberty.Pin(output, "output", function=function)
        for related in cell.inputs:
            if (related, output) not in senses:
                continue
            # timing from the slowest side state, energy averaged over them; a domino data input
            # has a rising output edge only
            tables = {}
            for rises in (True, False):
                chosen = [edges for group, edges in measured.items()
                          if group.pin == related and group.output == output and group.output_rises == rises]
                if not chosen:
                    tables[rises] = (None, None, None)
                    continue
                tables[rises] = (liberty.Table(slowest([grid(edges, "delay") for edges in chosen]).tolist()),
                                 liberty.Table(slowest([grid(edges, "slew") for edges in chosen]).tolist()),
                                 liberty.Table(np.mean([grid(edges, "energy") for edges in chosen], axis=0).tolist()))
            if cell.kind != "domino" and None in (tables[True][0], tables[False][0]):
                raise CharacteriseError(f"{cell.name}: {related} to {output} lacks an output edge")
            pin.timings.append(liberty.Timing(
                related_pin=related, sense=senses[(related, output)], timing_type=timing_type(cell, related),
                cell_rise=tables[True][0], cell_fall=tables[False][0],
                rise_transition=tables[True][1], fall_transition=tables[False][1],
                rise_energy=tables[True][2], fall_energy=tables[False][2]))
        outputs.append(pin)

    # setup, hold and pulse width, the latest over side states and over a latch's two data edges
    for check, table in (checks or {}).items():
        table = np.atleast_2d(table)
        found = [constraint for constraint in pins[check.pin].constraints
                 if (constraint.related_pin, constraint.timing_type) == (check.related, check.kind)]
        if found and getattr(found[0], check.table) is not None:
            values = np.maximum(getattr(found[0], check.table).values, table)
            setattr(found[0], check.table, liberty.Table(values.tolist()))
        elif found:
            setattr(found[0], check.table, liberty.Table(table.tolist()))
        else:
            pins[check.pin].constraints.append(liberty.Constraint(check.related, check.kind,
                                                                  **{check.table: liberty.Table(table.tolist())}))

    latch = ()
    if cell.kind == "latch":
        enable, data, _ = latch_pins(cell)
        pins[enable].clock = True
        latch = (enable, data)
    result = liberty.Cell(cell.name, cell.area, cell.kind, leakage=leakage_power(cell, corner, leakage),
                          pins=outputs + [pins[pin] for pin in cell.inputs], ports=tuple(cell.ports), latch=latch)
    return result, lines, failures


def characterise(cells, corner, work, jobs, pdk_root, step_ps=STEP_PS, report=print):
    init = spiceinit(pdk_root)
    results = {}
    errors = {}
    plans = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for cell in cells:
            if cell.kind in ("tap", "fill"):
                results[cell.name] = liberty.Cell(cell.name, cell.area, cell.kind)
                continue
            if cell.kind not in ("static", "domino", "latch"):
                errors[cell.name] = f"{cell.name}: kind {cell.kind!r} is not characterised yet"
                continue
            try:
                groups, senses, runs = plan_cell(cell, corner, work, pdk_root, step_ps)
            except (CharacteriseError, liberty.LibertyError) as error:
                errors[cell.name] = str(error)
                continue

            # the bisections go first, as each runs its decks one after another
            checks = [(check, pool.submit(constraint_table, cell, corner, check, work, pdk_root, init, step_ps))
                      for check in constraint_checks(cell, groups)]
            futures = [(kind, group, folder, payload, pool.submit(run_ngspice, folder, deck, init))
                       for kind, group, folder, deck, payload in runs]
            plans[cell.name] = (cell, groups, senses, futures, checks)
        for name, (cell, groups, senses, futures, checks) in plans.items():
            try:
                outcomes = [(kind, group, folder, payload, future.result())
                            for kind, group, folder, payload, future in futures]
                tables = {check: future.result() for check, future in checks}
                result, lines, failures = finish_cell(cell, corner, groups, senses, outcomes, tables)
            except (CharacteriseError, OSError) as error:
                for *_, future in futures + checks:
                    future.cancel()
                errors[name] = str(error)
                continue
            report(f"step check {name} {corner.name}: {STEP_PS:g} ps against {FINE_STEP_PS:g} ps maximum step")
            for line in lines:
                report("  " + line)
            if tables:
                report(constraint_heading(cell, corner))
                for line in constraint_lines(tables):
                    report("  " + line)
            if failures:
                errors[name] = f"{name}: step check failed: " + "; ".join(failures)
                continue
            results[name] = result
    return [results[cell.name] for cell in cells if cell.name in results], errors


# command line

def command_line(arguments):
    words = ["python", "-m", "aglay.characterise", "--corner", arguments.corner, "--cells", *arguments.cells]
    if arguments.netlists:
        words += ["--netlists", str(arguments.netlists)]
    if arguments.lef:
        words += ["--lef", str(arguments.lef)]
    for area in arguments.area:
        words += ["--area", area]
    if Path(arguments.table).resolve() != CELL_TABLE:
        words += ["--table", str(arguments.table)]
    words += ["--out", str(arguments.out)]
    return shlex.join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aglay.characterise")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef")
    parser.add_argument("--area", action="append", default=[], metavar="CELL=UM2")
    parser.add_argument("--table", default=str(CELL_TABLE))
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    corner = CORNERS[arguments.corner]
    try:
        table = read_cell_table(arguments.table)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    areas = lef_areas(arguments.lef) if arguments.lef else {}
    for item in arguments.area:
        name, _, value = item.partition("=")
        areas[name] = float(value)

    cells = []
    problems = []
    for name in arguments.cells:
        try:
            cell = cell_spec(name, table)
            if name not in areas:
                raise CharacteriseError(f"{name}: no area (no LEF macro and no --area)")
            cell.area = areas[name]
            if cell.kind not in ("tap", "fill"):
                cell.netlist = Path(arguments.netlists) / f"{name}.spice"
                if not cell.netlist.is_file():
                    raise CharacteriseError(f"{name}: no netlist {cell.netlist}")
                cell.ports = subckt_ports(cell.netlist, name)
        except CharacteriseError as error:
            problems.append(str(error))
            continue
        cells.append(cell)
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        return 1

    start = time.monotonic()
    results, errors = characterise(cells, corner, arguments.work, arguments.jobs, pdk_root)
    if errors:
        for message in errors.values():
            print(f"error: {message}", file=sys.stderr)
        print(f"{arguments.out} not written", file=sys.stderr)
        return 1
    conditions = liberty.Conditions(corner.name, corner.vdd, corner.temperature)
    liberty.write_library(arguments.out, results, conditions, SLEWS, LOADS, command_line(arguments),
                          CONSTRAINT_SLEWS)
    print(f"wrote {arguments.out}: {len(results)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
