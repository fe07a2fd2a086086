#!/usr/bin/env python3
"""Liberty timing tables of single cells"""

import bisect
import re
from pathlib import Path


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, name):
        self.kind = kind
        self.name = name
        self.attributes = {}
        self.children = []

    def find(self, kind, name=None):
        return [child for child in self.children if child.kind == kind and (name is None or child.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f'{kind} ("{name}")' if name else kind
            raise LibertyError(f"{self.kind} {self.name}: expected one {label}, found {len(found)}")
        return found[0]


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable text near '{text[position:position + 40]}'")
            return
        position = match.end()
        yield match.group(1) or match.group(2) or match.group(3)


def _parse(tokens, group):
    while True:
        word = next(tokens, None)
        if word is None or word == "}":
            if word is None and group.kind != "root":
                raise LibertyError(f"{group.kind} {group.name} is not closed")
            return group
        after = next(tokens, None)
        if after == ":":
            value = []
            for token in tokens:
                if token == ";":
                    break
                value.append(token.strip('"'))
            group.attributes[word] = " ".join(value)
        elif after == "(":
            arguments = []
            for token in tokens:
                if token == ")":
                    break
                if token != ",":
                    arguments.append(token.strip('"'))
            follow = next(tokens, None)
            if follow == "{":
                child = Group(word, arguments[0] if arguments else "")
                group.children.append(_parse(tokens, child))
            elif follow == ";":
                group.attributes.setdefault(word, []).append(arguments)
            else:
                raise LibertyError(f"unexpected '{follow}' after {word} (...)")
        else:
            raise LibertyError(f"unexpected '{after}' after {word}")


def _block(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise LibertyError("unbalanced braces")


def read(path, cells):
    """The library's top-level attributes and the named cells, without parsing the rest."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} not found")
    text = path.read_text()
    header = text[:text.index("cell (")] if "cell (" in text else text
    library = Group("library", path.stem)
    for match in re.finditer(r"^\s*(\w+)\s*:\s*\"?([^;\"]*)\"?\s*;", header, re.M):
        library.attributes[match.group(1)] = match.group(2).strip()
    for name in cells:
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)
        if not match:
            raise LibertyError(f"{path.name}: cell {name} not found")
        root = _parse(_tokens(_block(text, match.start())), Group("root", ""))
        library.children.append(root.one("cell", name))
    return library


def numbers(entries):
    values = []
    for entry in entries:
        for row in entry:
            values.append([float(word) for word in row.split(",")])
    return values


class Table:
    def __init__(self, group):
        try:
            self.transitions = numbers(group.attributes["index_1"])[0]
            self.loads = numbers(group.attributes["index_2"])[0]
            self.values = numbers(group.attributes["values"])
        except (KeyError, ValueError) as error:
            raise LibertyError(f"table {group.kind}: {error}") from None
        if len(self.values) != len(self.transitions) or any(len(row) != len(self.loads) for row in self.values):
            raise LibertyError(f"table {group.kind}: values do not match its indices")

    def at_transition(self, transition):
        """One row of values, interpolated in input transition and clamped to the table."""
        points = self.transitions
        if transition <= points[0]:
            return list(self.values[0])
        if transition >= points[-1]:
            return list(self.values[-1])
        upper = bisect.bisect_right(points, transition)
        weight = (transition - points[upper - 1]) / (points[upper] - points[upper - 1])
        return [low + weight * (high - low) for low, high in zip(self.values[upper - 1], self.values[upper])]

    def smallest_load(self, transition):
        return self.at_transition(transition)[0]

    def load_slope(self, transition, points=4):
        """Least-squares slope over the largest loads, in table units per pF."""
        points = min(points, len(self.loads))
        if points < 2:
            raise LibertyError("a load slope needs two loads")
        row = self.at_transition(transition)[-points:]
        loads = self.loads[-points:]
        mean_load = sum(loads) / points
        mean_value = sum(row) / points
        return sum((load - mean_load) * (value - mean_value) for load, value in zip(loads, row)) / sum(
            (load - mean_load) ** 2 for load in loads)


def arc(library, cell, pin, related, timing_type=None):
    """The timing group of an output pin against one related pin."""
    found = []
    for timing in library.one("cell", cell).one("pin", pin).find("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        if timing_type and timing.attributes.get("timing_type") != timing_type:
            continue
        found.append(timing)
    if len(found) != 1:
        raise LibertyError(f"{library.name}: {cell} {related} to {pin}: expected one arc, found {len(found)}")
    return found[0]


def table(timing, kind):
    return Table(timing.one(kind))


def capacitance(library, cell, pin):
    try:
        return float(library.one("cell", cell).one("pin", pin).attributes["capacitance"])
    except (KeyError, ValueError):
        raise LibertyError(f"{library.name}: {cell} pin {pin} has no capacitance") from None
