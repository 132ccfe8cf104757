# ----------------------------------------------------------------------------
# verilog.py  specify blocks for the Verilog cell models
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path
from typing import NamedTuple

from liberty.lexer import LibertyLexer
from liberty.parser import LibertyParserError, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken, tokenize
from liberty.types import ArithExpression, EscapedString, WithUnit

INPUT_TRANSITION = Decimal("0.0966")    # ns
OUTPUT_LOAD      = Decimal("0.0234")    # pF

# template variables of a delay table and their nominal point
DELAY_VARIABLES = {
    "input_net_transition":         INPUT_TRANSITION,
    "total_output_net_capacitance": OUTPUT_LOAD,
}

# a hold table's third index, the load of the related output, at one point
RELATED_OUT = "related_out_total_output_net_capacitance"

INDENT = "  "


class SourceError(ValueError):
    def __init__(self, path, line, message):
        place = f"{path}:{line}" if line else str(path)
        super().__init__(f"{place}: {message}")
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


@dataclass(eq=False)
class Group:
    kind: str
    names: tuple
    path: str
    parent: "Group" = None
    label: str = ""
    simple: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    @property
    def where(self):
        labels, group = [], self
        while group.parent is not None:
            labels.append(group.label)
            group = group.parent
        return " > ".join(reversed(labels)) or self.title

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

    def error(self, message):
        return LibertyError(self.path, None, f"{self.where}: {message}")


class Table(NamedTuple):
    variables: tuple
    indices: tuple
    rows: tuple


STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def text_of(value):
    if isinstance(value, EscapedString):
        return STRING_CONTINUATION.sub("", value.value)
    if isinstance(value, ArithExpression):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def names_of(source):
    return tuple(text_of(arg) for arg in source.args)


def fill(group, source):
    """Copy a group of the liberty-parser tree, with every value as text."""
    for attribute in source.attributes:
        if isinstance(attribute.value, list):
            group.complex.append(Complex(attribute.name, tuple(text_of(value) for value in attribute.value)))
        elif attribute.name in group.simple:
            raise group.error(f"{attribute.name} is given twice")
        else:
            group.simple[attribute.name] = text_of(attribute.value)

    # label children that share kind and names by count, such as the timing () of a pin
    children = [Group(child.group_name, names_of(child), group.path, group) for child in source.groups]
    counts, seen = Counter(child.title for child in children), Counter()
    for child, origin in zip(children, source.groups):
        seen[child.title] += 1
        child.label = f"{child.title} #{seen[child.title]}" if counts[child.title] > 1 else child.title
        fill(child, origin)
    group.groups = children
    return group


def open_string(text):
    """Line of the first quoted string that runs past the end of its line."""
    newlines = 0

    def characters():
        nonlocal newlines
        for character in text:
            newlines += character == "\n"
            yield character

    tokens = tokenize(characters(), LibertyLexer())
    tokens.advance()
    while (token := tokens.current_token_str()) is not None:
        if token[0] in "\"'":
            ends = token.split("\n")[:-1]
            if any(not end.rstrip(" \t\r").endswith("\\") for end in ends):
                return newlines - len(ends) + 1
        tokens.advance()
    return None


def syntax_error(text, path, error):
    cause = getattr(error, "e", error)
    last = max(1, len(text.splitlines()))
    line = min(error.line_num + 1, last) if hasattr(error, "line_num") else None

    # A string left open swallows the text up to the next quote, and the
    # parser fails only some lines later. Name the string instead.
    string = open_string(text)
    if string is not None and (line is None or string <= line):
        return LibertyError(path, string, "string is not closed on its line")

    if isinstance(cause, UnexpectedEndOfFile) or (isinstance(cause, UnexpectedToken) and cause.actual is None):
        return LibertyError(path, last, "unexpected end of the file, the braces do not pair up")
    if isinstance(cause, UnexpectedToken):
        if isinstance(cause.expected, str):
            expected = cause.expected.replace(" | ", " or ")
        else:
            expected = repr("".join(cause.expected))
        found = cause.actual if isinstance(cause.actual, str) else "".join(cause.actual)
        return LibertyError(path, line, f"expected {expected}, found {found!r}")
    # liberty-parser 0.0.29 fails with IndexError on a statement after the library group
    if isinstance(cause, IndexError):
        return LibertyError(path, line, "statement outside the library group")
    return LibertyError(path, line, f"cannot be parsed ({cause!r})")


def numbers(text):
    entries = [entry.strip() for entry in text.split(",")]
    for entry in entries:
        if not NUMBER.fullmatch(entry):
            raise ValueError(f"{entry!r} is not a number")
    return tuple(Decimal(entry) for entry in entries)


def numbers_of(group, text, what):
    try:
        return numbers(text)
    except ValueError as error:
        raise group.error(f"{what}: {error}") from None


def templates_of(library):
    return {group.name: group for group in library.groups if group.kind.endswith("_template")}


def single(group, name):
    entries = [entry for entry in group.complex if entry.name == name]
    if len(entries) > 1:
        raise group.error(f"{name} is given twice")
    return entries[0] if entries else None


def table_of(group, templates):
    values = single(group, "values")
    if values is None:
        raise group.error("table has no values")
    template = templates.get(group.name)

    variables, indices = [], []
    for number in (1, 2, 3):
        owner, own = group, single(group, f"index_{number}")
        if own is None and template is not None:
            owner, own = template, single(template, f"index_{number}")
        if own is None:
            break
        if len(own.args) != 1:
            raise owner.error(f"index_{number} must be one string")
        points = numbers_of(owner, own.args[0], f"index_{number}")
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise owner.error(f"index_{number} does not increase")
        indices.append(points)
        if template is not None and f"variable_{number}" in template.simple:
            variables.append(template.simple[f"variable_{number}"])
    for number in (2, 3):
        if f"index_{number}" in (entry.name for entry in group.complex) and len(indices) < number:
            raise group.error(f"index_{number} is given without index_{number - 1}")

    rows = tuple(numbers_of(group, row, "values") for row in values.args)
    if not indices:
        if template is None and group.name != "scalar":
            raise group.error(f"template {group.name} is not defined in the library")
        if len(rows) != 1 or len(rows[0]) != 1:
            raise group.error("table has no index but more than one value")
        return Table(tuple(variables), (), rows)

    row_count = math.prod(len(points) for points in indices[:-1])
    if len(rows) != row_count:
        names = " x ".join(f"index_{number}" for number in range(1, len(indices)))
        expected = f"{names} has {row_count} points" if names else "a one-dimensional table has 1 row"
        raise group.error(f"values has {len(rows)} rows, {expected}")
    for number, row in enumerate(rows, 1):
        if len(row) != len(indices[-1]):
            raise group.error(f"values row {number} has length {len(row)}, "
                              f"index_{len(indices)} has {len(indices[-1])} points")
    return Table(tuple(variables), tuple(indices), rows)


def planar(table):
    """A table whose third index is one point of the related output's load,
    as two indices; any other table as it is."""
    if len(table.indices) != 3 or table.variables[2:] != (RELATED_OUT,) or len(table.indices[2]) != 1:
        return table
    width = len(table.indices[1])
    rows = tuple(tuple(row[0] for row in table.rows[start:start + width])
                 for start in range(0, len(table.rows), width))
    return Table(table.variables[:2], table.indices[:2], rows)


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
    path = str(path)
    try:
        tops = parse_multi_liberty(text)
    except LibertyParserError as error:
        raise syntax_error(text, path, error) from error
    if len(tops) != 1 or tops[0].group_name != "library":
        raise LibertyError(path, None, "file must hold exactly one library group")
    library = fill(Group("library", names_of(tops[0]), path), tops[0])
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
    timing: Group


class Conditional(NamedTuple):
    source: str
    sink: str
    condition: str
    rise: Decimal
    fall: Decimal
    timing: Group


DELAY_KINDS = ("cell_rise", "cell_fall")


def nearest(points, target):
    return min(range(len(points)), key=lambda index: (abs(points[index] - target), points[index]))


def delay_table(group, templates):
    table = planar(table_of(group, templates))
    if len(table.indices) != 2:
        raise group.error(f"table must have two indices, it has {len(table.indices)}")
    # A template without variables is read in the order of the kit Liberty,
    # input transition first and output load second.
    variables = table.variables or tuple(DELAY_VARIABLES)
    if len(variables) != 2 or set(variables) != set(DELAY_VARIABLES):
        raise group.error(f"table must be indexed by {' and '.join(DELAY_VARIABLES)}, "
                          f"its template gives {', '.join(variables) or 'none'}")
    return table, variables


def point_of(group, templates):
    """Table point nearest the nominal transition and load, by variable."""
    table, variables = delay_table(group, templates)
    return {variable: points[nearest(points, DELAY_VARIABLES[variable])]
            for points, variable in zip(table.indices, variables)}


def bracket(points, target):
    """Index and weight of the table points on either side of a value."""
    if target in points:
        return [(points.index(target), Decimal(1))]
    upper = next((index for index, point in enumerate(points) if point > target), 0)
    if upper == 0:
        return None
    low, high = points[upper - 1], points[upper]
    share = (target - low) / (high - low)
    return [(upper - 1, 1 - share), (upper, share)]


def delay_at(group, templates, point):
    """Delay of a table at a point, linear between its table points."""
    table, variables = delay_table(group, templates)
    brackets = []
    for number, (points, variable) in enumerate(zip(table.indices, variables), 1):
        found = bracket(points, point[variable])
        if found is None:
            raise group.error(f"{variable} {point[variable]} lies outside index_{number}, "
                              f"which runs from {points[0]} to {points[-1]}")
        brackets.append(found)
    return sum(table.rows[row][column] * row_weight * column_weight
               for row, row_weight in brackets[0] for column, column_weight in brackets[1])


def delay_at_point(group, templates):
    return delay_at(group, templates, point_of(group, templates))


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


def delay_groups(timing):
    """Related pins and the cell_rise and cell_fall of a timing group."""
    timing_type = timing.get("timing_type", "combinational")
    if timing_type != "combinational":
        raise timing.error(f"timing_type {timing_type} is not supported")
    related = timing.get("related_pin", "").split()
    if not related:
        raise timing.error("timing group has no related_pin")
    groups = {}
    for kind in DELAY_KINDS:
        tables = timing.children(kind)
        if len(tables) != 1:
            count = "no" if not tables else "more than one"
            raise timing.error(f"timing group from {' '.join(related)} has {count} {kind}")
        groups[kind] = tables[0]
    return related, groups


def output_timings(cell, conditional):
    for pin in cell.children("pin"):
        if pin.get("direction") != "output":
            continue
        for timing in pin.children("timing"):
            if ("when" in timing.simple) == conditional:
                yield pin, timing


def default_arcs(library, cell):
    """Arcs of the timing groups without when, at the nominal transition and load."""
    templates = templates_of(library)
    arcs, seen = [], {}
    for pin, timing in output_timings(cell, conditional=False):
        related, groups = delay_groups(timing)
        delays = {kind: delay_at_point(group, templates) for kind, group in groups.items()}
        for source in related:
            for sink in pin.names:
                if (source, sink) in seen:
                    raise timing.error(f"second default timing group from {source} to {sink}, "
                                       f"the first is {seen[source, sink].label}")
                seen[source, sink] = timing
                arcs.append(Arc(source, sink, delays["cell_rise"], delays["cell_fall"], timing))
    return arcs


def conditional_arcs(library, cell, defaults):
    """Arcs of the timing groups with when, each at the table point of its default arc."""
    templates = templates_of(library)
    inputs = [name for name, direction in pin_directions(cell).items() if direction == "input"]
    by_pair = {(arc.source, arc.sink): arc for arc in defaults}
    arcs, seen = [], {}
    for pin, timing in output_timings(cell, conditional=True):
        related, groups = delay_groups(timing)
        condition = path_condition(timing, inputs)
        for source in related:
            for sink in pin.names:
                default = by_pair.get((source, sink))
                if default is None:
                    raise timing.error(f"timing group from {source} to {sink} with when has no default "
                                       f"timing group beside it")
                if (source, sink, condition) in seen:
                    raise timing.error(f"second timing group from {source} to {sink} when "
                                       f"{timing.get('when')}, the first is {seen[source, sink, condition].label}")
                seen[source, sink, condition] = timing

                # A when-group's table need not hold the point of the default
                # table, so the delay is read between its points, as OpenSTA
                # reads it for the SDF.
                delays = {kind: delay_at(group, templates, point_of(default.timing.children(kind)[0], templates))
                          for kind, group in groups.items()}
                arcs.append(Conditional(source, sink, condition, delays["cell_rise"], delays["cell_fall"], timing))
    return arcs


# ----------------------------------------------------------------------------
# Path conditions
# ----------------------------------------------------------------------------

# Liberty's operators, from the loosest: | or +, then & or * or a space,
# then ^, then ! before and ' after an operand.
CONDITION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])(?!\w)|([!'^&*|+()]))")
OPERAND_START   = ("pin", "constant", "!", "(")
JOINS           = {"or": " || ", "and": " && ", "xor": " ^ "}
BINDING         = {"or": 0, "and": 1, "xor": 2}


class ConditionError(ValueError):
    pass


def condition_tokens(text):
    tokens, position = [], 0
    while text[position:].strip():
        match = CONDITION_TOKEN.match(text, position)
        if match is None:
            column = position + len(text[position:]) - len(text[position:].lstrip())
            raise ConditionError(f"cannot read {text[column]!r} at column {column + 1}")
        name, constant, operator = match.groups()
        kind = "pin" if name else "constant" if constant else operator
        tokens.append((kind, name or constant or operator, match.end() - len(match.group().lstrip()) + 1))
        position = match.end()
    return tokens


def parse_condition(text):
    """Tree of a Liberty boolean expression."""
    tokens = condition_tokens(text)
    if not tokens:
        raise ConditionError("is empty")
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise ConditionError("ends before its last operand")
        position += 1
        return tokens[position - 1]

    def series(kind, operators, term):
        terms = [term()]
        while peek() in operators or (kind == "and" and peek() in OPERAND_START):
            if peek() in operators:
                take()
            terms.append(term())
        return terms[0] if len(terms) == 1 else (kind, tuple(terms))

    def either():
        return series("or", ("|", "+"), both)

    def both():
        return series("and", ("&", "*"), exclusive)

    def exclusive():
        return series("xor", ("^",), inverted)

    def inverted():
        if peek() == "!":
            take()
            node = ("not", inverted())
        else:
            node = operand()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def operand():
        kind, value, column = take()
        if kind == "pin":
            return ("pin", value)
        if kind == "constant":
            return ("constant", int(value))
        if kind == "(":
            node = either()
            if peek() != ")":
                raise ConditionError(f"parenthesis at column {column} is not closed")
            take()
            return node
        raise ConditionError(f"expected a pin, 0, 1, ! or ( at column {column}, found {value!r}")

    tree = either()
    if position < len(tokens):
        kind, value, column = tokens[position]
        raise ConditionError(f"unexpected {value!r} at column {column}")
    return tree


def literals(node, inverted=False):
    """Tree with every inversion moved onto a pin or constant."""
    kind = node[0]
    if kind == "pin":
        return ("pin", node[1], int(not inverted))
    if kind == "constant":
        return ("constant", node[1] ^ inverted)
    if kind == "not":
        return literals(node[1], not inverted)
    if kind == "xor":
        terms = [literals(node[1][0], inverted), *(literals(term) for term in node[1][1:])]
    else:
        if inverted:
            kind = "and" if kind == "or" else "or"
        terms = [literals(term, inverted) for term in node[1]]
    flat = []
    for term in terms:
        flat.extend(term[1] if term[0] == kind else (term,))
    return (kind, tuple(flat))


def pins_of(node):
    if node[0] == "pin":
        return [node[1]]
    if node[0] == "constant":
        return []
    return [name for term in node[1] for name in pins_of(term)]


def verilog_condition(node, sdf=False):
    """Condition in Verilog, or with every comparison in parentheses as sdf_cond has it."""
    kind = node[0]
    if kind == "pin":
        comparison = f"{node[1]} == 1'b{node[2]}"
        return f"({comparison})" if sdf else comparison
    if kind == "constant":
        return f"1'b{node[1]}"
    for term in node[1]:
        if term[0] in BINDING and BINDING[term[0]] < BINDING[kind]:
            raise ConditionError("needs parentheses in Verilog, and Yosys reads a path condition with "
                                 "parentheses only under read_verilog -specify")
    return JOINS[kind].join(verilog_condition(term, sdf) for term in node[1])


def path_condition(timing, inputs):
    """Verilog condition of a timing group's when, checked against its sdf_cond."""
    when = timing.get("when")
    try:
        tree = literals(parse_condition(when))
        for name in pins_of(tree):
            if name not in inputs:
                raise ConditionError(f"names {name}, which is not an input of the cell")
        condition = verilog_condition(tree)
        written = verilog_condition(tree, sdf=True)
    except ConditionError as error:
        raise timing.error(f'when "{when}" {error}') from None

    # OpenSTA copies sdf_cond into the COND of its SDF, and a simulator
    # matches that text to the condition of the path.
    sdf_cond = timing.get("sdf_cond")
    if sdf_cond is not None and "".join(sdf_cond.split()) != "".join(written.split()):
        raise timing.error(f'sdf_cond "{sdf_cond}" is not when "{when}", which reads "{written}"')
    return condition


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


def delays_text(arc):
    rise, fall = (delay.quantize(Decimal("0.001"), ROUND_HALF_UP) for delay in (arc.rise, arc.fall))
    return f"({arc.source} => {arc.sink}) = ({rise}, {fall});"


def specify_lines(library, arcs, conditionals=()):
    lines = [f"{INDENT}specify",
             f"{INDENT * 2}// written by exsumma.verilog from the tt Liberty {library.name} "
             f"at {INPUT_TRANSITION} ns input transition and {OUTPUT_LOAD} pF load"]
    for arc in arcs:
        lines.append(f"{INDENT * 2}{delays_text(arc)}")
        for conditional in conditionals:
            if (conditional.source, conditional.sink) == (arc.source, arc.sink):
                lines.append(f"{INDENT * 2}if ({conditional.condition}) {delays_text(conditional)}")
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
            raise arc.timing.error(f"related_pin {arc.source} is not an input of the model {path}")
    found = {(arc.source, arc.sink) for arc in arcs}
    for sink in (name for name, direction in directions.items() if direction == "output"):
        for source in model.inputs:
            if (source, sink) not in found:
                raise cell.error(f"pin {sink} has no timing group without when for related_pin {source}")
    return arcs, conditional_arcs(library, cell, arcs)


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
    block = eol.join(specify_lines(library, *model_arcs(library, model, path))) + eol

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
