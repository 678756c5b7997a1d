"""Liberty reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def get(self, kind, name):
        group = self.find(kind, name)
        if group is None:
            raise LibertyError(f"{self.kind} {self.name}: no {kind} {name}")
        return group


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text, where):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].strip()
            if not rest:
                return
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{where}:{line}: cannot read {rest[:30]!r}")
        position = match.end()
        comment, string, continuation, punct, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("str", string[1:-1].replace("\\\n", ""), match.start())
        elif punct is not None:
            yield (punct, punct, match.start())
        elif word is not None:
            yield ("word", word, match.start())


def parse(text, where="liberty"):
    """The top group of a Liberty text"""
    stream = list(tokens(text, where))
    position = 0

    def fail(message, at):
        line = text.count("\n", 0, stream[at][2]) + 1 if at < len(stream) else text.count("\n") + 1
        raise LibertyError(f"{where}:{line}: {message}")

    def value_list(start):
        # ( a, b, ... ) from start, which is the '('
        values = []
        index = start + 1
        while index < len(stream) and stream[index][0] != ")":
            kind, value, _ = stream[index]
            if kind in ("str", "word"):
                values.append(value)
            elif kind != ",":
                fail(f"unexpected {value!r} in a list", index)
            index += 1
        if index >= len(stream):
            fail("unclosed '('", start)
        return values, index + 1

    def group_body(group, index):
        # statements until the matching '}'
        while True:
            if index >= len(stream):
                fail(f"{group.kind} {group.name}: no closing '}}'", len(stream) - 1)
            kind, value, _ = stream[index]
            if kind == "}":
                return index + 1
            if kind not in ("word", "str"):
                fail(f"unexpected {value!r}", index)
            name = value
            index += 1
            if index < len(stream) and stream[index][0] == ":":
                if index + 1 >= len(stream) or stream[index + 1][0] not in ("word", "str"):
                    fail(f"attribute {name} has no value", index)
                group.attrs[name] = stream[index + 1][1]
                index += 2
                if index < len(stream) and stream[index][0] == ";":
                    index += 1
                continue
            if index < len(stream) and stream[index][0] == "(":
                values, index = value_list(index)
                if index < len(stream) and stream[index][0] == "{":
                    child = Group(name, values)
                    index = group_body(child, index + 1)
                    group.groups.append(child)
                else:
                    group.attrs[name] = values
                    if index < len(stream) and stream[index][0] == ";":
                        index += 1
                continue
            fail(f"statement {name} is neither an attribute nor a group", index)

    if not stream or stream[0][0] != "word":
        raise LibertyError(f"{where}: empty or not Liberty")
    top_kind = stream[0][1]
    if len(stream) < 2 or stream[1][0] != "(":
        fail("the file does not open with a group", 0)
    args, position = value_list(1)
    if position >= len(stream) or stream[position][0] != "{":
        fail("the top group has no body", position)
    top = Group(top_kind, args)
    position = group_body(top, position + 1)
    if position != len(stream):
        fail("text after the top group", position)
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    return parse(path.read_text(), str(path))


# tables

def numbers(value, where):
    text = ",".join(value) if isinstance(value, list) else value
    try:
        return [float(part) for part in text.replace("\\", "").split(",") if part.strip()]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text[:40]!r}") from None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list        # rows along index_1, columns along index_2


def table(group, where=""):
    where = where or f"{group.kind} {group.name}"
    if "values" not in group.attrs:
        raise LibertyError(f"{where}: no values")
    index_1 = numbers(group.attrs["index_1"], where) if "index_1" in group.attrs else []
    index_2 = numbers(group.attrs["index_2"], where) if "index_2" in group.attrs else []
    raw = group.attrs["values"]
    rows = [numbers(row, where) for row in (raw if isinstance(raw, list) else [raw])]
    if index_2 and any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: a row does not match index_2 ({len(index_2)} points)")
    if index_1 and len(rows) != len(index_1) and not (len(rows) == 1 and len(rows[0]) == len(index_1)):
        raise LibertyError(f"{where}: {len(rows)} rows against index_1 ({len(index_1)} points)")
    return Table(index_1, index_2, rows)


def cell(library, name):
    found = library.find("cell", name)
    if found is None:
        raise LibertyError(f"library {library.name}: no cell {name}")
    return found


def output_pins(cell_group):
    return [pin for pin in cell_group.all("pin") if pin.attrs.get("direction") == "output"]


def slope(xs, ys):
    """Least-squares slope of ys over xs"""
    if len(xs) != len(ys) or len(xs) < 2:
        raise LibertyError("a slope needs two or more points")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise LibertyError("a slope needs two different loads")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


DELAY_TYPES = {None, "combinational", "rising_edge", "falling_edge"}


def load_slope(library, cell_name, pin=None, slew_point=1):
    """Rise-delay slope over load (time unit per capacitance unit) between the two largest loads, at
    the second input slew, of the slowest arc to an output: the inverse of the cell's drive. Between
    the largest loads the delay is nearly straight, and sg13g2_inv_1 gives 2.76 ns/pF there."""
    group = cell(library, cell_name)
    pins = output_pins(group)
    if pin is not None:
        pins = [found for found in pins if found.name == pin]
    if not pins:
        raise LibertyError(f"{cell_name}: no output pin {pin or ''}".rstrip())
    slopes = []
    for output in pins:
        for timing in output.all("timing"):
            if timing.attrs.get("timing_type") not in DELAY_TYPES:
                continue
            rise = timing.find("cell_rise")
            if rise is None:
                continue
            where = f"{cell_name}/{output.name} from {timing.attrs.get('related_pin')}"
            data = table(rise, where)
            if len(data.index_1) <= slew_point or len(data.index_2) < 2:
                raise LibertyError(f"{where}: cell_rise has no slew point {slew_point}")
            slopes.append(slope(data.index_2[-2:], data.values[slew_point][-2:]))
    if not slopes:
        raise LibertyError(f"{cell_name}: no rise delay table on {'/'.join(found.name for found in pins)}")
    return max(slopes)
