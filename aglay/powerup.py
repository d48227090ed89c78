import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aglay import characterise as ch
from aglay import verilog

# a level is a rail within this share of VDD, held over the last TAIL_NS of the run
LEVEL = 0.1
TAIL_NS = 1.0

# the supply rises from 0 V with no initial condition, or stands at VDD from a DC point
RAMP_NS = 0.1
SETTLE_NS = 5.0
STEP_PS = 1.0
LOAD_FF = 4.0

# ramped: clock at 0, other inputs held at 0 or rising with the supply
DATA = ("low", "rising")
UNKNOWN = ("x", "z")

# icarus modes: 1800-2012 sets declared values before time zero without an event
MODES = {"default": [], "-g2012": ["-g2012"]}


class PowerUpError(Exception):
    pass


@dataclass(frozen=True)
class Start:
    """Input levels ('0', '1' or 'rising') with the supply ramped or at VDD from time zero."""
    ramp: bool
    levels: tuple

    @property
    def name(self):
        inputs = ", ".join(f"{pin} {level}" for pin, level in self.levels)
        return f"{'supply ramp' if self.ramp else 'VDD from time zero'}, {inputs}"

    @property
    def folder(self):
        words = ["ramp" if self.ramp else "steady"] + [f"{pin}{level[0]}" for pin, level in self.levels]
        return "_".join(words)


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    start: str
    mode: str
    output: str
    volts: float
    level: str
    model: str
    decided: bool = False

    @property
    def passed(self):
        """x or z passes only where the inputs leave the state open."""
        return self.model == self.level or (self.model in UNKNOWN and not self.decided)

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.cell} {self.corner} {self.start}: {self.output} = {self.volts:.4g} V ({self.level}), "
                f"model {self.model} ({self.mode}): {verdict}")


def clock_pin(cell):
    """The pin held at 0 while the supply rises, or None for a cell with no state."""
    if cell.kind == "latch":
        return verilog.latch_pins(cell.name, {"latch": cell.latch, "inputs": cell.inputs})[0]
    if cell.kind == "domino":
        if verilog.DOMINO_CLOCK not in cell.inputs:
            raise PowerUpError(f"{cell.name}: a domino cell needs the input {verilog.DOMINO_CLOCK}")
        return verilog.DOMINO_CLOCK
    return None


def stop_ns():
    return RAMP_NS + SETTLE_NS


def starts(cell):
    """The ramped starts with the clock at 0, then the starts at VDD with the clock at 1 that decide the
    state: a latch transparent at each D, a domino with every input at 1."""
    clock = clock_pin(cell)
    if not [pin for pin in cell.inputs if pin != clock]:
        raise PowerUpError(f"{cell.name}: no input besides {clock}")
    found = [Start(True, tuple((pin, "0" if pin == clock or level == "low" else "rising") for pin in cell.inputs))
             for level in DATA]
    for value in ("0", "1") if cell.kind == "latch" else ("1",):
        found.append(Start(False, tuple((pin, "1" if pin == clock else value) for pin in cell.inputs)))
    return found


def node(pin):
    return f"n_{pin.lower()}"


def deck(cell, corner, header, start):
    vdd = corner.vdd
    supply = f"pwl(0 0 {RAMP_NS:g}n {vdd:g})" if start.ramp else f"{vdd:g}"
    lines = [f"* {cell.name} at {corner.name}: {start.name}", *header,
             f"vvdd vdd 0 {supply}"]
    sources = {"0": "0", "1": f"{vdd:g}", "rising": supply}
    for pin, level in start.levels:
        lines.append(f"v{pin.lower()} {node(pin)} 0 {sources[level]}")
    for pin in cell.outputs:
        lines.append(f"c{pin.lower()} {node(pin)} 0 {LOAD_FF:g}f")
    lines.append(ch.instance(cell, "xdut", {pin: node(pin) for pin in cell.inputs + list(cell.outputs)}))
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_PS:g}p {stop_ns():g}n 0 {STEP_PS:g}p",
              f"wrdata powerup.txt {' '.join(f'v({node(pin)})' for pin in cell.outputs)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_level(time_ns, volts, vdd):
    """'1' or '0' where the output stays within LEVEL of a rail over the tail, else 'between'."""
    if time_ns[-1] < stop_ns() * (1 - 1e-6):
        raise PowerUpError(f"the run ends at {time_ns[-1]:.4g} ns, not {stop_ns():g} ns")
    tail = volts[time_ns >= time_ns[-1] - TAIL_NS]
    if np.all(tail >= (1 - LEVEL) * vdd):
        return "1"
    if np.all(tail <= LEVEL * vdd):
        return "0"
    return "between"


def transistor_levels(cell, corner, header, start, folder, pdk_root):
    names = [f"v({node(pin)})" for pin in cell.outputs]
    try:
        ch.run_ngspice(folder, deck(cell, corner, header, start), ch.spiceinit(pdk_root))
        wave = ch.read_waveform(Path(folder) / "powerup.txt", names)
    except (ch.CharacteriseError, OSError) as error:
        raise PowerUpError(f"{cell.name} {corner.name} {start.name}: {error}") from None
    time_ns = wave[:, 0] * 1e9
    return {pin: (float(wave[-1, column]), settled_level(time_ns, wave[:, column], corner.vdd))
            for column, pin in enumerate(cell.outputs, start=1)}


# gate-level

def bench(cell, start):
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    for pin, level in start.levels:
        lines.append(f"  reg {pin} = 1'b{0 if level == '0' else 1};")
    for pin in cell.outputs:
        lines.append(f"  wire {pin};")
    connections = ", ".join(f".{pin}({pin})" for pin in cell.inputs + list(cell.outputs))
    lines.append(f"  {cell.name} dut ({connections});")
    lines.append("  initial begin")
    lines.append(f"    #{stop_ns():g};")
    lines += [f'    $display("state {pin} %b", {pin});' for pin in cell.outputs]
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def read_states(text, outputs):
    states = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "state":
            continue
        if len(words) != 3 or words[1] not in outputs or words[2] not in ("0", "1") + UNKNOWN:
            raise PowerUpError(f"cannot read the model's state from {line.strip()!r}")
        if words[1] in states:
            raise PowerUpError(f"state of {words[1]} printed twice")
        states[words[1]] = words[2]
    missing = [pin for pin in outputs if pin not in states]
    if missing:
        raise PowerUpError(f"the model gave no state for {', '.join(missing)}")
    return states


def model_states(cell, start, model, folder):
    """Each output's value in the Verilog model at the end of the ngspice run, in each Icarus mode."""
    model = Path(model)
    if not model.is_file():
        raise PowerUpError(f"{model}: no Verilog model")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench(cell, start), encoding="utf-8")
    states = {}
    for mode, flags in MODES.items():
        binary = folder / f"bench.{mode.lstrip('-')}.vvp"
        try:
            compiled = subprocess.run(["iverilog", "-gspecify", *flags, "-o", str(binary), str(model.resolve()),
                                       "bench.v"], cwd=folder, capture_output=True, text=True)
            if compiled.returncode != 0:
                raise PowerUpError(f"{cell.name}: iverilog failed ({mode}): {compiled.stderr.strip()}")
            run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise PowerUpError(f"{cell.name}: {error}") from None
        if run.returncode != 0:
            raise PowerUpError(f"{cell.name}: vvp failed ({mode}): {(run.stdout + run.stderr).strip()}")
        states[mode] = read_states(run.stdout, list(cell.outputs))
    return states


# check

def compare(cell, corner, start, levels, states):
    return [Case(cell.name, corner.name, start.name, mode, pin, volts, level, states[mode][pin], not start.ramp)
            for pin, (volts, level) in levels.items() for mode in MODES]


def cell_cases(cell, corners, model, work, pdk_root):
    cases = []
    for corner in corners:
        header = ch.deck_header(cell, corner, pdk_root, "")[1:]
        for start in starts(cell):
            folder = Path(work) / cell.name / f"{corner.name}_{start.folder}"
            levels = transistor_levels(cell, corner, header, start, folder, pdk_root)
            cases += compare(cell, corner, start, levels, model_states(cell, start, model, folder))
    return cases


def load_cell(name, table, netlists):
    cell = ch.cell_spec(name, table)
    if clock_pin(cell) is None:
        return cell
    cell.netlist = Path(netlists) / f"{name}.spice"
    if not cell.netlist.is_file():
        raise PowerUpError(f"{name}: no netlist {cell.netlist}")
    cell.ports = ch.subckt_ports(cell.netlist, name)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aglay.powerup")
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--corner", action="append", choices=sorted(ch.CORNERS),
                        help="default: every corner of the limits file")
    parser.add_argument("--table", default=str(ch.CELL_TABLE))
    parser.add_argument("--work", default="build/powerup")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    corners = [ch.CORNERS[name] for name in arguments.corner or ch.CORNERS]
    cases = []
    try:
        table = ch.read_cell_table(arguments.table)
        for name in arguments.cells:
            cell = load_cell(name, table, arguments.netlists)
            if clock_pin(cell) is None:
                print(f"{name}: {cell.kind}, no state at power-up")
                continue
            cases += cell_cases(cell, corners, arguments.verilog, arguments.work, pdk_root)
    except (PowerUpError, ch.CharacteriseError, verilog.VerilogError, OSError) as error:
        print(f"error: power-up: {error}", file=sys.stderr)
        return 1
    for case in cases:
        print(case.line())
    failed = [case for case in cases if not case.passed]
    print(f"power-up: {len(cases) - len(failed)} of {len(cases)} cases agree with {arguments.verilog}")
    return 1 if failed or not cases else 0


if __name__ == "__main__":
    sys.exit(main())
