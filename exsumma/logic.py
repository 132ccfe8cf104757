# ----------------------------------------------------------------------------
# logic.py  cell functions from the Verilog models
# ----------------------------------------------------------------------------

import re
from itertools import product
from pathlib import Path


class FunctionError(Exception):
    pass


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|(1'b[01])|([~!&|^()]))")

# Verilog precedence, loosest first
BINARY = ("|", "^", "&")


def tokens(text):
    position = 0
    result = []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read {text[position:]!r} in {text!r}")
        result.append(match.group(match.lastindex))
        position = match.end()
    return result


def parse(text):
    """Parse a Verilog expression of &, |, ^ and ~ into a nested tuple."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def binary(level):
        if level == len(BINARY):
            return unary()
        left = binary(level + 1)
        while peek() == BINARY[level]:
            take()
            left = (BINARY[level], left, binary(level + 1))
        return left

    def unary():
        token = peek()
        if token in ("~", "!"):
            take()
            return ("!", unary())
        if token == "(":
            take()
            inner = binary(0)
            if peek() != ")":
                raise FunctionError(f"unbalanced parenthesis in {text!r}")
            take()
            return inner
        if token is None or token in "&|^)":
            raise FunctionError(f"operand missing in {text!r}")
        take()
        if token.startswith("1'b"):
            return int(token[-1])
        return token

    if not items:
        raise FunctionError("empty expression")
    tree = binary(0)
    if position != len(items):
        raise FunctionError(f"cannot read {' '.join(items[position:])!r} in {text!r}")
    return tree


def evaluate(tree, values):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        if tree not in values:
            raise FunctionError(f"{tree} is not an input")
        return values[tree]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


def liberty(tree, top=True):
    """Liberty text, fully parenthesised, because OpenSTA binds ^ tighter than &."""
    if isinstance(tree, int):
        return str(tree)
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "!" + liberty(tree[1], False)
    text = liberty(tree[1], False) + tree[0] + liberty(tree[2], False)
    return text if top else f"({text})"


def names(tree):
    if isinstance(tree, int):
        return set()
    if isinstance(tree, str):
        return {tree}
    return set().union(*(names(part) for part in tree[1:]))


# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

def read_model(path):
    """Ports and output functions of a functional Verilog model."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"{path}: no such Verilog model")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    if not module:
        raise FunctionError(f"{path}: no module header")
    ports = [port.strip() for port in module.group(2).split(",")]
    outputs = re.findall(r"\boutput\s+(\w+)\s*;", text)
    inputs = re.findall(r"\binput\s+(\w+)\s*;", text)
    functions = {}
    for name, expression in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", text):
        functions[name] = parse(expression)
    if sorted(ports) != sorted(outputs + inputs):
        raise FunctionError(f"{path}: ports {ports} are not declared one by one as input or output")
    for output in outputs:
        if output not in functions:
            raise FunctionError(f"{path}: output {output} has no assign")
        unknown = names(functions[output]) - set(inputs)
        if unknown:
            raise FunctionError(f"{path}: {output} reads {sorted(unknown)}, which are not inputs")
    return module.group(1), inputs, outputs, functions


def states(pins):
    """Every input vector, first pin most significant."""
    return [dict(zip(pins, bits)) for bits in product((0, 1), repeat=len(pins))]
