import argparse
import math
import shlex
import sys
from pathlib import Path

from aglay import liberty, table as table_file

CELL_TABLE = table_file.DEFAULT

# specify delays come from this (input slew, load) entry of the typical tables
SPECIFY_POINT = (2, 2)

# setup and hold limits come from this (constrained pin slew, related pin slew) entry
CONSTRAINT_POINT = (2, 2)
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")

DOMINO_CLOCK = "CLK"
DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall")


class VerilogError(Exception):
    pass


# state as sequential udps, which both icarus modes evaluate at time zero; an always block runs only on an
# input event, and -g2012 makes none for a declared value. neither has an initial statement, so each starts at x
PRIMITIVES = {
    "aglay_udp_latch": """// q follows data while enable is 1 and holds while it is 0
primitive aglay_udp_latch (q, enable, data);
  output q;
  input enable, data;
  reg q;

  table
  // enable data : q : q+
       1      0  : ? : 0;
       1      1  : ? : 1;
       0      ?  : ? : -;
       x      0  : 0 : -;
       x      1  : 1 : -;
  endtable
endprimitive""",
    "aglay_udp_domino": """// q is 0 while clock is 0, 1 once stack is 1 with clock at 1, and holds until clock falls
primitive aglay_udp_domino (q, clock, stack);
  output q;
  input clock, stack;
  reg q;

  table
  // clock stack : q : q+
       0     ?   : ? : 0;
       1     1   : ? : 1;
       1     0   : ? : -;
       1     x   : 1 : -;
       x     0   : 0 : -;
  endtable
endprimitive""",
}


def arc_delays(library, cell, output, related):
    """cell_rise and cell_fall of one arc at SPECIFY_POINT, with the index values there."""
    timings = [timing for timing in cell.one("pin", output).find("timing")
               if timing.attributes.get("related_pin") == related]
    if len(timings) != 1:
        raise VerilogError(f"{cell.arguments[0]}: {len(timings)} arcs from {related} to {output}")
    delays = []
    index = None
    for kind in ("cell_rise", "cell_fall"):
        table = timings[0].one(kind)
        first, second = liberty.template_index(library, table)
        values = liberty.table_values(table)
        row, column = SPECIFY_POINT
        if row >= len(first) or column >= len(second):
            raise VerilogError(f"{cell.arguments[0]}: {kind} has no entry {SPECIFY_POINT}")
        delays.append(values[row][column])
        index = (first[row], second[column])
    return delays, index


def table_point(library, table, point, where):
    """One entry of a table whose size matches its index, with the index values there."""
    try:
        first, second = liberty.template_index(library, table)
        values = liberty.table_values(table)
    except liberty.LibertyError as error:
        raise VerilogError(f"{where}: {table.kind}: {error}") from None
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise VerilogError(f"{where}: {table.kind} is not {len(first)} by {len(second)} like its index")
    row, column = point
    if row >= len(first) or column >= len(second):
        raise VerilogError(f"{where}: {table.kind} has no entry {point}")
    return values[row][column], (first[row], second[column])


def path_delays(library, cell, output, related, kinds, types=DELAY_TYPES):
    """The delay tables of one arc at SPECIFY_POINT, in the order of kinds."""
    where = f"{cell.arguments[0]} pin {output}"
    tables = {}
    for timing in cell.one("pin", output).find("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        if timing.attributes.get("timing_type", "combinational") not in types:
            continue
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                tables.setdefault(table.kind, []).append(table)
    if sorted(tables) != sorted(kinds) or any(len(found) != 1 for found in tables.values()):
        counts = ", ".join(f"{len(tables.get(kind, []))} {kind}" for kind in ("cell_rise", "cell_fall"))
        label = "" if types == DELAY_TYPES else " " + " or ".join(types)
        raise VerilogError(f"{where}: the{label} arc from {related} has {counts}, not one {' and one '.join(kinds)}")
    delays = []
    indexes = set()
    for kind in kinds:
        value, index = table_point(library, tables[kind][0], SPECIFY_POINT, where)
        delays.append(value)
        indexes.add(index)
    return delays, indexes


def constraint(library, cell, pin, related, timing_type, kind):
    """One setup or hold limit of an input against related, at CONSTRAINT_POINT."""
    where = f"{cell.arguments[0]} pin {pin}"
    groups = [timing for timing in cell.one("pin", pin).find("timing")
              if timing.attributes.get("timing_type") == timing_type
              and timing.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise VerilogError(f"{where}: {len(groups)} {timing_type} groups against {related}, not one")
    tables = groups[0].find(kind)
    if len(tables) != 1:
        raise VerilogError(f"{where}: {timing_type} against {related} has {len(tables)} {kind} tables, not one")
    table = tables[0]
    templates = library.find("lu_table_template", table.arguments[0]) if table.arguments else []
    if len(templates) != 1:
        raise VerilogError(f"{where}: {timing_type} {kind} has no template")
    axes = tuple(templates[0].attributes.get(variable) for variable in ("variable_1", "variable_2"))
    if axes != CONSTRAINT_AXES:
        raise VerilogError(f"{where}: {timing_type} {kind} is indexed by {axes}, not {CONSTRAINT_AXES}")
    return table_point(library, table, CONSTRAINT_POINT, where)


# the limits keep the Liberty's sign. IEEE 1364 asks for non-negative $setup and $hold limits, but a
# $setuphold with a 0 partner would put a limit in the model that no Liberty table holds, and Icarus Verilog
# parses these checks without evaluating them
def setup_check(pin, limit, data="negedge", reference=f"posedge {DOMINO_CLOCK}"):
    return f"    $setup({data} {pin}, {reference}, {liberty.number(limit)});"


def hold_check(pin, limit, data="posedge", reference=f"negedge {DOMINO_CLOCK}"):
    return f"    $hold({reference}, {data} {pin}, {liberty.number(limit)});"


def and_terms(expression):
    if expression[0] == "and":
        return and_terms(expression[1]) + and_terms(expression[2])
    return [expression]


def monotonic(expression):
    if expression[0] == "var":
        return True
    return expression[0] in ("and", "or") and monotonic(expression[1]) and monotonic(expression[2])


def evaluation(name, function):
    """The condition that discharges dyn, from a function of the form CLK & (...)."""
    terms = and_terms(liberty.parse_function(function))
    data = [term for term in terms if term != ("var", DOMINO_CLOCK)]
    if len(data) != len(terms) - 1 or not data:
        raise VerilogError(f"{name}: domino function {function!r} is not {DOMINO_CLOCK} & (inputs)")
    condition = data[0]
    for term in data[1:]:
        condition = ("and", condition, term)
    if DOMINO_CLOCK in liberty.variables(condition) or not monotonic(condition):
        raise VerilogError(f"{name}: domino function {function!r} must rise with its inputs and hold "
                           f"{DOMINO_CLOCK} only as its outer term")
    return condition


def domino_body(name, cell, library, ports, inputs, outputs):
    if len(outputs) != 1:
        raise VerilogError(f"{name}: a domino cell has one output, not {len(outputs)}")
    if DOMINO_CLOCK not in inputs:
        raise VerilogError(f"{name}: a domino cell needs the input {DOMINO_CLOCK}")
    (output, function), = outputs.items()
    condition = evaluation(name, function)
    used = liberty.variables(condition)
    data = [pin for pin in ports if pin in used]

    # dyn stays discharged once the stack has conducted, so Y holds 1 until precharge
    lines = [
        "  wire discharged;",
        "",
        f"  aglay_udp_domino udp (discharged, {DOMINO_CLOCK}, {liberty.to_verilog(condition)});",
        "",
        f"  assign {output} = discharged;",
        "",
        "  specify",
    ]
    found = {("primitive", "aglay_udp_domino")}
    (rise, fall), indexes = path_delays(library, cell, output, DOMINO_CLOCK, ("cell_rise", "cell_fall"))
    found |= {("delay", index) for index in indexes}
    lines.append(f"    ({DOMINO_CLOCK} => {output}) = ({liberty.number(rise)}, {liberty.number(fall)});")

    # a falling input never moves Y, so its path is edge-sensitive and carries the rise alone
    for pin in data:
        (rise,), indexes = path_delays(library, cell, output, pin, ("cell_rise",))
        found |= {("delay", index) for index in indexes}
        lines.append(f"    (posedge {pin} => ({output} +: {pin})) = {liberty.number(rise)};")
    for pin in data:
        setup, index = constraint(library, cell, pin, DOMINO_CLOCK, "setup_rising", "fall_constraint")
        found.add(("constraint", index))
        hold, index = constraint(library, cell, pin, DOMINO_CLOCK, "hold_falling", "rise_constraint")
        found.add(("constraint", index))
        lines += [setup_check(pin, setup), hold_check(pin, hold)]
    lines.append("  endspecify")
    return lines, found


# latches

LATCH_KEYS = ("enable", "data_in")


def latch_pins(name, entry):
    """The enable and data pins of a latch row of the cell table."""
    latch = entry.get("latch")
    if not isinstance(latch, dict) or sorted(latch) != sorted(LATCH_KEYS):
        raise VerilogError(f"{name}: a latch row needs latch = {{ enable = PIN, data_in = PIN }}, not {latch!r}")
    enable, data = latch["enable"], latch["data_in"]
    inputs = list(entry.get("inputs", []))
    if enable == data or sorted(inputs) != sorted([enable, data]):
        raise VerilogError(f"{name}: latch enable {enable!r} and data_in {data!r} must be its inputs {inputs}")
    return enable, data


def latch_state(name, cell, enable, data):
    """The state variables of the Liberty latch group, which must name the same pins as the cell table."""
    groups = cell.find("latch")
    if len(groups) != 1:
        raise VerilogError(f"{name}: {len(groups)} latch groups in the Liberty, not one")
    group = groups[0]
    if len(group.arguments) != 2:
        raise VerilogError(f"{name}: latch group ({', '.join(group.arguments)}) does not name two state variables")
    if group.attributes != {"enable": enable, "data_in": data}:
        raise VerilogError(f"{name}: Liberty latch group has {group.attributes}, the cell table enable {enable!r} "
                           f"and data_in {data!r}")
    return group.arguments


def latch_polarity(name, output, function, state, inverse):
    expression = liberty.parse_function(function)
    if expression in (("var", state), ("not", ("var", inverse))):
        return "+"
    if expression in (("var", inverse), ("not", ("var", state))):
        return "-"
    raise VerilogError(f"{name}: {output} = {function!r} is neither {state} nor {inverse}")


def pulse_table_point(library, table, where):
    """The entry of a one-index pulse-width table at the slew of CONSTRAINT_POINT."""
    try:
        templates = library.find("lu_table_template", table.arguments[0]) if table.arguments else []
        if len(templates) != 1:
            raise VerilogError(f"{where}: {table.kind} names no single template")
        # the pulse's own pin is both the constrained and the related one
        variable = templates[0].attributes.get("variable_1")
        if variable not in ("related_pin_transition", "constrained_pin_transition"):
            raise VerilogError(f"{where}: {table.kind} is indexed by {variable}, not the pin's transition")
        index = liberty.numbers(templates[0].complex_values("index_1")[0][0])
        if table.complex_values("index_1"):
            index = liberty.numbers(table.complex_values("index_1")[0][0])
        rows = liberty.table_values(table)
    except (liberty.LibertyError, IndexError) as error:
        raise VerilogError(f"{where}: {table.kind}: {error}") from None
    if len(rows) != 1 or len(rows[0]) != len(index):
        raise VerilogError(f"{where}: {table.kind} is not one row of {len(index)} like its index")
    column = CONSTRAINT_POINT[1]
    if column >= len(index):
        raise VerilogError(f"{where}: {table.kind} has no entry {column}")
    return rows[0][column]


def high_pulse_width(cell, pin, library=None):
    """Least high pulse on pin, from a min_pulse_width timing group's rise_constraint, a min_pulse_width
    group's constraint_high or min_pulse_width_high."""
    where = f"{cell.arguments[0]} pin {pin}"
    group = cell.one("pin", pin)
    stated = [("min_pulse_width constraint_high", width.attributes.get("constraint_high"))
              for width in group.find("min_pulse_width")]
    if "min_pulse_width_high" in group.attributes:
        stated.append(("min_pulse_width_high", group.attributes["min_pulse_width_high"]))
    for timing in group.find("timing"):
        if timing.attributes.get("timing_type") != "min_pulse_width":
            continue
        if timing.attributes.get("related_pin") != pin:
            raise VerilogError(f"{where}: min_pulse_width is related to {timing.attributes.get('related_pin')}")
        tables = timing.find("rise_constraint")
        if len(tables) != 1 or library is None:
            raise VerilogError(f"{where}: min_pulse_width timing has {len(tables)} rise_constraint tables")
        stated.append(("min_pulse_width rise_constraint", str(pulse_table_point(library, tables[0], where))))
    if len(stated) != 1:
        raise VerilogError(f"{where}: {len(stated)} high pulse widths (min_pulse_width group or "
                           f"min_pulse_width_high), not one")
    (source, text), = stated
    if text is None:
        raise VerilogError(f"{where}: min_pulse_width has no constraint_high")
    try:
        width = float(text)
    except ValueError:
        width = math.nan
    if not math.isfinite(width) or width < 0:
        raise VerilogError(f"{where}: {source} {text!r} is not a width")
    return width, source


def width_check(pin, limit):
    return f"    $width(posedge {pin}, {liberty.number(limit)});"


def latch_body(name, entry, cell, library, outputs):
    enable, data = latch_pins(name, entry)
    state, inverse = latch_state(name, cell, enable, data)

    # starts at x: the extracted latch powers up at either level
    lines = [
        f"  wire {state};",
        "",
        f"  aglay_udp_latch udp ({state}, {enable}, {data});",
        "",
    ]
    polarities = {output: latch_polarity(name, output, function, state, inverse)
                  for output, function in outputs.items()}
    for output, polarity in polarities.items():
        lines.append(f"  assign {output} = {state if polarity == '+' else '~' + state};")
    lines += ["", "  specify"]

    found = {("primitive", "aglay_udp_latch")}
    for output, polarity in polarities.items():
        (rise, fall), indexes = path_delays(library, cell, output, enable, ("cell_rise", "cell_fall"),
                                            ("rising_edge",))
        found |= {("delay", index) for index in indexes}
        lines.append(f"    (posedge {enable} => ({output} {polarity}: {data})) = "
                     f"({liberty.number(rise)}, {liberty.number(fall)});")
        (rise, fall), indexes = path_delays(library, cell, output, data, ("cell_rise", "cell_fall"))
        found |= {("delay", index) for index in indexes}
        lines.append(f"    ({data} => {output}) = ({liberty.number(rise)}, {liberty.number(fall)});")

    # D is taken at the falling enable, on both of its own edges
    closing = f"negedge {enable}"
    checks = []
    for timing_type, write in (("setup_falling", setup_check), ("hold_falling", hold_check)):
        for edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            limit, index = constraint(library, cell, data, enable, timing_type, kind)
            found.add(("constraint", index))
            checks.append(write(data, limit, edge, closing))
    lines += checks
    width, source = high_pulse_width(cell, enable, library)
    lines.append(width_check(enable, width))
    found.add(("width", source))
    lines.append("  endspecify")
    return lines, found


def module(name, entry, library):
    inputs = list(entry.get("inputs", []))
    outputs = dict(entry.get("outputs", {}))
    kind = entry["kind"]
    lines = ["`celldefine"]
    if kind in ("tap", "fill"):
        if inputs or outputs:
            raise VerilogError(f"{name}: a {kind} cell has no signal pins")
        lines += [f"module {name} ();", "endmodule", "`endcelldefine"]
        return lines, []
    if kind not in ("static", "domino", "latch"):
        raise VerilogError(f"{name}: kind {kind!r} has no Verilog model yet")

    cells = library.find("cell", name)
    if len(cells) != 1:
        raise VerilogError(f"{name}: not in the Liberty")
    cell = cells[0]
    pins = {pin.arguments[0] for pin in cell.find("pin")}
    if pins != set(inputs) | set(outputs):
        raise VerilogError(f"{name}: Liberty pins {sorted(pins)} differ from the cell table")

    ports = [pin for pin in table_file.ports(name, entry) if not table_file.is_power(pin)]
    lines.append(f"module {name} ({', '.join(ports)});")
    lines += [f"  {'input' if pin in inputs else 'output'} {pin};" for pin in ports]
    lines.append("")
    if kind in ("domino", "latch"):
        if kind == "domino":
            body, found = domino_body(name, cell, library, ports, inputs, outputs)
        else:
            body, found = latch_body(name, entry, cell, library, outputs)
        lines += body + ["endmodule", "`endcelldefine"]
        return lines, sorted(found)
    for output, function in outputs.items():
        expression = liberty.parse_function(function)
        lines.append(f"  assign {output} = {liberty.to_verilog(expression)};")
    lines.append("")
    lines.append("  specify")
    indexes = []
    for output, function in outputs.items():
        used = liberty.variables(liberty.parse_function(function))
        for pin in inputs:
            if pin not in used:
                continue
            (rise, fall), index = arc_delays(library, cell, output, pin)
            indexes.append(("delay", index))
            lines.append(f"    ({pin} => {output}) = ({liberty.number(rise)}, {liberty.number(fall)});")
    lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return lines, indexes


def write_verilog(path, table, library_path, cells, command):
    library = liberty.read(library_path)
    body = []
    indexes = set()
    limits = set()
    widths = set()
    primitives = set()
    for name in cells:
        if name not in table:
            raise VerilogError(f"{name}: not in the cell table")
        if name in PRIMITIVES:
            raise VerilogError(f"{name}: the name of a primitive of the model")
        lines, found = module(name, table[name], library)
        indexes.update(index for kind, index in found if kind == "delay")
        limits.update(index for kind, index in found if kind == "constraint")
        widths.update(source for kind, source in found if kind == "width")
        primitives.update(source for kind, source in found if kind == "primitive")
        body += lines + [""]
    body = [line for name in PRIMITIVES if name in primitives for line in (PRIMITIVES[name], "")] + body
    if len(indexes) > 1:
        raise VerilogError(f"specify entries sit at different index values {sorted(indexes)}")
    if len(limits) > 1:
        raise VerilogError(f"setup and hold limits sit at different index values {sorted(limits)}")
    header = [f"// Generated by {command}"]
    if indexes:
        slew, load = indexes.pop()
        header.append(f"// specify delays are cell_rise and cell_fall at input slew index {SPECIFY_POINT[0]} "
                      f"({liberty.number(slew)} ns) and load index {SPECIFY_POINT[1]} "
                      f"({liberty.number(load)} pF) of {library_path}")
    if limits:
        constrained, related = limits.pop()
        header.append(f"// setup and hold limits are fall_constraint and rise_constraint at constrained pin slew "
                      f"index {CONSTRAINT_POINT[0]} ({liberty.number(constrained)} ns) and related pin slew "
                      f"index {CONSTRAINT_POINT[1]} ({liberty.number(related)} ns) of {library_path}")
    if widths:
        header.append(f"// $width limits are the {' and '.join(sorted(widths))} of {library_path}")
    header += ["", "`timescale 1ns / 1ps", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + body).rstrip() + "\n", encoding="utf-8")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aglay.verilog")
    parser.add_argument("--lib", "--liberty", dest="liberty", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--table", default=str(CELL_TABLE))
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)

    try:
        table = table_file.read(arguments.table)
    except table_file.TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cells = arguments.cells or list(table)
    words = ["python", "-m", "aglay.verilog", "--lib", arguments.liberty, "--out", arguments.out]
    if Path(arguments.table).resolve() != CELL_TABLE:
        words += ["--table", arguments.table]
    words += arguments.cells
    try:
        write_verilog(arguments.out, table, arguments.liberty, cells, shlex.join(words))
    except (VerilogError, liberty.LibertyError, table_file.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}: {len(cells)} modules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
