import argparse
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty import parser as liberty_parser, tokenized as liberty_tokens, types as liberty_types


class LibertyError(Exception):
    pass


# boolean functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")


def parse_function(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if match.end() == position:
            break
        position = match.end()
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
    return _FunctionParser(tokens, text).parse()


class _FunctionParser:
    def __init__(self, tokens, text):
        self.tokens = tokens
        self.position = 0
        self.text = text

    def fail(self, message):
        raise LibertyError(f"function {self.text!r}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        expression = self.parse_or()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()[1]!r}")
        return expression

    def parse_or(self):
        left = self.parse_and()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            left = ("or", left, self.parse_and())
        return left

    def starts_operand(self, token):
        return token is not None and (token[0] in ("name", "const") or token in (("op", "("), ("op", "!")))

    def parse_and(self):
        left = self.parse_xor()
        while True:
            token = self.peek()
            # two operands in a row are an implicit AND ("A B")
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif not self.starts_operand(token):
                return left
            left = ("and", left, self.parse_xor())

    def parse_xor(self):
        left = self.parse_unary()
        while self.peek() == ("op", "^"):
            self.take()
            left = ("xor", left, self.parse_unary())
        return left

    def parse_unary(self):
        token = self.take()
        if token is None:
            self.fail("ends early")
        if token == ("op", "!"):
            operand = ("not", self.parse_unary())
        elif token == ("op", "("):
            operand = self.parse_or()
            if self.take() != ("op", ")"):
                self.fail("unbalanced parentheses")
        elif token[0] == "name":
            operand = ("var", token[1])
        elif token[0] == "const":
            operand = ("const", token[1])
        else:
            self.fail(f"unexpected {token[1]!r}")
        while self.peek() == ("op", "'"):
            self.take()
            operand = ("not", operand)
        return operand


def evaluate(expression, values):
    kind = expression[0]
    if kind == "var":
        if expression[1] not in values:
            raise LibertyError(f"no value for {expression[1]}")
        return int(bool(values[expression[1]]))
    if kind == "const":
        return expression[1]
    if kind == "not":
        return 1 - evaluate(expression[1], values)
    left = evaluate(expression[1], values)
    right = evaluate(expression[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def variables(expression):
    if expression[0] == "var":
        return {expression[1]}
    if expression[0] == "const":
        return set()
    return set().union(*(variables(part) for part in expression[1:]))


def to_verilog(expression):
    kind = expression[0]
    if kind == "var":
        return expression[1]
    if kind == "const":
        return f"1'b{expression[1]}"
    if kind == "not":
        return "~" + _wrapped(expression[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"{_wrapped(expression[1])} {symbol} {_wrapped(expression[2])}"


def _wrapped(expression):
    text = to_verilog(expression)
    return text if expression[0] in ("var", "const", "not") else f"({text})"


# writer

@dataclass
class Table:
    values: list


# a table left as None is not written, as for the falling output of a domino data input
@dataclass
class Timing:
    related_pin: str
    sense: str
    cell_rise: Table = None
    cell_fall: Table = None
    rise_transition: Table = None
    fall_transition: Table = None
    rise_energy: Table = None
    fall_energy: Table = None
    timing_type: str = "combinational"


# setup or hold of an input against related_pin, on the constraint template, or the least high
# pulse of a clock pin (min_pulse_width against itself, rise_constraint only) on the pulse template
@dataclass
class Constraint:
    related_pin: str
    timing_type: str
    rise_constraint: Table = None
    fall_constraint: Table = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    rise_capacitance_range: tuple = ()
    fall_capacitance_range: tuple = ()
    timings: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    clock: bool = False


# latch is (enable, data_in) for a cell that stores IQ
@dataclass
class Cell:
    name: str
    area: float
    kind: str = "static"
    leakage: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    ports: tuple = ()
    latch: tuple = ()


@dataclass
class Conditions:
    name: str
    voltage: float
    temperature: float


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _index(values):
    return ", ".join(number(value) for value in values)


def _table(lines, indent, kind, template, table):
    pad = " " * indent
    lines.append(f"{pad}{kind} ({template}) {{")
    rows = [f'"{_index(row)}"' for row in table.values]
    lines.append(f"{pad}  values ( \\")
    for position, row in enumerate(rows):
        ending = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {row}{ending}")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def mean_leakage(leakage):
    if not leakage:
        raise LibertyError("no leakage states to average")
    return sum(value for _, value in leakage) / len(leakage)


def pin_order(cell):
    # in .SUBCKT order, which also holds the supplies that have no pin group
    names = [pin.name for pin in cell.pins]
    stray = [name for name in names if name not in cell.ports]
    if stray:
        raise LibertyError(f"{cell.name}: pins {stray} are not among its ports {list(cell.ports)}")
    if len(set(names)) != len(names):
        raise LibertyError(f"{cell.name}: a pin is given twice in {names}")
    return sorted(cell.pins, key=lambda pin: list(cell.ports).index(pin.name))


def constraint_template(slews):
    return f"constraint_{len(slews)}x{len(slews)}"


def pulse_template(slews):
    return f"pulse_{len(slews)}"


PULSE_TYPES = ("min_pulse_width",)


def write_library(path, cells, conditions, slews, loads, command, constraint_slews=()):
    path = Path(path)
    name = path.stem
    top_slew = max(slews)
    top_load = max(loads)
    lines = [
        f"/* Generated by {command} */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, pf);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {number(conditions.voltage)};",
        f"  nom_temperature : {number(conditions.temperature)};",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(top_slew)};",
        f"  operating_conditions ({conditions.name}) {{",
        "    process : 1;",
        f"    voltage : {number(conditions.voltage)};",
        f"    temperature : {number(conditions.temperature)};",
        "  }",
        f"  default_operating_conditions : {conditions.name};",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{_index(slews)}\");",
        f"    index_2 (\"{_index(loads)}\");",
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{_index(slews)}\");",
        f"    index_2 (\"{_index(loads)}\");",
        "  }",
    ]
    kinds = {constraint.timing_type for cell in cells for pin in cell.pins for constraint in pin.constraints}
    if kinds and not constraint_slews:
        raise LibertyError("constraints but no constraint index")
    if kinds - set(PULSE_TYPES):
        lines += [
            f"  lu_table_template ({constraint_template(constraint_slews)}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f"    index_1 (\"{_index(constraint_slews)}\");",
            f"    index_2 (\"{_index(constraint_slews)}\");",
            "  }",
        ]
    if kinds & set(PULSE_TYPES):
        lines += [
            f"  lu_table_template ({pulse_template(constraint_slews)}) {{",
            "    variable_1 : constrained_pin_transition;",
            f"    index_1 (\"{_index(constraint_slews)}\");",
            "  }",
        ]
    for cell in cells:
        lines.append(f"  cell ({cell.name}) {{")
        lines.append(f"    area : {number(cell.area)};")
        if cell.kind in ("tap", "fill"):
            lines.append("    dont_touch : true;")
            lines.append("    dont_use : true;")
            if cell.kind == "fill":
                lines.append("    is_filler_cell : true;")
        # cells without devices carry no leakage attribute because nothing was measured
        if cell.leakage:
            lines.append(f"    cell_leakage_power : {number(mean_leakage(cell.leakage))};")
        for when, value in cell.leakage:
            lines.append("    leakage_power () {")
            lines.append(f"      when : \"{when}\";")
            lines.append(f"      value : {number(value)};")
            lines.append("    }")
        for pin in pin_order(cell):
            lines.append(f"    pin ({pin.name}) {{")
            lines.append(f"      direction : {pin.direction};")
            if pin.clock:
                lines.append("      clock : true;")
            if pin.direction == "input":
                capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
                lines.append(f"      capacitance : {number(capacitance)};")
                lines.append(f"      rise_capacitance : {number(pin.rise_capacitance)};")
                lines.append(f"      fall_capacitance : {number(pin.fall_capacitance)};")
                if pin.rise_capacitance_range:
                    low, high = pin.rise_capacitance_range
                    lines.append(f"      rise_capacitance_range ({number(low)}, {number(high)});")
                if pin.fall_capacitance_range:
                    low, high = pin.fall_capacitance_range
                    lines.append(f"      fall_capacitance_range ({number(low)}, {number(high)});")
                lines.append(f"      max_transition : {number(top_slew)};")
                for constraint in pin.constraints:
                    template = (pulse_template(constraint_slews) if constraint.timing_type in PULSE_TYPES
                                else constraint_template(constraint_slews))
                    lines.append("      timing () {")
                    lines.append(f"        related_pin : \"{constraint.related_pin}\";")
                    lines.append(f"        timing_type : {constraint.timing_type};")
                    for kind in ("rise_constraint", "fall_constraint"):
                        if getattr(constraint, kind) is not None:
                            _table(lines, 8, kind, template, getattr(constraint, kind))
                    lines.append("      }")
            else:
                lines.append(f"      function : \"{pin.function}\";")
                lines.append(f"      max_capacitance : {number(top_load)};")
                lines.append(f"      max_transition : {number(top_slew)};")
            for timing in pin.timings:
                lines.append("      timing () {")
                lines.append(f"        related_pin : \"{timing.related_pin}\";")
                lines.append(f"        timing_sense : {timing.sense};")
                lines.append(f"        timing_type : {timing.timing_type};")
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if getattr(timing, kind) is not None:
                        _table(lines, 8, kind, "delay_7x7", getattr(timing, kind))
                lines.append("      }")
            for timing in pin.timings:
                lines.append("      internal_power () {")
                lines.append(f"        related_pin : \"{timing.related_pin}\";")
                for kind, table in (("rise_power", timing.rise_energy), ("fall_power", timing.fall_energy)):
                    if table is not None:
                        _table(lines, 8, kind, "energy_7x7", table)
                lines.append("      }")
            lines.append("    }")
        if cell.latch:
            enable, data = cell.latch
            lines += ["    latch (IQ, IQN) {", f"      enable : \"{enable}\";", f"      data_in : \"{data}\";", "    }"]
        lines.append("  }")
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


# reader

@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}): {len(found)} groups {label}")
        return found[0]

    def complex_values(self, name):
        return [arguments for key, arguments in self.complex if key == name]


PUNCTUATION = {";", ":", ",", "(", ")", "{", "}"}


def _text(value):
    # liberty-parser turns numbers into int or float and keeps backslash-newline inside quotes
    if isinstance(value, liberty_types.EscapedString):
        return value.value.replace("\\\n", " ")
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, liberty_types.WithUnit):
        return _text(value.value) + value.unit
    if isinstance(value, liberty_types.ArithExpression):
        return value.value
    return str(value)


def _group(source):
    group = Group(source.group_name, [_text(argument) for argument in source.args])
    for attribute in source.attributes:
        if isinstance(attribute.value, list):
            group.complex.append((attribute.name, [_text(argument) for argument in attribute.value]))
            continue
        value = _text(attribute.value)
        if value in PUNCTUATION:
            raise LibertyError(f"{group.kind} ({', '.join(group.arguments)}): {attribute.name} has no value")
        group.attributes[attribute.name] = value
    for define in source.defines:
        group.complex.append(("define", [define.attribute_name, define.group_name, define.attribute_type]))
    group.groups = [_group(child) for child in source.groups]
    return group


def _token(token):
    if token is None:
        return "end of file"
    if isinstance(token, list):
        token = "".join(token)
    return repr(token)


def parse(text):
    if not text.strip():
        raise LibertyError("no library group")
    try:
        tops = liberty_parser.parse_multi_liberty(text)
    except liberty_parser.ExceptionWithLineNum as error:
        where = f"line {error.line_num + 1}, column {error.char_num}"
        cause = error.e
        if not isinstance(cause, liberty_tokens.UnexpectedToken):
            raise LibertyError(f"{where}: {cause!r}") from None
        expected = cause.expected if isinstance(cause.expected, str) else _token(cause.expected)
        message = f"{where}: expected {expected.replace(' | ', ' or ')}, found {_token(cause.actual)}"
        # a missing brace, an open quote and text after the library all run into the end of the file
        if cause.actual is None:
            message += " (unbalanced braces or quotes, or text after the library group)"
        raise LibertyError(message) from None
    if len(tops) != 1:
        raise LibertyError("text after the library group")
    if tops[0].group_name != "library":
        raise LibertyError(f"top group is {tops[0].group_name}, not library")
    return _group(tops[0])


def read(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def numbers(text):
    try:
        return [float(part) for part in text.replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"not a list of numbers: {text!r}") from error


def _arguments(group, name):
    found = group.complex_values(name)
    if not found or not found[0]:
        raise LibertyError(f"{group.kind} ({', '.join(group.arguments)}): no {name}")
    return found[0]


def table_values(group, template=None):
    rows = [numbers(row) for row in _arguments(group, "values")]
    if template is None:
        return rows
    width = len(numbers(_arguments(template, "index_2")[0]))
    if any(len(row) != width for row in rows):
        raise LibertyError(f"{group.kind}: rows do not match index_2")
    return rows


def template_index(library, group):
    name = group.arguments[0]
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.find(kind, name):
            first = numbers(_arguments(template, "index_1")[0])
            second = numbers(_arguments(template, "index_2")[0])
            if group.complex_values("index_1"):
                first = numbers(_arguments(group, "index_1")[0])
            if group.complex_values("index_2"):
                second = numbers(_arguments(group, "index_2")[0])
            return first, second
    raise LibertyError(f"no template {name}")


# subset

def _cell_spans(text):
    spans = []
    depth = 0
    pattern = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]|\bcell\s*\(\s*"?([^)"\s]+)"?\s*\)', re.S)
    start = name = None
    for match in pattern.finditer(text):
        token = match.group(0)
        if match.group(1) and depth == 1 and start is None:
            start, name = match.start(), match.group(1)
        elif token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 1 and start is not None:
                end = match.end()
                spans.append((name, text.rfind("\n", 0, start) + 1, end + 1 if text[end:end + 1] == "\n" else end))
                start = name = None
            if depth < 0:
                raise LibertyError("unbalanced braces")
    if depth != 0:
        raise LibertyError("unbalanced braces")
    return spans


def subset(text, cells, name, command):
    spans = _cell_spans(text)
    found = {cell for cell, _, _ in spans}
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise LibertyError(f"not in the library: {', '.join(missing)}")
    if not spans:
        raise LibertyError("no cells")
    head = text[:spans[0][1]]
    tail = text[spans[-1][2]:]
    kept = "".join(text[start:end] for cell, start, end in spans if cell in cells)
    head = re.sub(r"\A\s*/\*.*?\*/\s*\n", "", head, flags=re.S)
    head, count = re.subn(r"^library\s*\(\s*[^)]*\)", f"library ({name})", head, count=1, flags=re.M)
    if count != 1:
        raise LibertyError("no library group")
    result = f"/* Generated by {command} */\n" + head + kept + tail
    parse(result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aglay.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    part = commands.add_parser("subset", help="write a library that holds some of the cells of another")
    part.add_argument("source")
    part.add_argument("--cells", nargs="+", required=True)
    part.add_argument("--out", required=True)
    part.add_argument("--name")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    name = arguments.name or out.stem
    if name != out.stem:
        parser.error(f"the library name {name} must be the file stem {out.stem}")
    words = ["python", "-m", "aglay.liberty", "subset", "--cells", *arguments.cells,
             "--name", name, "--out", arguments.out, arguments.source]
    try:
        text = subset(Path(arguments.source).read_text(encoding="utf-8"), arguments.cells, name,
                      shlex.join(words))
    except (LibertyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    print(f"wrote {out}: {len(arguments.cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
