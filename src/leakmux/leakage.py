"""Standby leakage bench"""

import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from leakmux import ROOT, liberty, spice

CONFIG = ROOT / "signoff" / "leakmux.toml"
NEIGHBOURS = ROOT / "signoff" / "kit_neighbours.toml"
BUILT_LIBERTY = ROOT / "build" / "lib"

RAIL = 0.10                 # a level counts within 10 % of VDD of its rail
TOLERANCE = 0.10            # Liberty state figure against the bench's own, relative
OPTIONS = ".options abstol=1e-15 reltol=1e-5 vntol=1e-7"
OUTPUT_HOLDS = ("floating", "low", "high")

# flip-flop timeline, ns: clock the stored value in, then set CLK and D to the state's levels
CLOCK_RISE = 1.0
CLOCK_FALL = 2.0
DATA_MOVE = 3.0
SETTLE_STOP = 5.0
EDGE = 0.05
SETTLE_STEP = 0.01


class LeakageError(RuntimeError):
    pass


# cells

@dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    q: str
    qn: str


@dataclass(frozen=True)
class Pins:
    inputs: tuple
    outputs: tuple
    enable: tuple = None        # (pin, level that disables the three-state output)
    flop: Flop = None
    held: dict = field(default_factory=dict)    # inputs kept at one level, such as an inactive reset


MUX2 = Pins(("A0", "A1", "S"), ("X",))
EINVN = Pins(("A", "TE_B"), ("Z",), enable=("TE_B", 1))
XOR2 = Pins(("A", "B"), ("X",))

PINS = {
    "lm_mux2_1": MUX2,
    "lm_mux2_2": MUX2,
    "lm_mux2i_1": Pins(("A0", "A1", "S"), ("Y",)),
    "lm_mux4_1": Pins(("A0", "A1", "A2", "A3", "S0", "S1"), ("X",)),
    "lm_einvn_1": EINVN,
    "lm_einvn_2": EINVN,
    "lm_ebufn_1": EINVN,
    "lm_ebufn_2": EINVN,
    "lm_xor2_1": XOR2,
    "lm_xnor2_1": Pins(("A", "B"), ("Y",)),
    "lm_saff_1": Pins(("CLK", "D"), ("Q", "QN"), flop=Flop("CLK", "D", "Q", "QN")),
    "sg13g2_mux2_1": MUX2,
    "sg13g2_mux2_2": MUX2,
    "sg13g2_mux4_1": Pins(("A0", "A1", "A2", "A3", "S0", "S1"), ("X",)),
    "sg13g2_einvn_2": EINVN,
    "sg13g2_ebufn_2": EINVN,
    "sg13g2_xor2_1": XOR2,
    "sg13g2_xnor2_1": Pins(("A", "B"), ("Y",)),
    "sg13g2_dfrbp_1": Pins(("CLK", "D", "RESET_B"), ("Q", "Q_N"), flop=Flop("CLK", "D", "Q", "Q_N"),
                           held={"RESET_B": 1}),
}
SUPPLIES = ("VDD", "VSS")


def pins_of(cell):
    if cell not in PINS:
        raise LeakageError(f"{cell}: no pin table in leakmux.leakage.PINS, so its states are unknown")
    return PINS[cell]


@dataclass(frozen=True)
class State:
    inputs: tuple               # (pin, level) in pin order, held pins included
    stored: int = None          # flip-flop only

    def level(self, pin):
        return dict(self.inputs)[pin]

    def label(self):
        text = " ".join(str(level) for _, level in self.inputs)
        return text if self.stored is None else f"{text} {self.stored}"


def states(cell):
    """Every input vector of a cell, and for a flip-flop every stored value as well"""
    pins = pins_of(cell)
    swept = [pin for pin in pins.inputs if pin not in pins.held]
    found = []
    for levels in product((0, 1), repeat=len(swept)):
        chosen = dict(zip(swept, levels), **pins.held)
        inputs = tuple((pin, chosen[pin]) for pin in pins.inputs)
        if pins.flop:
            found += [State(inputs, stored) for stored in (0, 1)]
        else:
            found.append(State(inputs))
    return found


def state_header(cell):
    pins = pins_of(cell)
    return " ".join(pins.inputs) + (f" {pins.flop.q}(stored)" if pins.flop else "")


def disabled(cell, state):
    pins = pins_of(cell)
    return pins.enable is not None and state.level(pins.enable[0]) == pins.enable[1]


def holds(cell, state):
    """The output conditions measured in a state: a disabled output floating, held at VSS and at VDD"""
    return OUTPUT_HOLDS if disabled(cell, state) else ("driven",)


# worst state

@dataclass(frozen=True)
class Point:
    cell: str
    state: State
    hold: str                   # driven, or for a disabled output floating, low or high
    leakage: float              # A: static power of every source over VDD
    supply: float               # A drawn from VDD
    outputs: dict = field(default_factory=dict, compare=False)      # pin: volts

    @property
    def pins(self):
        return self.leakage - self.supply


def state_figures(points):
    """Each state's figure: the largest of its points, so a disabled output counts its worst hold"""
    figures = {}
    for point in points:
        if not math.isfinite(point.leakage) or point.leakage < 0:
            raise LeakageError(f"{point.cell} state {point.state.label()} ({point.hold}): "
                               f"leakage {point.leakage!r} A is not a finite positive figure")
        kept = figures.get(point.state)
        if kept is None or point.leakage > kept.leakage:
            figures[point.state] = point
    return figures


def worst(points):
    """The point of the state with the largest figure"""
    figures = state_figures(points)
    if not figures:
        raise LeakageError("no leakage points to pick a worst state from")
    return max(figures.values(), key=lambda point: point.leakage)


def mean(points):
    figures = state_figures(points)
    if not figures:
        raise LeakageError("no leakage points to average")
    return sum(point.leakage for point in figures.values()) / len(figures)


def floating_figures(points):
    """Each state's figure with a disabled output left floating, the Liberty convention"""
    return {point.state: point for point in points if point.hold in ("driven", "floating")}


def rail_level(volts, vdd, where):
    """0 or 1 for a level within RAIL of a rail; anything else is an error"""
    if abs(volts) <= RAIL * vdd:
        return 0
    if abs(volts - vdd) <= RAIL * vdd:
        return 1
    raise LeakageError(f"{where}: {volts:.4g} V is not within {RAIL * 100:g} % of a rail ({vdd:g} V)")


# decks

def internal_nets(text, ports):
    """Nets of a flat .subckt that are not its ports"""
    nets = []
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".ends":
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            plain = [word for word in fields[1:] if "=" not in word]
            terminals = plain[:-1]
        elif kind == "m":
            terminals = fields[1:5]
        elif kind in "crl":
            terminals = fields[1:3]
        elif fields[0] == "+":
            continue
        else:
            raise LeakageError(f"cannot read netlist line {line.strip()!r}")
        nets += [net for net in terminals if net not in ports and net not in nets and net != "0"]
    return nets


@dataclass
class Netlist:
    cell: str
    text: str
    ports: list
    nets: list

    @classmethod
    def read(cls, cell, folder=spice.EXTRACTED):
        text, ports = spice.extracted(cell, folder)
        pins = pins_of(cell)
        wanted = set(pins.inputs) | set(pins.outputs) | set(SUPPLIES)
        if set(ports) != wanted or len(ports) != len(wanted):
            raise LeakageError(f"{cell}: netlist ports {' '.join(ports)} differ from the pin table "
                               f"{' '.join(sorted(wanted))}")
        return cls(cell, text, ports, internal_nets(text, ports))


@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    temp: float
    header: str                 # .include of signoff's header, or the corner's model lines


def corner_setting(corner_name, header_path=None, vdd=None, temp=None):
    corner = spice.corner(corner_name)
    vdd = corner.vdd if vdd is None else vdd
    temp = corner.temp if temp is None else temp
    if abs(vdd - corner.vdd) > 1e-6 or abs(temp - corner.temp) > 1e-6:
        raise LeakageError(f"corner {corner_name} is {corner.vdd} V and {corner.temp} C, "
                           f"but the bench was given {vdd} V and {temp} C")
    if header_path:
        if not Path(header_path).is_file():
            raise LeakageError(f"corner header missing: {header_path}")
        header = f".include {header_path}"
    else:
        header = "\n".join(spice.model_lines(corner_name) + [f".temp {temp}", f".param vdd={vdd}"])
    return Setting(corner_name, vdd, temp, header)


def node(index, pin):
    return f"s{index}_{pin.lower()}"


def source(index, pin):
    return f"v{index}_{pin.lower()}"


@dataclass(frozen=True)
class Case:
    state: State
    hold: str


def instance(netlist, index, levels, vdd, held_output=None):
    """One cell with its own supplies and its own source on every input (and a held output)"""
    lines = [f"{source(index, 'VDD')} {node(index, 'VDD')} 0 {vdd}",
             f"{source(index, 'VSS')} {node(index, 'VSS')} 0 0"]
    for pin, level in levels.items():
        lines.append(f"{source(index, pin)} {node(index, pin)} 0 {level}")
    if held_output:
        pin, level = held_output
        lines.append(f"{source(index, pin)} {node(index, pin)} 0 {level * vdd}")
    lines.append(f"x{index} {' '.join(node(index, port) for port in netlist.ports)} {netlist.cell}")
    return lines


def sourced(netlist, case):
    """The ports of a case that have a source: supplies, inputs and a held output"""
    pins = pins_of(netlist.cell)
    names = list(SUPPLIES) + list(pins.inputs)
    if case.hold in ("low", "high"):
        names.append(pins.outputs[0])
    return names


def operating_deck(netlist, setting, cell_cases, nodesets=None, title="standby states"):
    pins = pins_of(netlist.cell)
    lines = [f"* {netlist.cell} {title} at {setting.corner}", setting.header, OPTIONS, "",
             netlist.text.strip(), ""]
    for index, case in enumerate(cell_cases):
        lines.append(f"* state {index}: {state_header(netlist.cell)} {case.state.label()}, output {case.hold}")
        levels = {pin: level * setting.vdd for pin, level in case.state.inputs}
        held = None
        if case.hold in ("low", "high"):
            held = (pins.outputs[0], 1 if case.hold == "high" else 0)
        lines += instance(netlist, index, levels, setting.vdd, held)
    if nodesets:
        lines.append("")
        lines += [f".nodeset v({net})={volts:.6g}" for net, volts in nodesets.items()]
    lines += ["", ".control", "set numdgt=8", "op"]
    names = []
    for index, case in enumerate(cell_cases):
        for pin in sourced(netlist, case):
            lines.append(f"let i{index}_{pin.lower()} = i({source(index, pin)})")
            names.append(f"i{index}_{pin.lower()}")
        for pin in pins.outputs:
            lines.append(f"let v{index}_{pin.lower()} = v({node(index, pin)})")
            names.append(f"v{index}_{pin.lower()}")
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(netlist, setting, cell_cases, text):
    """The points of an operating-point run, each figure read back and checked"""
    pins = pins_of(netlist.cell)
    vdd = setting.vdd
    points = []
    for index, case in enumerate(cell_cases):
        where = (f"{netlist.cell} at {setting.corner}, state "
                 f"{state_header(netlist.cell)} = {case.state.label()} ({case.hold})")
        currents = [f"i{index}_{pin.lower()}" for pin in sourced(netlist, case)]
        voltages = [f"v{index}_{pin.lower()}" for pin in pins.outputs]
        values = spice.read_values(text, currents + voltages, where)
        levels = dict(case.state.inputs)
        if case.hold in ("low", "high"):
            levels[pins.outputs[0]] = 1 if case.hold == "high" else 0
        levels["VDD"], levels["VSS"] = 1, 0

        # power delivered by each source; ngspice gives the current into its positive node
        power = sum(-levels[pin] * vdd * values[f"i{index}_{pin.lower()}"] for pin in sourced(netlist, case))
        outputs = {pin: values[f"v{index}_{pin.lower()}"] for pin in pins.outputs}
        if case.hold == "driven":
            for pin, volts in outputs.items():
                rail_level(volts, vdd, f"{where}: output {pin}")
        points.append(Point(netlist.cell, case.state, case.hold, power / vdd,
                            -values[f"i{index}_vdd"], outputs))
    return points


def check_flop(point, vdd):
    """A flip-flop point must hold Q and QN at the rails of its stored value"""
    flop = pins_of(point.cell).flop
    where = f"{point.cell} state {state_header(point.cell)} = {point.state.label()}"
    for pin, wanted in ((flop.q, point.state.stored), (flop.qn, 1 - point.state.stored)):
        level = rail_level(point.outputs[pin], vdd, f"{where}: {pin}")
        if level != wanted:
            raise LeakageError(f"{where}: {pin} settled at {point.outputs[pin]:.4g} V, "
                               f"not at the level {wanted} of the stored value")


def settle_deck(netlist, setting, cell_states):
    """A transient that clocks each state's stored value in and then sets CLK and D"""
    pins = pins_of(netlist.cell)
    flop = pins.flop
    vdd = setting.vdd
    lines = [f"* {netlist.cell} flip-flop states clocked in at {setting.corner}", setting.header, OPTIONS, "",
             netlist.text.strip(), ""]
    nets = []
    for index, state in enumerate(cell_states):
        clock = [(0, 0), (CLOCK_RISE, 0), (CLOCK_RISE + EDGE, vdd)]
        if state.level(flop.clock) == 0:
            clock += [(CLOCK_FALL, vdd), (CLOCK_FALL + EDGE, 0)]
        stored = state.stored * vdd
        data = [(0, stored), (DATA_MOVE, stored), (DATA_MOVE + EDGE, state.level(flop.data) * vdd)]
        levels = {pin: level * vdd for pin, level in state.inputs}
        levels[flop.clock] = "pwl(" + " ".join(f"{when}n {volts:g}" for when, volts in clock) + ")"
        levels[flop.data] = "pwl(" + " ".join(f"{when}n {volts:g}" for when, volts in data) + ")"
        lines.append(f"* state {index}: {state_header(netlist.cell)} {state.label()}")
        lines += instance(netlist, index, levels, vdd)
        nets += [node(index, pin) for pin in pins.outputs] + [f"x{index}.{net}" for net in netlist.nets]
    lines += ["", f".tran {SETTLE_STEP}n {SETTLE_STOP}n 0 {SETTLE_STEP}n", ""]
    names = {}
    for number, net in enumerate(nets):
        names[net] = f"n{number}"
        lines.append(f".measure tran n{number} find v({net}) at={SETTLE_STOP}n")
    lines += [".end", ""]
    return "\n".join(lines), names


def settle(netlist, setting, runner, cell_states, name):
    """Node voltages at the end of the settling transient, as node sets"""
    deck, names = settle_deck(netlist, setting, cell_states)
    text = runner.run(name, deck)
    where = f"{netlist.cell} at {setting.corner}, settling transient"
    settled = spice.read_values(text, list(names.values()), where)
    return {net: settled[measure] for net, measure in names.items()}


def held_points(netlist, setting, runner, cell_states, nodesets, name):
    """The operating point of each flip-flop state from its node sets, refused unless Q and QN hold
    the stored value at the rails"""
    cell_cases = [Case(state, "driven") for state in cell_states]
    text = runner.run(name, operating_deck(netlist, setting, cell_cases, nodesets, "held states"))
    points = read_points(netlist, setting, cell_cases, text)
    for point in points:
        check_flop(point, setting.vdd)
    return points


def measure_cell(netlist, setting, runner, cell_states=None):
    """Every point of one cell: one operating-point run, or for a flip-flop a transient that sets the
    states and an operating point from its node voltages"""
    cell_states = cell_states or states(netlist.cell)
    if not pins_of(netlist.cell).flop:
        cell_cases = [Case(state, hold) for state in cell_states for hold in holds(netlist.cell, state)]
        text = runner.run(netlist.cell, operating_deck(netlist, setting, cell_cases))
        return read_points(netlist, setting, cell_cases, text)
    nodesets = settle(netlist, setting, runner, cell_states, f"{netlist.cell}_settle")
    return held_points(netlist, setting, runner, cell_states, nodesets, f"{netlist.cell}_hold")


# Liberty

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit(value, base, where):
    """Seconds, farads or watts of a Liberty unit such as "1ns", (1, pf) or "1nW" """
    text = "".join(value) if isinstance(value, list) else str(value)
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumk]?){base}\s*", text, re.I)
    if not match:
        raise LeakageError(f"{where}: cannot read the unit {text!r}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def read_liberty(path, what):
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{what} missing: {path}")
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise LeakageError(f"{what} unreadable: {error}") from None


def built_liberty(corner_name):
    path = BUILT_LIBERTY / spice.corner(corner_name).lib
    if not path.is_file():
        raise LeakageError(f"built Liberty missing: {path} (the characteriser writes it; "
                           "--liberty names another file)")
    return path


def drive_slope(library, cell, where):
    """Rise-delay slope over load of a cell in seconds per farad, the inverse of its drive"""
    try:
        slope = liberty.load_slope(library, cell)
    except liberty.LibertyError as error:
        raise LeakageError(f"{where}: {error}") from None
    seconds = unit(library.attrs.get("time_unit", ""), "s", f"{where}: time_unit")
    farads = unit(library.attrs.get("capacitive_load_unit", ""), "f", f"{where}: capacitive_load_unit")
    if not math.isfinite(slope) or slope <= 0:
        raise LeakageError(f"{where}: {cell} has a rise-delay slope of {slope!r}, not a drive")
    return slope * seconds / farads


# Liberty `when` conditions

WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")
AND = (("op", "&"), ("op", "*"))


def parse_when(text):
    """A Liberty Boolean expression as a function of a dict of named levels. Operators, tightest
    first: ! and postfix ', ^, & or * or a space, | or +"""
    tokens = []
    for match in WHEN_TOKEN.finditer(text):
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif operator:
            if operator not in "!'^&*|+()":
                raise LeakageError(f"when {text!r}: cannot read {operator!r}")
            tokens.append(("op", operator))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if (kind, value) == ("op", "!"):
            take()
            inner = primary()
            return lambda levels: 1 - inner(levels)
        if (kind, value) == ("op", "("):
            take()
            inner = either()
            if peek() != ("op", ")"):
                raise LeakageError(f"when {text!r}: unclosed '('")
            take()
            result = inner
        elif kind == "name":
            take()
            result = lambda levels, name=value: lookup(levels, name)
        elif kind == "const":
            take()
            result = lambda levels, constant=value: constant
        else:
            raise LeakageError(f"when {text!r}: expected a pin name")
        while peek() == ("op", "'"):
            take()
            result = lambda levels, inner=result: 1 - inner(levels)
        return result

    def exclusive():
        left = primary()
        while peek() == ("op", "^"):
            take()
            right = primary()
            left = lambda levels, a=left, b=right: a(levels) ^ b(levels)
        return left

    def both():
        # a name, a constant, '!' or '(' straight after an operand is an AND written as a space
        left = exclusive()
        while peek() in AND or peek()[0] in ("name", "const") or peek() in (("op", "!"), ("op", "(")):
            if peek() in AND:
                take()
            right = exclusive()
            left = lambda levels, a=left, b=right: a(levels) & b(levels)
        return left

    def either():
        left = both()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            right = both()
            left = lambda levels, a=left, b=right: a(levels) | b(levels)
        return left

    def lookup(levels, name):
        if name not in levels:
            raise LeakageError(f"when {text!r} names {name}, which is not a pin or state of the cell")
        return levels[name]

    if not tokens:
        raise LeakageError("an empty when")
    expression = either()
    if position != len(tokens):
        raise LeakageError(f"when {text!r}: cannot read from {tokens[position][1]!r}")
    return expression


def state_levels(point, vdd):
    """The named levels of a point for `when`: inputs, driven outputs and a flip-flop's IQ and IQN;
    a floating output is left out"""
    pins = pins_of(point.cell)
    levels = dict(point.state.inputs)
    if point.hold == "driven":
        for pin, volts in point.outputs.items():
            levels[pin] = rail_level(volts, vdd, f"{point.cell} state {point.state.label()}: {pin}")
    if pins.flop:
        levels["IQ"], levels["IQN"] = point.state.stored, 1 - point.state.stored
    return levels


def matches(expression, text, point, vdd):
    levels = state_levels(point, vdd)
    floating = [pin for pin in pins_of(point.cell).outputs if pin not in levels]
    results = set()
    for values in product((0, 1), repeat=len(floating)):
        results.add(expression(dict(levels, **dict(zip(floating, values)))))
    if len(results) > 1:
        raise LeakageError(f"{point.cell}: when {text!r} depends on the floating output "
                           f"{' '.join(floating)} in state {point.state.label()}")
    return results.pop() == 1


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LeakageError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LeakageError(f"{where}: {text!r} is not finite")
    return value


@dataclass(frozen=True)
class StateCheck:
    when: str
    state: State
    liberty: float              # A: the Liberty's leakage_power over VDD
    own: float                  # A: the bench's figure with the output floating


def crosscheck(library, cell, points, vdd, tolerance=TOLERANCE):
    """Each leakage_power state of a Liberty cell against the bench's own figure of that state
    (total power of every source, a disabled output floating). Every state must have exactly one
    group, and each figure must lie within the tolerance of the bench's"""
    where = f"Liberty {library.name}, cell {cell}"
    try:
        group = liberty.cell(library, cell)
    except liberty.LibertyError as error:
        raise LeakageError(f"{where}: {error}") from None
    watts = unit(library.attrs.get("leakage_power_unit", ""), "W", f"{where}: leakage_power_unit")
    own = floating_figures(points)
    if not own:
        raise LeakageError(f"{where}: no bench figures to compare with")
    checks, problems, seen = [], [], {}
    groups = [item for item in group.all("leakage_power") if "when" in item.attrs]
    if not groups:
        raise LeakageError(f"{where}: no leakage_power group with a when")
    for item in groups:
        text = item.attrs["when"]
        expression = parse_when(text)
        value = number(item.attrs.get("value"), f"{where}: when {text!r}: value")
        found = [state for state, point in own.items() if matches(expression, text, point, vdd)]
        if len(found) != 1:
            named = ", ".join(state.label() for state in found) or "none"
            problems.append(f"when {text!r} matches {len(found)} states ({named}), not one")
            continue
        state = found[0]
        if state in seen:
            problems.append(f"state {state_header(cell)} = {state.label()} has two groups: "
                            f"{seen[state]!r} and {text!r}")
            continue
        seen[state] = text
        check = StateCheck(text, state, value * watts / vdd, own[state].leakage)
        checks.append(check)
        if abs(check.liberty / check.own - 1) > tolerance:
            problems.append(f"when {text!r}: {check.liberty * 1e12:.2f} pA against the bench's "
                            f"{check.own * 1e12:.2f} pA (more than {tolerance * 100:g} % apart)")
    missing = [state.label() for state in own if state not in seen]
    if missing:
        problems.append(f"no leakage_power group for state {state_header(cell)} = {', '.join(missing)}")
    if "cell_leakage_power" in group.attrs:
        average = number(group.attrs["cell_leakage_power"], f"{where}: cell_leakage_power") * watts / vdd
        figure = sum(point.leakage for point in own.values()) / len(own)
        if abs(average / figure - 1) > tolerance:
            problems.append(f"cell_leakage_power {average * 1e12:.2f} pA against the bench's mean "
                            f"{figure * 1e12:.2f} pA (more than {tolerance * 100:g} % apart)")
    if problems:
        raise LeakageError(f"{where}: leakage states disagree with the bench:\n  " + "\n  ".join(problems))
    return checks


# cells and neighbours

def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{what} missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{what} unreadable: {path}: {error}") from None


def library_cells(config=CONFIG):
    cells = read_toml(config, "sign-off configuration").get("library", {}).get("cells")
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise LeakageError(f"{config}: [library] cells is missing or not a list of names")
    return cells


def neighbours(cells, path=NEIGHBOURS):
    """The kit neighbours of each cell, each cell and neighbour with a pin table"""
    table = read_toml(path, "kit neighbour table")
    found = {}
    for cell in cells:
        entry = table.get(cell)
        if not isinstance(entry, dict) or not entry.get("kit"):
            raise LeakageError(f"{path}: no kit neighbour for {cell}")
        kits = entry["kit"]
        if isinstance(kits, str) or not all(isinstance(kit, str) for kit in kits):
            raise LeakageError(f"{path}: [{cell}] kit must be a list of cell names")
        for name in [cell] + list(kits):
            pins_of(name)
        found[cell] = list(kits)
    return found


def check_signoff_netlist(path, netlists):
    """Each cell of the netlist that signoff gives must be the one measured here"""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"SIGNOFF_NETLIST missing: {path}")
    text = path.read_text()
    names = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)
    for name in names:
        if name not in netlists:
            continue
        given, _ = spice.subckt(path, name)
        if given.split() != netlists[name].text.split():
            raise LeakageError(f"{name}: build/extracted/{name}.spice differs from the netlist signoff "
                               f"extracted ({path}); run `signoff extract signoff/leakmux.toml`")


# bench

@dataclass(frozen=True)
class Comparison:
    cell: str
    worst: Point
    mean: float
    slope: float                # s/F
    kit: str
    kit_worst: Point
    kit_mean: float
    kit_slope: float
    ratio: float


def compare(cell, points, slope, kits):
    """The cell's worst state over the drive-scaled worst state of its kit neighbour; kits maps each
    kit cell to (points, slope), and the neighbour that gives the lowest scaled figure counts"""
    figure = worst(points).leakage
    chosen = None
    for kit, (kit_points, kit_slope) in kits.items():
        # L_kit * D_cell / D_kit, with D the inverse of the slope
        scaled = worst(kit_points).leakage * kit_slope / slope
        if chosen is None or scaled < chosen[0]:
            chosen = (scaled, kit)
    if chosen is None:
        raise LeakageError(f"{cell}: no kit neighbour to compare with")
    scaled, kit = chosen
    kit_points, kit_slope = kits[kit]
    return Comparison(cell, worst(points), mean(points), slope, kit, worst(kit_points), mean(kit_points),
                      kit_slope, figure / scaled)


def state_table(cell, points):
    lines = [f"{cell}: states {state_header(cell)}, currents in pA (pins: input and held-output sources)",
             f"  {'state':<14} {'output':<9} {'leakage':>10} {'VDD':>10} {'pins':>10}"]
    for point in points:
        lines.append(f"  {point.state.label():<14} {point.hold:<9} {point.leakage * 1e12:10.2f} "
                     f"{point.supply * 1e12:10.2f} {point.pins * 1e12:10.2f}")
    top = worst(points)
    lines.append(f"  worst {top.state.label()} ({top.hold}) {top.leakage * 1e12:.2f} pA, "
                 f"mean over states {mean(points) * 1e12:.2f} pA")
    return "\n".join(lines)


def summary_table(comparisons):
    lines = ["summary: worst-state and mean leakage in pA, drive as rise-delay slope in ns/pF",
             f"  {'cell':<11} {'worst state':<14} {'worst':>9} {'mean':>9} {'slope':>7}   "
             f"{'kit neighbour':<15} {'worst state':<14} {'worst':>9} {'mean':>9} {'slope':>7} {'ratio':>7}"]
    for item in comparisons:
        lines.append(f"  {item.cell:<11} {item.worst.state.label() + ' ' + item.worst.hold[0]:<14} "
                     f"{item.worst.leakage * 1e12:9.2f} {item.mean * 1e12:9.2f} {item.slope * 1e-3:7.3f}   "
                     f"{item.kit:<15} {item.kit_worst.state.label() + ' ' + item.kit_worst.hold[0]:<14} "
                     f"{item.kit_worst.leakage * 1e12:9.2f} {item.kit_mean * 1e12:9.2f} "
                     f"{item.kit_slope * 1e-3:7.3f} {item.ratio:7.3f}")
    lines.append("  (state letters: d driven, f floating, l held at VSS, h held at VDD)")
    return "\n".join(lines)


def measure_all(netlists, setting, runner, jobs, progress=False):
    """Every point of every cell, one cell a job, ngspice runs spread over the pool"""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(measure_cell, netlist, setting, runner): name for name, netlist in netlists.items()}
        results, errors = {}, []
        for future in as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except (LeakageError, spice.SpiceError) as error:
                errors.append(str(error))
                continue
            if progress:
                print(f"  measured {name}: {len(results[name])} cases", flush=True)
    if errors:
        raise LeakageError("\n".join(errors))
    return results


def run(corner_name, folder, header=None, vdd=None, temp=None, liberty_path=None, cells=None,
        signoff_netlist=None, jobs=None):
    started = time.process_time()
    conditions = corner_setting(corner_name, header, vdd, temp)
    corner = spice.corner(corner_name)
    cells = cells or library_cells()
    kits = neighbours(cells)
    names = list(dict.fromkeys(cells + [kit for cell in cells for kit in kits[cell]]))
    print(f"leakage bench at {corner_name}: {conditions.vdd:g} V, {conditions.temp:g} C, {corner.section}; "
          f"{len(names)} cells, runs in {folder}", flush=True)

    netlists = {name: Netlist.read(name) for name in names}
    if signoff_netlist:
        check_signoff_netlist(signoff_netlist, netlists)
    runner = spice.Runner(folder)
    points = measure_all(netlists, conditions, runner, jobs or os.cpu_count() or 1, progress=True)
    for name in names:
        print()
        print(state_table(name, points[name]))

    # drives from the built Liberty and the kit's of the same corner
    built_path = Path(liberty_path) if liberty_path else built_liberty(corner_name)
    built = read_liberty(built_path, "built Liberty")
    kit_path = spice.kit_liberty(corner_name)
    kit_library = read_liberty(kit_path, "kit Liberty")
    comparisons = []
    for cell in cells:
        slope = drive_slope(built, cell, str(built_path))
        kit_set = {kit: (points[kit], drive_slope(kit_library, kit, str(kit_path))) for kit in kits[cell]}
        comparisons.append(compare(cell, points[cell], slope, kit_set))
    print()
    print(summary_table(comparisons))
    print(f"  drives from {built_path} and {kit_path}")
    print()
    for item in comparisons:
        print(f"{item.cell}_ratio = {item.ratio:.4f}")
    print(f"cells_below_kit = {sum(1 for item in comparisons if item.ratio < 1.0)}")
    print(f"ngspice runs {runner.count}, ngspice CPU time {runner.cpu:.1f} s, "
          f"bench CPU time {time.process_time() - started:.1f} s")
    return comparisons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leakmux.leakage",
                                     description="Standby leakage of each cell against its kit neighbour")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="tt or ss (default: SIGNOFF_CORNER)")
    parser.add_argument("--liberty", help="Liberty for the cells' drive (default: build/lib of the corner)")
    parser.add_argument("--cells", nargs="+", help="cells to measure (default: [library] cells)")
    parser.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the core count)")
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")

    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR") or ROOT / "build" / "leakage" / args.corner)
    try:
        vdd = float(environment["SIGNOFF_VDD"]) if environment.get("SIGNOFF_VDD") else None
        temp = float(environment["SIGNOFF_TEMP"]) if environment.get("SIGNOFF_TEMP") else None
        process = environment.get("SIGNOFF_PROCESS")
        if process and process != spice.corner(args.corner).process:
            raise LeakageError(f"corner {args.corner} has process {spice.corner(args.corner).process}, "
                               f"but SIGNOFF_PROCESS is {process}")
        run(args.corner, folder, environment.get("SIGNOFF_HEADER"), vdd, temp, args.liberty, args.cells,
            environment.get("SIGNOFF_NETLIST"), args.jobs)
    except (LeakageError, spice.SpiceError, liberty.LibertyError, ValueError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
