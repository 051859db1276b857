"""Liberty delay, transition and constraint lookups, interpolated as OpenSTA does."""

import bisect
import re


class LibertyError(Exception):
    pass


class MissingArc(LibertyError):
    pass


# Parser

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"line {line}: cannot read '{text[position:position + 20]}'")
        piece = match.group()
        if not (piece.isspace() or piece.startswith("/*") or piece.startswith("//") or piece == "\\\n"):
            yield piece, line
        line += piece.count("\n")
        position = match.end()


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.children(kind):
            if group.names and group.names[0] == name:
                return group
        return None


def unquote(text):
    return text[1:-1] if text.startswith('"') and text.endswith('"') else text


def parse(text):
    """Returns the library group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("the text ends inside a group")
        piece, line = stream[position]
        if expected is not None and piece != expected:
            raise LibertyError(f"line {line}: '{expected}' expected, '{piece}' found")
        position += 1
        return piece

    def body(group):
        while True:
            if position >= len(stream):
                raise LibertyError(f"group {group.kind} is not closed")
            if stream[position][0] == "}":
                take("}")
                return
            name = take()
            after = take()
            if after == ":":
                value = []
                while stream[position][0] != ";":
                    value.append(take())
                take(";")
                group.attributes[name] = unquote(" ".join(value))
                continue
            if after != "(":
                raise LibertyError(f"line {stream[position - 1][1]}: ':' or '(' expected after {name}")
            arguments = []
            while stream[position][0] != ")":
                piece = take()
                if piece != ",":
                    arguments.append(unquote(piece))
            take(")")
            if position < len(stream) and stream[position][0] == "{":
                take("{")
                child = Group(name, arguments)
                body(child)
                group.groups.append(child)
            else:
                if position < len(stream) and stream[position][0] == ";":
                    take(";")
                group.attributes.setdefault(name, arguments)

    kind = take()
    take("(")
    names = []
    while stream[position][0] != ")":
        piece = take()
        if piece != ",":
            names.append(unquote(piece))
    take(")")
    take("{")
    library = Group(kind, names)
    body(library)
    if kind != "library":
        raise LibertyError(f"the text is a {kind} group, not a library")
    return library


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}")
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}")


# Tables

def numbers(text, what):
    try:
        return [float(field) for field in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what}: '{text[:40]}' is not a list of numbers")


class Table:
    """A two-dimensional table: by input slew (ns) and output load (pF) for a
    delay, by the related and the constrained pin's slew for a constraint."""

    def __init__(self, slews, loads, values):
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise LibertyError(f"a table of {len(slews)} by {len(loads)} holds other counts of values")
        for axis in (slews, loads):
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise LibertyError(f"index {axis} does not increase")
        self.slews = slews
        self.loads = loads
        self.values = values

    def lookup(self, slew, load):
        """Bilinear within the grid and linear beyond its edges from the two
        outer points, as OpenSTA's table model does."""
        i, slew_share = axis_share(self.slews, slew)
        j, load_share = axis_share(self.loads, load)
        value = 0.0
        for di, wi in ((0, 1 - slew_share), (1, slew_share)):
            for dj, wj in ((0, 1 - load_share), (1, load_share)):
                row = self.values[min(i + di, len(self.slews) - 1)]
                value += wi * wj * row[min(j + dj, len(self.loads) - 1)]
        return value


def axis_share(axis, x):
    if len(axis) == 1:
        return 0, 0.0
    i = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


# The two axes of each kind of table, in the order that lookup takes them
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")


def table(library, group, what, axes=DELAY_AXES):
    template = library.child("lu_table_template", group.names[0]) if group.names else None
    if template is None:
        raise LibertyError(f"{what}: no lu_table_template '{group.names[0] if group.names else ''}'")
    variables = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
    if sorted(variables, key=str) != sorted(axes):
        raise LibertyError(f"{what}: template {group.names[0]} indexes {variables}")
    indexes = [group.attributes.get("index_1"), group.attributes.get("index_2")]
    indexes = [index if index is not None else template.attributes.get(f"index_{k + 1}")
               for k, index in enumerate(indexes)]
    if None in indexes or "values" not in group.attributes:
        raise LibertyError(f"{what}: an index or the values are missing")
    first = numbers(" ".join(indexes[0]), what)
    second = numbers(" ".join(indexes[1]), what)
    rows = [numbers(row, what) for row in group.attributes["values"]]
    if variables[0] == axes[1]:
        rows = [list(column) for column in zip(*rows)] if rows else rows
        first, second = second, first
    return Table(first, second, rows)


def timing_groups(library, cell, pin):
    cell_group = library.child("cell", cell)
    if cell_group is None:
        raise MissingArc(f"no cell {cell}")
    pin_group = cell_group.child("pin", pin)
    if pin_group is None:
        raise MissingArc(f"cell {cell} has no pin {pin}")
    return pin_group.children("timing")


def arc(library, cell, pin, related, kind):
    """The table kind (cell_rise, rise_transition, ...) of the arc from related to pin."""
    for timing in timing_groups(library, cell, pin):
        if timing.attributes.get("related_pin") != related:
            continue
        if timing.attributes.get("timing_type", "combinational") not in ("combinational", "rising_edge"):
            continue
        found = timing.children(kind)
        if found:
            return table(library, found[0], f"{cell} {related} to {pin} {kind}")
    raise MissingArc(f"cell {cell} has no {kind} arc from {related} to {pin}")


def constraint(library, cell, pin, related, timing_type, kind):
    """The rise_constraint or fall_constraint table of pin's setup or hold
    (timing_type setup_rising, hold_rising, ...) against related."""
    for timing in timing_groups(library, cell, pin):
        if timing.attributes.get("related_pin") != related or timing.attributes.get("timing_type") != timing_type:
            continue
        found = timing.children(kind)
        if found:
            return table(library, found[0], f"{cell} {pin} {timing_type} {kind}", CONSTRAINT_AXES)
    raise MissingArc(f"cell {cell} has no {timing_type} {kind} of {pin} against {related}")


def capacitance(library, cell, pin, sense):
    cell_group = library.child("cell", cell)
    if cell_group is None:
        raise MissingArc(f"no cell {cell}")
    pin_group = cell_group.child("pin", pin)
    if pin_group is None:
        raise MissingArc(f"cell {cell} has no pin {pin}")
    text = pin_group.attributes.get(f"{sense}_capacitance", pin_group.attributes.get("capacitance"))
    if text is None:
        raise LibertyError(f"pin {cell}/{pin} has no capacitance")
    value = numbers(text, f"{cell}/{pin} capacitance")
    if len(value) != 1:
        raise LibertyError(f"pin {cell}/{pin} capacitance is '{text}'")
    return value[0]


def driver_waveform(library, name):
    """The rising waveform of a normalized_driver_waveform group, as its 20 %
    to 80 % slew in ns and the lists of voltage shares and their times."""
    for group in library.children("normalized_driver_waveform"):
        if group.attributes.get("driver_waveform_name") != name:
            continue
        what = f"driver waveform {name}"
        if "index_1" not in group.attributes or "index_2" not in group.attributes or "values" not in group.attributes:
            raise LibertyError(f"{what}: an index or the values are missing")
        slews = numbers(" ".join(group.attributes["index_1"]), what)
        shares = numbers(" ".join(group.attributes["index_2"]), what)
        rows = [numbers(row, what) for row in group.attributes["values"]]
        if len(slews) != 1 or len(rows) != 1:
            raise LibertyError(f"{what}: {len(slews)} slews and {len(rows)} rows, where one of each is read")
        times = rows[0]
        if len(times) != len(shares) or shares[0] != 0.0 or shares[-1] != 1.0:
            raise LibertyError(f"{what}: the shares do not run from 0 to 1 beside one time each")
        for axis in (shares, times):
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise LibertyError(f"{what}: {axis} does not increase")
        return slews[0], shares, times
    raise MissingArc(f"no driver waveform {name}")
