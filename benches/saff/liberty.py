"""Kit Liberty tables"""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    name: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, name, arg=None):
        return [group for group in self.groups
                if group.name == name and (arg is None or (group.args and group.args[0] == arg))]

    def child(self, name, arg=None):
        found = self.children(name, arg)
        if len(found) != 1:
            label = f"{name} ({arg})" if arg else name
            raise LibertyError(f"{self.name} ({', '.join(self.args)}): expected one {label}, found {len(found)}")
        return found[0]


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, x, y):
        """Bilinear interpolation, linear beyond the first and last points"""
        def span(index, value):
            k = 0
            while k < len(index) - 2 and value > index[k + 1]:
                k += 1
            return k, (value - index[k]) / (index[k + 1] - index[k])

        i, u = span(self.index_1, x)
        j, v = span(self.index_2, y)
        row0 = self.values[i][j] + v * (self.values[i][j + 1] - self.values[i][j])
        row1 = self.values[i + 1][j] + v * (self.values[i + 1][j + 1] - self.values[i + 1][j])
        return row0 + u * (row1 - row0)


def _unquote(text):
    return text[1:-1] if text.startswith('"') and text.endswith('"') else text


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return TOKEN.findall(text)


def _parse_body(tokens, position, group):
    while position < len(tokens) and tokens[position] != "}":
        name = tokens[position]
        position += 1
        if position >= len(tokens):
            raise LibertyError(f"unexpected end after {name!r}")
        if tokens[position] == ":":
            end = tokens.index(";", position)
            group.attributes[name] = " ".join(_unquote(token) for token in tokens[position + 1:end])
            position = end + 1
        elif tokens[position] == "(":
            end = tokens.index(")", position)
            args = [_unquote(token) for token in tokens[position + 1:end] if token != ","]
            position = end + 1
            if position < len(tokens) and tokens[position] == "{":
                child = Group(name, args)
                position = _parse_body(tokens, position + 1, child)
                if position >= len(tokens) or tokens[position] != "}":
                    raise LibertyError(f"group {name} ({', '.join(args)}) is not closed")
                position += 1
                group.groups.append(child)
            else:
                group.complex[name] = args
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
        else:
            raise LibertyError(f"cannot read {name!r} followed by {tokens[position]!r}")
    return position


def read_cell(path, cell):
    """The group of one cell, parsed from its own text only"""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} not found")
    text = path.read_text()
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not match:
        raise LibertyError(f"{path}: no cell {cell}")
    depth, end = 0, match.end() - 1
    for end in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    if depth:
        raise LibertyError(f"{path}: cell {cell} is not closed")
    tokens = _tokens(text[match.start():end + 1])
    root = Group("root", [])
    _parse_body(tokens, 0, root)
    return root.child("cell", cell)


def table(group):
    def numbers(args):
        return tuple(float(item) for arg in args for item in arg.replace(",", " ").split())

    values = group.complex.get("values")
    if values is None:
        raise LibertyError(f"table {group.name} has no values")
    index_1, index_2 = numbers(group.complex.get("index_1", [])), numbers(group.complex.get("index_2", []))
    rows = tuple(numbers([row]) for row in values)
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"table {group.name} is {len(rows)} rows for an index of {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, rows)


def arc(cell, pin, related, kind=None):
    """The timing group of a pin against a related pin, of one timing_type if given"""
    found = [timing for timing in cell.child("pin", pin).children("timing")
             if timing.attributes.get("related_pin") == related
             and (kind is None or timing.attributes.get("timing_type") == kind)]
    if len(found) != 1:
        raise LibertyError(f"{cell.args[0]}: expected one arc {related} -> {pin} {kind or ''}, found {len(found)}")
    return found[0]


def load_slope(cell, pin, related, slew_index=1, loads=(0.108, 0.3)):
    """Rise-delay slope against load (ns/pF) at one input slew of the table's index"""
    rise = table(arc(cell, pin, related).child("cell_rise"))
    slew = rise.index_1[slew_index]
    return (rise.at(slew, loads[1]) - rise.at(slew, loads[0])) / (loads[1] - loads[0])


def state_of(when):
    """A leakage 'when' as {pin: level}; Liberty joins its terms with & or *"""
    state = {}
    for term in re.split(r"[&*]", when.replace(" ", "")):
        if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", term):
            raise LibertyError(f"cannot read the leakage condition {when!r}")
        state[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return state


def leakage(cell):
    """[(state, power in pW)] of every leakage_power group"""
    return [(state_of(group.attributes["when"]), float(group.attributes["value"]))
            for group in cell.children("leakage_power")]
