import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from aglay import liberty
from aglay.characterise import LOADS, SLEWS

# gate charge over a full swing with source, drain and bulk at VDD, per um2 of drawn gate, from
# ngspice with mos_tt at 1.20 V and 25 C, l = 0.13 um and pre_layout = 0 as Magic's extraction
# states it; 1.00 fF at w = 1.09 um, and 7.01 to 7.11 fF/um2 from w = 0.5 to 4 um. With
# pre_layout = 1 the same gate gives 10.98 fF/um2, and at l = 0.5 um 8.55, so either stops the check.
GATE_FF_PER_UM2 = {"sg13_lv_pmos": 7.07}
GATE_LENGTH_UM = 0.13
GATE_VOLTAGE = 1.2
GATE_TEMPERATURE = 25.0

TOLERANCE = 0.30
CELL = "aglay_inv_1"
POINT = (SLEWS[0], LOADS[0])

# the kit's rise plus fall is compared only where its neighbours agree
KIT_STEP = 0.05

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)


class EnergyError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass
class Result:
    cell: str
    slew: float
    load: float
    vdd: float
    rise: float
    fall: float
    output_farads: float
    output_count: int
    gate_farads: float
    gates: list

    @property
    def difference(self):
        return self.rise - self.fall

    @property
    def hand(self):
        return self.vdd ** 2 * (self.output_farads + 2 * self.gate_farads)

    @property
    def ratio(self):
        return self.difference / self.hand

    @property
    def passed(self):
        return abs(self.ratio - 1) <= TOLERANCE


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise EnergyError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


# extracted netlist

def read_subckt(path, cell):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyError(f"cannot read {path}: {error}") from None
    text = re.sub(r"\n\+", " ", text)

    ports = None
    devices = []
    capacitors = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            return ports, devices, capacitors
        if keyword == ".subckt":
            raise EnergyError(f"{where}: .subckt inside {cell}")
        if keyword.startswith("."):
            continue
        positional = [word for word in words if "=" not in word]
        if keyword.startswith("x"):
            if len(positional) < 3:
                raise EnergyError(f"{where}: device {words[0]} has no model")
            parameters = {}
            for word in words:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            devices.append(Device(words[0], positional[1:-1], positional[-1], parameters))
        elif keyword.startswith("c"):
            if len(positional) < 4:
                raise EnergyError(f"{where}: capacitor {words[0]} needs two nodes and a value")
            try:
                farads = spice_number(positional[3])
            except EnergyError as error:
                raise EnergyError(f"{where}: {error}") from None
            capacitors.append(Capacitor(words[0], positional[1], positional[2], farads))
        else:
            # a resistor would split the output into subnodes that this sum does not see
            raise EnergyError(f"{where}: {words[0]} is neither a device nor a capacitor")
    if ports is None:
        raise EnergyError(f"{path}: no .subckt {cell}")
    raise EnergyError(f"{path}: .subckt {cell} has no .ends")


def parameter(device, key, default=None):
    if key not in device.parameters:
        if default is None:
            raise EnergyError(f"{device.name}: no {key}=")
        return default
    try:
        return spice_number(device.parameters[key])
    except EnergyError as error:
        raise EnergyError(f"{device.name}: {key}: {error}") from None


def output_capacitance(capacitors, output):
    found = [capacitor for capacitor in capacitors
             if output in (capacitor.first, capacitor.second) and capacitor.first != capacitor.second]
    return sum(capacitor.farads for capacitor in found), len(found)


def pmos_gates(devices, pin):
    gates = []
    for device in devices:
        if "pmos" not in device.model.lower() or len(device.nodes) < 2 or device.nodes[1] != pin:
            continue
        if device.model not in GATE_FF_PER_UM2:
            raise EnergyError(f"{device.name}: no gate figure for {device.model}")
        width = parameter(device, "w") * 1e6
        length = parameter(device, "l") * 1e6
        count = parameter(device, "m", 1.0)
        if abs(length - GATE_LENGTH_UM) > 0.0005:
            raise EnergyError(f"{device.name}: l = {length:g} um, and the gate figure holds at "
                              f"{GATE_LENGTH_UM:g} um only")
        if parameter(device, "pre_layout", 1.0) != 0:
            raise EnergyError(f"{device.name}: pre_layout is not 0, and the gate figure is for extracted devices")
        farads = GATE_FF_PER_UM2[device.model] * width * length * count * 1e-15
        gates.append((device.name, width, length, count, farads))
    return gates


# liberty

def internal_power(library, cell, input_pin, output_pin):
    try:
        output = library.one("cell", cell).one("pin", output_pin)
        groups = [group for group in output.find("internal_power")
                  if group.attributes.get("related_pin") == input_pin]
        if len(groups) != 1:
            raise EnergyError(f"{cell}: {len(groups)} internal_power groups of {output_pin} related to {input_pin}")
        return groups[0].one("rise_power"), groups[0].one("fall_power")
    except liberty.LibertyError as error:
        raise EnergyError(str(error)) from None


def table_entry(library, table, point):
    if not table.arguments:
        raise EnergyError(f"{table.kind}: no template named")
    try:
        templates = library.find("power_lut_template", table.arguments[0])
        if len(templates) != 1:
            raise EnergyError(f"{table.kind}: no power_lut_template {table.arguments}")
        variables = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
        if variables != ("input_transition_time", "total_output_net_capacitance"):
            raise EnergyError(f"{table.kind}: template variables {variables}")
        slews, loads = liberty.template_index(library, table)
        rows = liberty.table_values(table)
    except liberty.LibertyError as error:
        raise EnergyError(str(error)) from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise EnergyError(f"{table.kind}: {len(rows)} rows do not match {len(slews)} by {len(loads)} indices")
    slew, load = point
    row = [position for position, value in enumerate(slews) if abs(value - slew) <= 1e-9 * abs(slew)]
    column = [position for position, value in enumerate(loads) if abs(value - load) <= 1e-9 * abs(load)]
    if not row or not column:
        raise EnergyError(f"{table.kind}: ({slew:g} ns, {load:g} pF) is not a table point")
    return rows[row[0]][column[0]]


def conditions(library):
    voltage_unit = library.attributes.get("voltage_unit")
    load_unit = library.complex_values("capacitive_load_unit")
    if voltage_unit != "1V" or [word.lower() for word in (load_unit[0] if load_unit else [])] != ["1", "pf"]:
        raise EnergyError(f"units {voltage_unit} and {load_unit}, expected 1V and (1, pf)")
    try:
        vdd = float(library.attributes["nom_voltage"])
        temperature = float(library.attributes["nom_temperature"])
    except (KeyError, ValueError) as error:
        raise EnergyError(f"no nominal voltage and temperature: {error}") from None
    if abs(vdd - GATE_VOLTAGE) > 1e-6 or abs(temperature - GATE_TEMPERATURE) > 1e-6:
        raise EnergyError(f"library at {vdd:g} V and {temperature:g} C, and the gate figure holds at "
                          f"{GATE_VOLTAGE:g} V and {GATE_TEMPERATURE:g} C only")
    return vdd


# the check

def check(liberty_path, netlist_path, cell=CELL, input_pin="A", output_pin="Y", point=POINT):
    try:
        library = liberty.read(liberty_path)
    except liberty.LibertyError as error:
        raise EnergyError(str(error)) from None
    vdd = conditions(library)
    rise_table, fall_table = internal_power(library, cell, input_pin, output_pin)
    rise = table_entry(library, rise_table, point)
    fall = table_entry(library, fall_table, point)

    ports, devices, capacitors = read_subckt(netlist_path, cell)
    missing = [pin for pin in (input_pin, output_pin) if pin not in ports]
    if missing:
        raise EnergyError(f"{netlist_path}: {', '.join(missing)} not a port of {cell}")
    if not capacitors:
        raise EnergyError(f"{netlist_path}: {cell} has no parasitic capacitor, so it is not an extraction")

    # the drain diffusions are left out: the NMOS one charges from VDD on the rising edge and
    # the PMOS one, to the NWell at VDD, on the falling edge, so they nearly cancel here
    output_farads, output_count = output_capacitance(capacitors, output_pin)
    gates = pmos_gates(devices, input_pin)
    if not gates:
        raise EnergyError(f"{netlist_path}: no PMOS gate on {input_pin}")
    return Result(cell=cell, slew=point[0], load=point[1], vdd=vdd, rise=rise * 1e-12, fall=fall * 1e-12,
                  output_farads=output_farads, output_count=output_count,
                  gate_farads=sum(gate[-1] for gate in gates), gates=gates)


def report(result, output_pin="Y"):
    gates = ", ".join(f"{name} w {width:g} um l {length:g} um" + (f" m {count:g}" if count != 1 else "")
                      for name, width, length, count, _ in result.gates)
    rows = [
        ("rise_power", f"{result.rise * 1e15:.3f} fJ"),
        ("fall_power", f"{result.fall * 1e15:.3f} fJ"),
        ("rise - fall", f"{result.difference * 1e15:.3f} fJ"),
        (f"output node {output_pin}", f"{result.output_farads * 1e15:.3f} fF ({result.output_count} capacitors)"),
        ("PMOS gate", f"{result.gate_farads * 1e15:.3f} fF ({gates})"),
        ("hand figure", f"{result.hand * 1e15:.3f} fJ = {result.vdd:g}^2 V^2 x "
                        f"({result.output_farads * 1e15:.3f} + 2 x {result.gate_farads * 1e15:.3f}) fF"),
        ("measured over hand", f"{result.ratio:.3f}, limit {1 - TOLERANCE:g} to {1 + TOLERANCE:g}"),
    ]
    lines = [f"energy {result.cell} at {result.slew:g} ns, {result.load:g} pF, {result.vdd:g} V"]
    lines += [f"  {name:<20} {value}" for name, value in rows]
    lines.append(f"energy {result.cell}: {'pass' if result.passed else 'FAIL'}")
    return lines


# point for the kit comparison

def largest_step(table, row, column):
    value = table[row][column]
    steps = []
    for other_row, other_column in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)):
        if 0 <= other_row < len(table) and 0 <= other_column < len(table[other_row]):
            if value <= 0:
                return float("inf")
            steps.append(abs(table[other_row][other_column] / value - 1))
    return max(steps) if steps else float("inf")


def steady_point(table, tolerance=KIT_STEP):
    # the entry whose neighbours one step along either index differ least from it
    if not table or not table[0] or any(len(row) != len(table[0]) for row in table):
        raise EnergyError("the table is empty or not rectangular")
    steps = {(row, column): largest_step(table, row, column)
             for row in range(len(table)) for column in range(len(table[0]))}
    best = min(steps, key=lambda point: (steps[point], point))
    if steps[best] > tolerance:
        raise EnergyError(f"no table point whose neighbours agree within {tolerance:.0%} "
                          f"(steadiest {best}, {steps[best]:.1%})")
    return best, steps[best]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aglay.energy")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--input", default="A")
    parser.add_argument("--output", default="Y")
    parser.add_argument("--slew", type=float, default=POINT[0], help="ns")
    parser.add_argument("--load", type=float, default=POINT[1], help="pF")
    arguments = parser.parse_args(argv)

    try:
        result = check(arguments.liberty, arguments.netlist, arguments.cell, arguments.input, arguments.output,
                       (arguments.slew, arguments.load))
    except EnergyError as error:
        print(f"error: energy {arguments.cell}: {error}", file=sys.stderr)
        return 1
    for line in report(result, arguments.output):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
