"""A small Liberty reader: groups, simple and complex attributes, and table lookup."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([^\s(){}:;,"]+)|([(){}:;,]))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        """Subgroups of a kind, or the one with that first argument."""
        found = [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]
        if name is not None:
            if len(found) != 1:
                raise LibertyError(f"{self.kind} {self.args}: {len(found)} {kind} groups named {name}")
            return found[0]
        return found

    def value(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.args} has no {name}")
        return self.attributes[name]


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"cannot read {text[position:position + 30]!r}")
            break
        found.append(match[1] or match[2] or match[3])
        position = match.end()
    return found


def parse(text):
    words = tokens(text)
    position = 0

    def peek():
        if position >= len(words):
            raise LibertyError("the file ends inside a group")
        return words[position]

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError("the file ends inside a group")
        word = words[position]
        if expected and word != expected:
            raise LibertyError(f"expected {expected!r} at {word!r} (token {position})")
        position += 1
        return word

    def arguments():
        take("(")
        found = []
        while peek() != ")":
            word = take()
            if word != ",":
                found.append(word.strip('"'))
        take(")")
        return found

    def group(kind, args):
        node = Group(kind, args)
        take("{")
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                node.attributes[name] = take().strip('"')
                take(";")
            elif peek() == "(":
                args = arguments()
                if position < len(words) and words[position] == "{":
                    node.groups.append(group(name, args))
                else:
                    node.attributes[name] = args
                    if position < len(words) and words[position] == ";":
                        take(";")
            else:
                raise LibertyError(f"unexpected {words[position]!r} after {name!r}")
        take("}")
        return node

    if not words or words[0] != "library":
        raise LibertyError("no library group")
    take("library")
    library = group("library", arguments())
    if position != len(words):
        raise LibertyError(f"text after the library group: {words[position]!r}")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return parse(path.read_text())


def numbers(values):
    try:
        return [float(word) for value in values for word in value.split(",") if word.strip()]
    except ValueError as error:
        raise LibertyError(str(error)) from None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: np.ndarray

    def at(self, slew, load):
        """Bilinear interpolation, as a timer does inside the index range."""
        for name, index, point in (("index_1", self.index_1, slew), ("index_2", self.index_2, load)):
            if not index[0] <= point <= index[-1]:
                raise LibertyError(f"{point} lies outside {name} {index[0]} to {index[-1]}")
        row = min(max(np.searchsorted(self.index_1, slew) - 1, 0), len(self.index_1) - 2)
        column = min(max(np.searchsorted(self.index_2, load) - 1, 0), len(self.index_2) - 2)
        x0, x1 = self.index_1[row:row + 2]
        y0, y1 = self.index_2[column:column + 2]
        fx, fy = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
        corners = self.values[row:row + 2, column:column + 2]
        return float((1 - fx) * (1 - fy) * corners[0, 0] + fx * (1 - fy) * corners[1, 0]
                     + (1 - fx) * fy * corners[0, 1] + fx * fy * corners[1, 1])


def table(library, group):
    """A delay or power table with its index, taken from the group or its template."""
    template = None
    if group.args and group.args[0] != "scalar":
        found = [item for item in library.groups if item.kind.endswith("_template") and item.args == group.args[:1]]
        template = found[0] if found else None
    indexes = []
    for name in ("index_1", "index_2"):
        source = group.attributes.get(name) or (template.attributes.get(name) if template else None)
        if source is None:
            raise LibertyError(f"{group.kind} has no {name}")
        indexes.append(numbers(source))
    values = np.array(numbers(group.value("values")))
    if values.size != len(indexes[0]) * len(indexes[1]):
        raise LibertyError(f"{group.kind}: {values.size} values for a {len(indexes[0])} by {len(indexes[1])} table")
    return Table(indexes[0], indexes[1], values.reshape(len(indexes[0]), len(indexes[1])))


def arc(library, cell, output, related, timing_type=None):
    """{table kind: Table} of the timing group from related to output, of that timing_type if given."""
    pin = library.find("cell", cell).find("pin", output)
    timings = [group for group in pin.find("timing") if group.attributes.get("related_pin") == related
               and (timing_type is None or group.attributes.get("timing_type") == timing_type)]
    if len(timings) != 1:
        raise LibertyError(f"{cell}: {len(timings)} {timing_type or ''} timing groups from {related} to {output}")
    return {group.kind: table(library, group) for group in timings[0].groups}
