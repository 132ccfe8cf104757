# ----------------------------------------------------------------------------
# verilog.py  specify blocks for the Verilog cell models
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path
from typing import NamedTuple

INPUT_TRANSITION = Decimal("0.0966")    # ns
OUTPUT_LOAD      = Decimal("0.0234")    # pF

# template variables of a delay table and their nominal point
DELAY_VARIABLES = {
    "input_net_transition":         INPUT_TRANSITION,
    "total_output_net_capacitance": OUTPUT_LOAD,
}

INDENT = "  "


class SourceError(ValueError):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line
        self.message = message


class LibertyError(SourceError):
    pass


class ModelError(SourceError):
    pass


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

class Complex(NamedTuple):
    name: str
    args: tuple
    line: int


@dataclass
class Group:
    kind: str
    names: tuple
    path: str
    line: int
    end: int = 0
    simple: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def get(self, attribute, default=None):
        return self.simple.get(attribute, default)

    def arguments(self, attribute):
        for entry in self.complex:
            if entry.name == attribute:
                return entry.args
        return None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and name in group.names:
                return group
        return None

    def error(self, message, line=None):
        return LibertyError(self.path, self.line if line is None else line, message)


class Table(NamedTuple):
    variables: tuple
    indices: tuple
    rows: tuple


LIBERTY_TOKEN = re.compile(r"""
      (?P<newline>\n)
    | (?P<space>[ \t\r\f\v]+)
    | (?P<continuation>\\[ \t\r]*\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
    | (?P<word>(?:[^\s(){}:;,"\\/\[]|/(?!\*)|\[[^\]\n]*\])+)
    | (?P<punctuation>[(){}:;,])
    | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)

STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class Token(NamedTuple):
    kind: str
    text: str
    line: int


def liberty_tokens(text, path):
    line = 1
    for match in LIBERTY_TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "bad":
            if text.startswith("/*", match.start()):
                raise LibertyError(path, line, "comment is not closed")
            if value == '"':
                raise LibertyError(path, line, "string is not closed on its line")
            if value == "\\":
                raise LibertyError(path, line, "backslash is not at the end of its line")
            raise LibertyError(path, line, f"unexpected character {value!r}")
        if kind == "string":
            yield Token("string", STRING_CONTINUATION.sub("", value[1:-1]), line)
        elif kind in ("word", "punctuation"):
            yield Token(kind if kind == "word" else value, value, line)
        line += value.count("\n")


class LibertyParser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(liberty_tokens(text, path))
        self.position = 0

    def error(self, token, message):
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        return LibertyError(self.path, line, message)

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def next(self):
        token = self.peek()
        self.position += token is not None
        return token

    def expect(self, kind, after):
        token = self.next()
        if token is None or token.kind != kind:
            found = "the end of the file" if token is None else repr(token.text)
            raise self.error(token, f"expected '{kind}' after {after}, found {found}")
        return token

    def value(self, after):
        token = self.next()
        if token is None or token.kind not in ("word", "string"):
            found = "the end of the file" if token is None else repr(token.text)
            raise self.error(token, f"expected a value after {after}, found {found}")
        return token.text

    def arguments(self, name):
        args = []
        if self.peek() is not None and self.peek().kind == ")":
            self.next()
            return ()
        while True:
            args.append(self.value(f"{name} ("))
            token = self.next()
            if token is None or token.kind not in (",", ")"):
                found = "the end of the file" if token is None else repr(token.text)
                raise self.error(token, f"expected ',' or ')' in the arguments of {name}, found {found}")
            if token.kind == ")":
                return tuple(args)

    def body(self, group):
        while True:
            token = self.next()
            if token is None:
                if group.kind:
                    raise group.error(f"{group.title} is not closed before the end of the file")
                return
            if token.kind == "}":
                if not group.kind:
                    raise self.error(token, "'}' closes no group")
                group.end = token.line
                return
            if token.kind != "word":
                raise self.error(token, f"expected an attribute or group name, found {token.text!r}")
            if not group.kind and group.groups:
                raise self.error(token, f"{token.text} follows the {group.groups[0].kind} group, "
                                        f"which closes at line {group.groups[0].end}")
            self.statement(group, token)

    def statement(self, group, name):
        token = self.next()
        if token is not None and token.kind == ":":
            value = self.value(f"{name.text} :")
            self.expect(";", f"{name.text} : {value}")
            if name.text in group.simple:
                raise self.error(name, f"{name.text} is given twice in {group.title}")
            group.simple[name.text] = value
            return
        if token is None or token.kind != "(":
            found = "the end of the file" if token is None else repr(token.text)
            raise self.error(token or name, f"expected ':' or '(' after {name.text}, found {found}")

        args = self.arguments(name.text)
        token = self.next()
        if token is not None and token.kind == ";":
            group.complex.append(Complex(name.text, args, name.line))
        elif token is not None and token.kind == "{":
            child = Group(name.text, args, self.path, name.line)
            self.body(child)
            group.groups.append(child)
        else:
            found = "the end of the file" if token is None else repr(token.text)
            raise self.error(token or name, f"expected ';' or '{{' after {name.text} (...), found {found}")

    def parse(self):
        top = Group("", (), self.path, 1)
        self.body(top)
        if top.simple or top.complex:
            entry = next(iter(top.complex), None)
            raise LibertyError(self.path, entry.line if entry else 1, "attribute outside the library group")
        libraries = top.children("library")
        if len(top.groups) != 1 or len(libraries) != 1:
            line = top.groups[1].line if len(top.groups) > 1 else 1
            raise LibertyError(self.path, line, "file must hold exactly one library group")
        return libraries[0]


def numbers(text, path, line, what):
    entries = [entry.strip() for entry in text.split(",")]
    for entry in entries:
        if not NUMBER.fullmatch(entry):
            raise LibertyError(path, line, f"{what}: {entry!r} is not a number")
    return tuple(Decimal(entry) for entry in entries)


def templates_of(library):
    return {group.name: group for group in library.groups if group.kind.endswith("_template")}


def single(group, name):
    entries = [entry for entry in group.complex if entry.name == name]
    if len(entries) > 1:
        raise group.error(f"{name} is given twice in {group.title}", entries[1].line)
    return entries[0] if entries else None


def table_of(group, templates):
    values = single(group, "values")
    if values is None:
        raise group.error(f"{group.title} has no values")
    template = templates.get(group.name)

    variables, indices = [], []
    for number in (1, 2, 3):
        own = single(group, f"index_{number}")
        if own is None and template is not None:
            own = single(template, f"index_{number}")
        if own is None:
            break
        if len(own.args) != 1:
            raise group.error(f"index_{number} must be one string", own.line)
        points = numbers(own.args[0], group.path, own.line, f"index_{number}")
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise group.error(f"index_{number} does not increase", own.line)
        indices.append(points)
        if template is not None and f"variable_{number}" in template.simple:
            variables.append(template.simple[f"variable_{number}"])
    for number in (2, 3):
        if f"index_{number}" in (entry.name for entry in group.complex) and len(indices) < number:
            raise group.error(f"{group.title} has index_{number} without index_{number - 1}")

    rows = tuple(numbers(row, group.path, values.line, "values") for row in values.args)
    if not indices:
        if template is None and group.name != "scalar":
            raise group.error(f"template {group.name} is not defined in the library")
        if len(rows) != 1 or len(rows[0]) != 1:
            raise group.error(f"{group.title} has no index but more than one value", values.line)
        return Table(tuple(variables), (), rows)

    row_count = math.prod(len(points) for points in indices[:-1])
    if len(rows) != row_count:
        names = " x ".join(f"index_{number}" for number in range(1, len(indices)))
        expected = f"{names} has {row_count} points" if names else "a one-dimensional table has 1 row"
        raise group.error(f"values has {len(rows)} rows, {expected}", values.line)
    for number, row in enumerate(rows, 1):
        if len(row) != len(indices[-1]):
            raise group.error(f"values row {number} has length {len(row)}, "
                              f"index_{len(indices)} has {len(indices[-1])} points", values.line)
    return Table(tuple(variables), tuple(indices), rows)


def read_table(group, library):
    """Table of a lookup group, taking missing indices from its template."""
    return table_of(group, templates_of(library))


def check_tables(group, templates):
    if group.arguments("values") is not None:
        table_of(group, templates)
    for child in group.groups:
        check_tables(child, templates)


def parse_liberty(text, path="<text>"):
    """Library group of a Liberty text. Every table is checked against its indices."""
    library = LibertyParser(text, str(path)).parse()
    check_tables(library, templates_of(library))
    return library


def read_liberty(path):
    """Library group of a Liberty file. Raises OSError or LibertyError."""
    data = Path(path).read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise LibertyError(str(path), line, "is not UTF-8 text") from error
    return parse_liberty(text, path)


# ----------------------------------------------------------------------------
# Delay arcs
# ----------------------------------------------------------------------------

class Arc(NamedTuple):
    source: str
    sink: str
    rise: Decimal
    fall: Decimal
    line: int


def nearest(points, target):
    return min(range(len(points)), key=lambda index: (abs(points[index] - target), points[index]))


def delay_at_point(group, templates):
    table = table_of(group, templates)
    if len(table.indices) != 2:
        raise group.error(f"{group.title} must have two indices, it has {len(table.indices)}")
    # A template without variables is read in the order of the kit Liberty,
    # input transition first and output load second.
    variables = table.variables or tuple(DELAY_VARIABLES)
    if len(variables) != 2 or set(variables) != set(DELAY_VARIABLES):
        raise group.error(f"{group.title} must be indexed by {' and '.join(DELAY_VARIABLES)}, "
                          f"its template gives {', '.join(variables) or 'none'}")
    first, second = (nearest(points, DELAY_VARIABLES[variable])
                     for points, variable in zip(table.indices, variables))
    return table.rows[first][second]


def check_units(library):
    time_unit = library.get("time_unit", "1ns")
    if time_unit.replace(" ", "") != "1ns":
        raise library.error(f"time_unit is {time_unit}, the delays are written in ns")
    load_unit = library.arguments("capacitive_load_unit")
    if load_unit is None:
        raise library.error("no capacitive_load_unit, and Liberty gives it no default")
    if (len(load_unit) != 2 or not NUMBER.fullmatch(load_unit[0])
            or Decimal(load_unit[0]) != 1 or load_unit[1].lower() != "pf"):
        raise library.error(f"capacitive_load_unit is ({', '.join(load_unit)}), the load is given in pF")


def pin_directions(cell):
    directions = {}
    for pin in cell.children("pin"):
        for name in pin.names:
            directions[name] = pin.get("direction")
    return directions


def default_arcs(library, cell):
    """Arcs of the timing groups without when, at the nominal transition and load."""
    templates = templates_of(library)
    arcs, seen = [], {}
    for pin in cell.children("pin"):
        if pin.get("direction") != "output":
            continue
        for timing in pin.children("timing"):
            if "when" in timing.simple:
                continue
            timing_type = timing.get("timing_type", "combinational")
            if timing_type != "combinational":
                raise timing.error(f"timing_type {timing_type} of pin {pin.name} is not supported")
            related = timing.get("related_pin", "").split()
            if not related:
                raise timing.error(f"timing group of pin {pin.name} has no related_pin")
            delays = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.children(kind)
                if len(tables) != 1:
                    count = "no" if not tables else "more than one"
                    raise timing.error(f"timing group of pin {pin.name} from {' '.join(related)} "
                                       f"has {count} {kind}")
                delays[kind] = delay_at_point(tables[0], templates)
            for source in related:
                for sink in pin.names:
                    if (source, sink) in seen:
                        raise timing.error(f"second default timing group from {source} to {sink}, "
                                           f"the first is at line {seen[source, sink]}")
                    seen[source, sink] = timing.line
                    arcs.append(Arc(source, sink, delays["cell_rise"], delays["cell_fall"], timing.line))
    return arcs


# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

VERILOG_HIDDEN = re.compile(r'//[^\n]*|/\*.*?\*/|"(?:\\.|[^"\\\n])*"', re.DOTALL)
MODULE = re.compile(r"(?<![\w$`])module\s+([A-Za-z_][\w$]*)")
ENDMODULE = re.compile(r"(?<![\w$`])endmodule(?![\w$])")
SPECIFY = re.compile(r"(?<![\w$`])specify(?![\w$])")
ENDSPECIFY = re.compile(r"(?<![\w$`])endspecify(?![\w$])")
TIMESCALE = re.compile(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)")
PORT_TOKEN = re.compile(r"[A-Za-z_][\w$]*|\\\S+|\[[^\]]*\]|\S")

FEMTOSECONDS = {"s": 10 ** 15, "ms": 10 ** 12, "us": 10 ** 9, "ns": 10 ** 6, "ps": 10 ** 3, "fs": 1}
NET_TYPES = {"wire", "reg", "logic", "signed", "unsigned", "var", "tri", "tri0", "tri1",
             "triand", "trior", "wand", "wor", "uwire", "supply0", "supply1"}


def hide_comments(text):
    def blank(match):
        return "".join(character if character == "\n" else " " for character in match.group())

    return VERILOG_HIDDEN.sub(blank, text)


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


class Model(NamedTuple):
    name: str
    inputs: tuple
    outputs: tuple
    line: int


def model_ports(hidden, start, end):
    inputs, outputs = [], []
    direction = None
    for token in PORT_TOKEN.findall(hidden, start, end):
        if token in ("input", "output", "inout"):
            direction = token
        elif token in (";", ")"):
            direction = None
        elif direction and token not in NET_TYPES and (token[0].isalpha() or token[0] in "_\\"):
            if direction == "input":
                inputs.append(token)
            elif direction == "output":
                outputs.append(token)
    return tuple(inputs), tuple(outputs)


def check_timescale(hidden, before, path):
    scales = list(TIMESCALE.finditer(hidden, 0, before))
    if not scales:
        raise ModelError(path, line_of(hidden, before), "no `timescale before the module, the delays are in ns")
    unit, precision = scales[-1].group(1, 2), scales[-1].group(3, 4)
    if unit != ("1", "ns"):
        raise ModelError(path, line_of(hidden, scales[-1].start()),
                         f"`timescale unit is {''.join(unit)}, the delays are in ns")
    if int(precision[0]) * FEMTOSECONDS[precision[1]] > FEMTOSECONDS["ps"]:
        raise ModelError(path, line_of(hidden, scales[-1].start()),
                         f"`timescale precision {''.join(precision)} is coarser than the 1 ps of the delays")


def specify_lines(library, arcs):
    lines = [f"{INDENT}specify",
             f"{INDENT * 2}// written by exsumma.verilog from the tt Liberty {library.name} "
             f"at {INPUT_TRANSITION} ns input transition and {OUTPUT_LOAD} pF load"]
    for arc in arcs:
        rise, fall = (delay.quantize(Decimal("0.001"), ROUND_HALF_UP) for delay in (arc.rise, arc.fall))
        lines.append(f"{INDENT * 2}({arc.source} => {arc.sink}) = ({rise}, {fall});")
    lines.append(f"{INDENT}endspecify")
    return lines


def model_arcs(library, model, path):
    cell = library.child("cell", model.name)
    if cell is None:
        raise ModelError(path, model.line, f"module {model.name} is not a cell of the Liberty {library.name}")
    directions = pin_directions(cell)
    where = f"cell {model.name} of the Liberty"

    for name in model.inputs:
        if directions.get(name) != "input":
            raise ModelError(path, model.line, f"input {name} of the model is not an input of {where}")
    for name in model.outputs:
        if directions.get(name) != "output":
            raise ModelError(path, model.line, f"output {name} of the model is not an output of {where}")
    for name, direction in directions.items():
        if direction == "output" and name not in model.outputs:
            raise ModelError(path, model.line, f"output {name} of {where} is not an output of the model")

    arcs = default_arcs(library, cell)
    for arc in arcs:
        if arc.source not in model.inputs:
            raise cell.error(f"related_pin {arc.source} of pin {arc.sink} is not an input of the model "
                             f"{path}", arc.line)
    found = {(arc.source, arc.sink) for arc in arcs}
    for sink in (name for name, direction in directions.items() if direction == "output"):
        for source in model.inputs:
            if (source, sink) not in found:
                raise cell.error(f"pin {sink} of cell {model.name} has no timing group without when "
                                 f"for related_pin {source}")
    return arcs


def annotate(text, library, path="<text>"):
    """Model text with its specify block written from the Liberty."""
    eol = "\r\n" if "\r\n" in text else "\n"
    hidden = hide_comments(text)
    if "/*" in hidden:
        raise ModelError(path, line_of(hidden, hidden.index("/*")), "comment is not closed")

    modules = list(MODULE.finditer(hidden))
    if not modules:
        raise ModelError(path, 1, "no module in the file")
    if len(modules) > 1:
        raise ModelError(path, line_of(hidden, modules[1].start()), "more than one module in the file")
    module = modules[0]
    end = ENDMODULE.search(hidden, module.end())
    if end is None:
        raise ModelError(path, line_of(hidden, module.start()), f"module {module.group(1)} has no endmodule")
    check_timescale(hidden, module.start(), path)

    model = Model(module.group(1), *model_ports(hidden, module.end(), end.start()),
                  line_of(hidden, module.start()))
    block = eol.join(specify_lines(library, model_arcs(library, model, path))) + eol

    starts = list(SPECIFY.finditer(hidden, module.end(), end.start()))
    ends = list(ENDSPECIFY.finditer(hidden, module.end(), end.start()))
    if len(starts) > 1:
        raise ModelError(path, line_of(hidden, starts[1].start()), "more than one specify block")
    if len(starts) != len(ends) or (starts and ends[0].start() < starts[0].start()):
        line = line_of(hidden, (starts or ends)[0].start())
        raise ModelError(path, line, "specify and endspecify do not pair up")

    if starts:
        first, last = starts[0].start(), ends[0].end()
        line_start = text.rfind("\n", 0, first) + 1
        if text[line_start:first].strip():
            block = eol + block
        else:
            first = line_start
        line_end = text.find("\n", last)
        line_end = len(text) if line_end < 0 else line_end + 1
        if not text[last:line_end].strip():
            last = line_end
        return text[:first] + block + text[last:]

    # new block after a blank line
    position = end.start()
    line_start = text.rfind("\n", 0, position) + 1
    if text[line_start:position].strip():
        head = text[:position].rstrip(" \t")
        return head + eol + eol + block + text[position:]
    previous = text[:line_start].removesuffix("\n").removesuffix("\r").rsplit("\n", 1)[-1]
    spacer = eol if previous.strip() else ""
    return text[:line_start] + spacer + block + text[line_start:]


def read_model(path):
    data = Path(path).read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ModelError(str(path), data[:error.start].count(b"\n") + 1, "is not UTF-8 text") from error


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def fail(message):
    print(f"exsumma.verilog: {message}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.verilog",
                                     description="Write the Verilog models with specify blocks from a Liberty.")
    parser.add_argument("--lib", required=True, help="Liberty of the typical corner")
    parser.add_argument("--out", required=True, help="folder for the annotated models")
    parser.add_argument("models", nargs="+", help="Verilog models, one cell each")
    options = parser.parse_args(argv)

    try:
        library = read_liberty(options.lib)
        check_units(library)
    except OSError as error:
        return fail(f"{options.lib}: cannot read the Liberty ({error.strerror})")
    except ValueError as error:
        return fail(str(error))

    # Every model is checked before the first file is written, so that a failed
    # run leaves no output behind.
    results = {}
    for path in options.models:
        name = Path(path).name
        if name in results:
            return fail(f"{path}: a second model named {name}")
        try:
            results[name] = annotate(read_model(path), library, path)
        except OSError as error:
            return fail(f"{path}: cannot read the model ({error.strerror})")
        except ValueError as error:
            return fail(str(error))

    out = Path(options.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name, text in results.items():
            temporary = out / f".{name}.tmp"
            temporary.write_text(text, encoding="utf-8", newline="")
            os.replace(temporary, out / name)
    except OSError as error:
        return fail(f"{error.filename}: cannot write ({error.strerror})")
    for name in results:
        print(f"exsumma.verilog: wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
