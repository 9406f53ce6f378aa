"""The cell function table (cells/kahv_cells.csv) and its Boolean expressions in Liberty syntax."""

import csv
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parents[1] / "cells" / "kahv_cells.csv"
COLUMNS = ["cell", "kind", "footprint", "inputs", "outputs", "function"]
KINDS = {"static", "tap", "fill", "pfal"}
CLOCK = "PC"
COMPLEMENT = "_N"
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(Exception):
    pass


@dataclass
class Cell:
    name: str
    kind: str
    footprint: str
    inputs: list
    outputs: list
    functions: dict


def parse(text):
    """An expression tree of tuples: ('pin', name), ('const', 0|1), ('not', x), ('and'|'or'|'xor', x, y)."""
    tokens = []
    for match in TOKEN.finditer(text):
        if match[3] is not None and match[3] not in "!&|^()":
            raise FunctionError(f"{text!r}: unexpected {match[3]!r}")
        if match[0].strip():
            tokens.append(match[1] or match[2] or match[3])
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise FunctionError(f"{text!r}: expected {expected or 'more'} at token {position + 1}")
        position += 1
        return token

    def binary(operator, name, lower):
        def rule():
            left = lower()
            while peek() == operator:
                take()
                left = (name, left, lower())
            return left
        return rule

    def unary():
        token = take()
        if token == "!":
            return ("not", unary())
        if token == "(":
            inner = either()
            take(")")
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise FunctionError(f"{text!r}: unexpected {token!r}")

    both = binary("&", "and", unary)
    exclusive = binary("^", "xor", both)
    either = binary("|", "or", exclusive)
    tree = either()
    if position != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


SYNTAX = {
    "liberty": {"not": "!", "and": "&", "or": "|", "xor": "^", "const": "{}"},
    "verilog": {"not": "~", "and": "&", "or": "|", "xor": "^", "const": "1'b{}"},
}


def write(tree, syntax):
    """The expression in Liberty or Verilog syntax, fully bracketed."""
    symbols = SYNTAX[syntax]
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return symbols["const"].format(tree[1])
    if kind == "not":
        return symbols["not"] + write(tree[1], syntax)
    return f"({write(tree[1], syntax)} {symbols[kind]} {write(tree[2], syntax)})"


def check_pfal(where, inputs, outputs, functions):
    """A power-clocked cell has PC, dual-rail data inputs, and Y and Y_N as complements read from the true rails."""
    if CLOCK not in inputs:
        raise FunctionError(f"{where}: the power clock {CLOCK} is not among the inputs of a pfal cell")
    if outputs != ["Y", "Y_N"]:
        raise FunctionError(f"{where}: the outputs of a pfal cell are Y Y_N, not {' '.join(outputs) or 'none'}")
    data = [pin for pin in inputs if pin != CLOCK]
    true = [pin for pin in data if not pin.endswith(COMPLEMENT)]
    for pin in data:
        partner = pin[:-len(COMPLEMENT)] if pin.endswith(COMPLEMENT) else pin + COMPLEMENT
        if partner not in data:
            raise FunctionError(f"{where}: input {pin} has no partner {partner}")
    for output, tree in functions.items():
        if not pins(tree) <= set(true):
            foreign = " ".join(sorted(pins(tree) - set(true)))
            raise FunctionError(f"{where}: {output} reads {foreign}, but a pfal function reads true-rail inputs only")
    for values in itertools.product((0, 1), repeat=len(true)):
        state = dict(zip(true, values))
        if evaluate(functions["Y"], state) == evaluate(functions["Y_N"], state):
            given = " ".join(f"{pin}={value}" for pin, value in state.items())
            raise FunctionError(f"{where}: Y_N is not the complement of Y at {given}")


def read(path=TABLE):
    """{cell name: Cell}, refusing any row whose pins and functions disagree."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"function table {path} is missing")
    cells = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise FunctionError(f"{path}: header is {reader.fieldnames}, expected {COLUMNS}")
        for line, row in enumerate(reader, start=2):
            where = f"{path.name} line {line}"
            if None in row or any(row[column] is None for column in COLUMNS):
                raise FunctionError(f"{where}: wrong number of fields")
            name, kind = row["cell"].strip(), row["kind"].strip()
            if not name or name in cells:
                raise FunctionError(f"{where}: empty or repeated cell name {name!r}")
            if kind not in KINDS:
                raise FunctionError(f"{where}: kind {kind!r} is not one of {sorted(KINDS)}")
            inputs, outputs = row["inputs"].split(), row["outputs"].split()
            functions = {}
            for part in filter(None, (part.strip() for part in row["function"].split(";"))):
                output, _, expression = part.partition("=")
                if output.strip() not in outputs or not expression.strip():
                    raise FunctionError(f"{where}: {part!r} gives no function of an output")
                tree = parse(expression)
                if not pins(tree) <= set(inputs):
                    raise FunctionError(f"{where}: {expression.strip()!r} reads pins that are no inputs")
                functions[output.strip()] = tree
            if set(functions) != set(outputs):
                raise FunctionError(f"{where}: outputs {outputs} and functions {sorted(functions)} differ")
            if kind in ("tap", "fill") and (inputs or outputs):
                raise FunctionError(f"{where}: a {kind} cell has no signal pins")
            if kind == "pfal":
                check_pfal(where, inputs, outputs, functions)
            cells[name] = Cell(name, kind, row["footprint"].strip(), inputs, outputs, functions)
    if not cells:
        raise FunctionError(f"{path}: no cells")
    return cells
