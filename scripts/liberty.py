"""A reader of Liberty files: groups, attributes and lookup tables."""

import bisect
import math
import pathlib
import re


UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, names, line):
        self.kind = kind
        self.names = names
        self.line = line
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        return None


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


def tokens(text, path):
    line = 1
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        token = found.group(0)
        if not (token.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n"):
            yield token, line
        line += token.count("\n")
        position = found.end()


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, path="<text>"):
    stream = list(tokens(text, path))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise LibertyError(f"{path}: ends inside a group")
        token, line = stream[index]
        if expected is not None and token != expected:
            raise LibertyError(f"{path}:{line}: expected {expected!r}, found {token!r}")
        index += 1
        return token, line

    def body(group):
        while True:
            token, line = take()
            if token == "}":
                return
            if token in "(){};:,":
                raise LibertyError(f"{path}:{line}: unexpected {token!r}")
            follow, _ = take()
            if follow == ":":
                words = []
                while True:
                    value, value_line = take()
                    if value == ";":
                        break
                    if value in "(){}:,":
                        raise LibertyError(f"{path}:{value_line}: unexpected {value!r} in attribute {token}")
                    words.append(unquote(value))
                if len(words) != 1:
                    raise LibertyError(f"{path}:{line}: attribute {token} has {len(words)} values")
                group.attributes[token] = words[0]
            elif follow == "(":
                arguments = []
                while True:
                    value, value_line = take()
                    if value == ")":
                        break
                    if value == ",":
                        continue
                    if value in "(){};:":
                        raise LibertyError(f"{path}:{value_line}: unexpected {value!r} in {token}")
                    arguments.append(unquote(value))
                after, after_line = take()
                if after == "{":
                    child = Group(token, arguments, line)
                    group.groups.append(child)
                    body(child)
                elif after == ";":
                    group.complex.setdefault(token, []).append(arguments)
                else:
                    raise LibertyError(f"{path}:{after_line}: expected '{{' or ';' after {token}(...)")
            else:
                raise LibertyError(f"{path}:{line}: expected ':' or '(' after {token}")

    token, line = take()
    if token != "library":
        raise LibertyError(f"{path}:{line}: the file does not open with a library group")
    take("(")
    names = []
    while True:
        value, _ = take()
        if value == ")":
            break
        names.append(unquote(value))
    take("{")
    library = Group("library", names, line)
    body(library)
    if index != len(stream):
        raise LibertyError(f"{path}:{stream[index][1]}: text after the library group")
    return library


def read(path):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file")
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}")
    return Library(parse(text, str(path)), str(path))


def numbers(text, where):
    values = []
    for field in text.split(","):
        try:
            value = float(field)
        except ValueError:
            raise LibertyError(f"{where}: {field.strip()!r} is not a number")
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {field.strip()!r} is not a finite number")
        values.append(value)
    return values


class Table:
    def __init__(self, group, where):
        self.where = where
        index_1 = group.complex.get("index_1")
        index_2 = group.complex.get("index_2")
        values = group.complex.get("values")
        if not index_1 or not index_2 or not values:
            raise LibertyError(f"{where}: the table lacks index_1, index_2 or values")
        self.slews = numbers(",".join(index_1[0]), where + " index_1")
        self.loads = numbers(",".join(index_2[0]), where + " index_2")
        for index in (self.slews, self.loads):
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{where}: an index is not rising or has fewer than two points")
        self.values = [numbers(row, where + " values") for row in values[0]]
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise LibertyError(f"{where}: the values are not {len(self.slews)} by {len(self.loads)}")

    def at(self, slew, load):
        """Bilinear interpolation inside the index range."""
        for index, value, name in ((self.slews, slew, "slew"), (self.loads, load, "load")):
            if not index[0] <= value <= index[-1]:
                raise LibertyError(f"{self.where}: {name} {value:g} lies outside {index[0]:g} to {index[-1]:g}")
        return self.timer(slew, load)

    def timer(self, slew, load):
        """As a static timer reads the table: bilinear inside the index, and past either end of an
        index extrapolated along the line through its two outermost points."""
        def interval(index, value, name):
            if not math.isfinite(value):
                raise LibertyError(f"{self.where}: {name} {value!r} is not a number")
            upper = min(max(bisect.bisect_right(index, value), 1), len(index) - 1)
            lower = upper - 1
            return lower, upper, (value - index[lower]) / (index[upper] - index[lower])

        i0, i1, u = interval(self.slews, slew, "slew")
        j0, j1, v = interval(self.loads, load, "load")
        values = self.values
        return ((1 - u) * (1 - v) * values[i0][j0] + u * (1 - v) * values[i1][j0]
                + (1 - u) * v * values[i0][j1] + u * v * values[i1][j1])

    def grid_point(self, slew, load, tolerance=1e-4):
        """The entry at a point of the index, which must lie on it."""
        def position(index, value, name):
            for k, point in enumerate(index):
                if abs(point - value) <= tolerance * abs(point):
                    return k
            raise LibertyError(f"{self.where}: {name} {value:g} is not a point of the index")

        return self.values[position(self.slews, slew, "slew")][position(self.loads, load, "load")]


class Library:
    def __init__(self, group, path):
        self.group = group
        self.path = path

    def attribute(self, name):
        if name not in self.group.attributes:
            raise LibertyError(f"{self.path}: the library has no {name}")
        return self.group.attributes[name]

    def number(self, name, group=None):
        group = group or self.group
        if name not in group.attributes:
            raise LibertyError(f"{self.path}:{group.line}: {group.kind} {group.name} has no {name}")
        return numbers(group.attributes[name], f"{self.path}:{group.line} {name}")[0]

    def check_units(self):
        """The default operating conditions, after the units that the project's readers assume."""
        for name, unit in UNITS.items():
            if self.attribute(name).lower() != unit.lower():
                raise LibertyError(f"{self.path}: {name} is {self.attribute(name)}, expected {unit}")
        capacitance = self.group.complex.get("capacitive_load_unit", [])
        if [[word.lower() for word in words] for words in capacitance] != [["1", "pf"]]:
            raise LibertyError(f"{self.path}: capacitive_load_unit is not 1 pf")
        return self.attribute("default_operating_conditions")

    def cell(self, name):
        cell = self.group.child("cell", name)
        if cell is None:
            raise LibertyError(f"{self.path}: no cell {name}")
        return cell

    def pin(self, cell, pin):
        group = self.cell(cell).child("pin", pin)
        if group is None:
            raise LibertyError(f"{self.path}: cell {cell} has no pin {pin}")
        return group

    def area(self, cell):
        return self.number("area", self.cell(cell))

    def capacitance(self, cell, pin, kind="capacitance"):
        return self.number(kind, self.pin(cell, pin))

    def table(self, cell, output, related, name, kind="timing"):
        for group in self.pin(cell, output).children(kind):
            if group.attributes.get("related_pin") == related:
                tables = group.children(name)
                if len(tables) != 1:
                    raise LibertyError(f"{self.path}: cell {cell} pin {output} has {len(tables)} {name} tables "
                                       f"for {related}")
                return Table(tables[0], f"{self.path}:{tables[0].line} {cell} {output} {name}")
        raise LibertyError(f"{self.path}: cell {cell} pin {output} has no {kind} group for {related}")

    def leakage(self, cell):
        """Leakage in each state, keyed by its when condition."""
        states = {}
        for group in self.cell(cell).children("leakage_power"):
            if "when" not in group.attributes:
                raise LibertyError(f"{self.path}:{group.line}: a leakage_power group of {cell} has no when")
            states[group.attributes["when"]] = self.number("value", group)
        if not states:
            raise LibertyError(f"{self.path}: cell {cell} has no leakage_power group")
        return states
