import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aglay import cdl
from aglay import characterise as ch

CELL = "aglay_dand2_1"
INPUTS = ("CLK", "A", "B")
OUTPUT = "Y"

# limits
LEVEL = 0.1
FLOOR_V = 0.6
HOLD_NS = 1000.0

# stimulus (ns) and load
PRECHARGE_NS = 2.0
EDGE_NS = 0.05
SETTLE_NS = 1.0
LOAD_FF = 4.0

# A rises from 0 to VDD over 200 us in at least 20000 steps. Near the keeper's trip point dyn
# follows A slowly: a 20 ns ramp read 26 to 31 mV high, and this one moves by under 0.1 mV
# when made ten times slower. It stands in for a DC operating point, which with CLK at 1 can
# settle dyn on either of its two stable states.
RAMP_NS = 200000.0
FLOOR_STEPS = 20000
HOLD_STEP_PS = 1000.0

# the two held-off states; A = B = 1 evaluates
STATES = {"a0": {"A": 0, "B": 1}, "b0": {"A": 1, "B": 0}}


class KeeperError(Exception):
    pass


@dataclass(frozen=True)
class Held:
    peak: float
    dip: float
    droop: float


@dataclass
class Run:
    header: list
    cell: ch.CellSpec
    vdd: float
    folder: Path
    pdk_root: Path


# netlist and header

def spice_from_cdl(path, folder):
    try:
        cell = cdl.read(path)
    except cdl.CdlError as error:
        raise KeeperError(str(error)) from None
    if cell.name != CELL:
        raise KeeperError(f"{path}: holds {cell.name}, not {CELL}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    target = Path(folder) / f"{CELL}.spice"
    target.write_text("\n".join(cdl.subckt(cell)) + "\n", encoding="utf-8")
    return target


def cell_spec(netlist, folder):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KeeperError(f"{netlist}: no netlist")
    if netlist.suffix.lower() == ".cdl":
        netlist = spice_from_cdl(netlist, folder)
    try:
        ports = ch.subckt_ports(netlist, CELL)
    except (ch.CharacteriseError, OSError, UnicodeDecodeError) as error:
        raise KeeperError(str(error)) from None
    named = sorted(cdl.rail(port) or port for port in ports)
    if named != sorted(INPUTS + (OUTPUT, "VDD", "VSS")):
        raise KeeperError(f"{netlist}: {CELL} has ports {' '.join(ports)}, expected CLK A B Y VDD VSS")
    return ch.CellSpec(name=CELL, kind="domino", inputs=list(INPUTS), outputs={OUTPUT: "CLK & A & B"},
                       netlist=netlist.resolve(), ports=ports)


def signoff_header(path, cell, temperature):
    # signoff's header holds the models and .temp; the netlist is included after it
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KeeperError(f"{path}: cannot read the deck header: {error}") from None
    if not any(line.strip().lower().startswith(".lib") for line in lines):
        raise KeeperError(f"{path}: the deck header loads no models")
    stated = [line.split()[1] for line in lines if line.strip().lower().startswith(".temp") and len(line.split()) > 1]
    if not stated:
        lines.append(f".temp {temperature:g}")
    elif any(abs(number(value, f"{path}: .temp") - temperature) > 1e-9 for value in stated):
        raise KeeperError(f"{path}: .temp {' '.join(stated)} against SIGNOFF_TEMP {temperature:g}")
    return lines + [f".include {cell.netlist}"]


def kit_header(cell, process, temperature, pdk_root):
    corner = ch.Corner(f"{process}_{temperature:g}C", f"mos_{process}", 0.0, temperature)
    return ch.deck_header(cell, corner, pdk_root, "")[1:]


# decks

def nodes(suffix=""):
    return {pin: f"n_{pin.lower()}{suffix}" for pin in INPUTS + (OUTPUT,)}


def clock(vdd):
    return f"pwl(0 0 {PRECHARGE_NS:g}n 0 {PRECHARGE_NS + EDGE_NS:g}n {vdd:g})"


def ramp_start():
    return PRECHARGE_NS + EDGE_NS + SETTLE_NS


def floor_deck(run, ramp_ns=RAMP_NS):
    vdd = run.vdd
    start = ramp_start()
    pins = nodes()
    lines = [f"* {CELL} keeper noise floor at {vdd:g} V", *run.header,
             f"vvdd vdd 0 {vdd:g}",
             f"vclk {pins['CLK']} 0 {clock(vdd)}",
             f"va {pins['A']} 0 pwl(0 0 {start:g}n 0 {start + ramp_ns:g}n {vdd:g})",
             f"vb {pins['B']} 0 {vdd:g}",
             f"cload {pins['Y']} 0 {LOAD_FF:g}f",
             ch.instance(run.cell, "xdut", pins),
             ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             f"stop when v({pins['Y']}) > {vdd / 2:g} when time > {start:g}n",
             f"tran 1p {start + ramp_ns + SETTLE_NS:g}n 0 {ramp_ns * 1e3 / FLOOR_STEPS:g}p",
             f"wrdata floor.txt v({pins['A']}) v({pins['Y']})",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def holdoff_names():
    return [name for state in STATES for name in (f"v(n_y_{state})", f"v(x{state}.dyn)")]


def holdoff_deck(run, step_ps=HOLD_STEP_PS):
    vdd = run.vdd
    lines = [f"* {CELL} keeper hold-off at {vdd:g} V", *run.header,
             f"vvdd vdd 0 {vdd:g}",
             f"vclk n_clk 0 {clock(vdd)}"]
    for state, levels in STATES.items():
        pins = {**nodes(f"_{state}"), "CLK": "n_clk"}
        for pin, level in levels.items():
            lines.append(f"v{pin.lower()}_{state} {pins[pin]} 0 {vdd * level:g}")
        lines.append(f"cload_{state} {pins['Y']} 0 {LOAD_FF:g}f")
        lines.append(ch.instance(run.cell, f"x{state}", pins))

    # the droop of dyn is some microvolts, under the default tolerance of about a millivolt
    lines += [".options reltol=1e-6",
              ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {PRECHARGE_NS + EDGE_NS + HOLD_NS:g}n 0 {step_ps:g}p",
              f"wrdata holdoff.txt {' '.join(holdoff_names())}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement

def measure_floor(data, vdd, start_ns=None):
    """A's level where Y first rises through 10 % of VDD, with A rising from start_ns."""
    start_ns = ramp_start() if start_ns is None else start_ns
    time = data[:, 0] * 1e9
    level = LEVEL * vdd
    if time[0] > PRECHARGE_NS or time[-1] < start_ns:
        raise KeeperError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} ns, not the clock edge and ramp start")
    before = data[(time >= PRECHARGE_NS) & (time <= start_ns), 2]
    if before.size == 0 or np.max(before) >= level:
        raise KeeperError(f"Y reached 10 % of VDD before A rose, so the cell did not precharge and hold")
    found = ch.crossing(time, data[:, 2], level, True, start_ns)
    if found is None:
        raise KeeperError(f"Y never reached 10 % of VDD; A reached {data[-1, 1]:.3g} V")
    return float(np.interp(found, time, data[:, 1]))


def measure_holdoff(data, vdd):
    """Each state's peak of Y after CLK rises, and dyn's lowest and final levels below VDD, in V."""
    time = data[:, 0] * 1e9
    end = PRECHARGE_NS + EDGE_NS + HOLD_NS
    if time[0] > PRECHARGE_NS or time[-1] < end * (1 - 1e-6):
        raise KeeperError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} ns, not the {HOLD_NS:g} ns evaluation")
    window = time >= PRECHARGE_NS
    results = {}
    for number, state in enumerate(STATES):
        output, dyn = data[window, 1 + 2 * number], data[window, 2 + 2 * number]
        results[state] = Held(peak=float(np.max(output)), dip=float(vdd - np.min(dyn)), droop=float(vdd - dyn[-1]))
    return results


def worst(results):
    """The state whose Y peaks highest, and the greatest dip and droop of dyn over the states."""
    if not results:
        raise KeeperError("no held-off state to pick from")
    state = max(results, key=lambda name: results[name].peak)
    return state, Held(peak=results[state].peak, dip=max(held.dip for held in results.values()),
                       droop=max(held.droop for held in results.values()))


# judging

def floor_failures(floor):
    if not floor >= FLOOR_V:
        return [f"noise floor {floor:.4g} V is below {FLOOR_V:g} V"]
    return []


def holdoff_failures(results, vdd):
    failures = []
    for state, held in results.items():
        if not held.peak <= LEVEL * vdd:
            failures.append(f"held off with {state}: Y peaks at {held.peak * 1e3:.4g} mV, "
                            f"over {LEVEL * vdd * 1e3:.4g} mV")
    return failures


# runs

def simulate(run, deck, name, columns):
    folder = Path(run.folder) / name
    try:
        ch.run_ngspice(folder, deck, ch.spiceinit(run.pdk_root))
        return ch.read_waveform(folder / f"{name}.txt", columns)
    except ch.CharacteriseError as error:
        raise KeeperError(str(error)) from None


def noise_floor(run, ramp_ns=RAMP_NS):
    data = simulate(run, floor_deck(run, ramp_ns), "floor", ["v(n_a)", "v(n_y)"])
    return measure_floor(data, run.vdd)


def holdoff(run, step_ps=HOLD_STEP_PS):
    data = simulate(run, holdoff_deck(run, step_ps), "holdoff", holdoff_names())
    return measure_holdoff(data, run.vdd)


def figures(bench, run):
    if bench == "floor":
        floor = noise_floor(run)
        return {"noise_floor_v": floor}, floor_failures(floor)
    results = holdoff(run)
    values = {}
    for state, held in results.items():
        values[f"holdoff_peak_y_{state}_mv"] = held.peak * 1e3
        values[f"holdoff_dip_{state}_mv"] = held.dip * 1e3
        values[f"holdoff_droop_{state}_mv"] = held.droop * 1e3
    _, held = worst(results)
    values["holdoff_peak_y_mv"] = held.peak * 1e3
    values["holdoff_dip_mv"] = held.dip * 1e3
    values["holdoff_droop_mv"] = held.droop * 1e3
    values["holdoff_margin_mv"] = (LEVEL * run.vdd - held.peak) * 1e3
    return values, holdoff_failures(results, run.vdd)


# command line

def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise KeeperError(f"{name} is {text!r}, not a number") from None
    if not np.isfinite(value):
        raise KeeperError(f"{name} is {text!r}, not a number")
    return value


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python -m aglay.keeper")
    parser.add_argument("bench", choices=("floor", "holdoff"))
    parser.add_argument("--netlist", default=environment.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=environment.get("SIGNOFF_HEADER"),
                        help="deck header with the models; without one, --process picks the kit's")
    parser.add_argument("--process", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--vdd", default=environment.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", default=environment.get("SIGNOFF_TEMP"))
    parser.add_argument("--dir", default=environment.get("SIGNOFF_DIR"))
    parser.add_argument("--judge", action="store_true", help="exit 1 when a figure misses its limit")
    arguments = parser.parse_args(argv)

    try:
        for key in ("netlist", "vdd", "temp", "dir"):
            if not getattr(arguments, key):
                raise KeeperError(f"no {key}: give --{key} or set SIGNOFF_{key.upper()}")
        if not arguments.header and not arguments.process:
            raise KeeperError("no deck header: give --header, set SIGNOFF_HEADER or give --process")
        pdk_root = environment.get("PDK_ROOT")
        if not pdk_root:
            raise KeeperError("PDK_ROOT is not set")
        vdd = number(arguments.vdd, "the supply")
        temperature = number(arguments.temp, "the temperature")
        if vdd <= 0:
            raise KeeperError(f"the supply is {vdd:g} V")
        folder = Path(arguments.dir) / f"keeper_{arguments.bench}"
        cell = cell_spec(arguments.netlist, folder)
        if arguments.header:
            header = signoff_header(arguments.header, cell, temperature)
        else:
            header = kit_header(cell, arguments.process, temperature, pdk_root)
        values, failures = figures(arguments.bench, Run(header, cell, vdd, folder, Path(pdk_root)))
    except (KeeperError, ch.CharacteriseError, OSError) as error:
        print(f"error: keeper {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if arguments.judge and failures:
        for failure in failures:
            print(f"fail: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
