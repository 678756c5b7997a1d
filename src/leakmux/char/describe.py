"""Cells and their timing arcs"""

import re
import runpy
from dataclasses import dataclass, field
from pathlib import Path

from leakmux import ROOT
from leakmux.char.logic import Expression, ExpressionError, vectors, when
from leakmux.netlist import read_cdl


class DescriptionError(ValueError):
    pass


@dataclass
class Arc:
    pin: str                 # related input pin
    output: str
    kind: str                # combinational, three_state_enable, three_state_disable, rising_edge
    sense: str               # positive_unate, negative_unate, non_unate
    when: str | None         # Liberty when, or None where every side state is allowed
    states: list             # candidate side states, each a dict of the other inputs' levels

    @property
    def name(self):
        text = f"{self.pin}_{self.output}_{self.kind}"
        if self.when:
            text += "_" + re.sub(r"\W", "", self.when.replace("!", "n"))
        return text


@dataclass
class Cell:
    name: str
    ports: list              # extracted port order, supplies included
    inputs: list
    outputs: list
    functions: dict          # output -> Expression
    three_state: dict        # output -> Expression that disables it
    ff: dict | None
    area: float
    arcs: list = field(default_factory=list)

    @property
    def sequential(self):
        return self.ff is not None


def lef_area(path, name):
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"LEF missing: {path}")
    match = re.search(rf"MACRO\s+{name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if not match:
        raise DescriptionError(f"{path}: no SIZE for {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def liberty_entry(name, folder):
    path = Path(folder) / f"{name}.py"
    if not path.is_file():
        raise DescriptionError(f"cell file missing: {path}")
    entry = runpy.run_path(str(path)).get("LIBERTY")
    if not isinstance(entry, dict) or "functions" not in entry:
        raise DescriptionError(f"{path} defines no LIBERTY dictionary with functions")
    unknown = sorted(set(entry) - {"functions", "three_state", "ff"})
    if unknown:
        raise DescriptionError(f"{path}: unknown LIBERTY key {', '.join(unknown)}")
    return entry


def describe(name, ports, folder=None, lef_folder=None):
    """The cell of cells/<name>.cdl and cells/<name>.py, with the port order of its extracted netlist"""
    folder = Path(folder) if folder else ROOT / "cells"
    lef_folder = Path(lef_folder) if lef_folder else ROOT / "lef"
    schematic = read_cdl(folder / f"{name}.cdl", name)
    entry = liberty_entry(name, folder)
    if sorted(ports) != sorted(schematic.ports):
        raise DescriptionError(f"{name}: extracted ports {' '.join(ports)} differ from the schematic's "
                               f"{' '.join(schematic.ports)}")
    inputs = [port for port in schematic.signal_ports if schematic.directions.get(port) == "I"]
    outputs = [port for port in schematic.signal_ports if schematic.directions.get(port) == "O"]
    if sorted(entry["functions"]) != sorted(outputs):
        raise DescriptionError(f"{name}: functions for {' '.join(sorted(entry['functions']))}, "
                               f"outputs {' '.join(outputs)}")
    stray = sorted(set(entry.get("three_state", {})) - set(outputs))
    if stray:
        raise DescriptionError(f"{name}: three_state names {' '.join(stray)}, not an output")
    try:
        functions = {output: Expression(text) for output, text in entry["functions"].items()}
        three_state = {output: Expression(text) for output, text in entry.get("three_state", {}).items()}
    except ExpressionError as error:
        raise DescriptionError(f"{name}: {error}") from None
    ff = entry.get("ff")
    known = set(inputs) | ({"IQ", "IQN"} if ff else set())
    for output, expression in list(functions.items()) + list(three_state.items()):
        stray = set(expression.names) - known
        if stray:
            raise DescriptionError(f"{name}: the function of {output} names {' '.join(sorted(stray))}, "
                                   f"not an input")
    cell = Cell(name, list(ports), inputs, outputs, functions, three_state, ff,
                lef_area(lef_folder / f"{name}.lef", name))
    cell.arcs = flop_arcs(cell) if ff else logic_arcs(cell)
    return cell


def logic_arcs(cell):
    arcs = []
    for output in cell.outputs:
        function = cell.functions[output]
        disable = cell.three_state.get(output)
        for pin in cell.inputs:
            if disable is not None and pin in disable.names:
                continue
            others = [name for name in cell.inputs if name != pin]
            by_sense = {}
            for levels in vectors(others):
                if disable is not None and disable(levels | {pin: 0}):
                    continue
                low, high = function(levels | {pin: 0}), function(levels | {pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    by_sense.setdefault(sense, []).append(levels)
            if len(by_sense) == 1:
                sense, states = next(iter(by_sense.items()))
                arcs.append(Arc(pin, output, "combinational", sense, None, states))
            else:
                # a non-unate pin: one arc for each sense, each under the side states that give it.
                # Where the levels those states share do not single them out, each state gets an arc.
                for sense, states in sorted(by_sense.items(), reverse=True):
                    common = [name for name in others if len({state[name] for state in states}) == 1]
                    if common and len(states) == 2 ** (len(others) - len(common)):
                        arcs.append(Arc(pin, output, "combinational", sense, when(states[0], common), states))
                    else:
                        arcs += [Arc(pin, output, "combinational", sense, when(state, others), [state])
                                 for state in states]
        if disable is not None:
            enable_pins = disable.names
            for pin in enable_pins:
                others = [name for name in cell.inputs if name != pin]
                states = [levels for levels in vectors(others)
                          if disable(levels | {pin: 1}) != disable(levels | {pin: 0})]
                if not states:
                    raise DescriptionError(f"{cell.name}: {pin} never enables {output}")
                sense = "negative_unate" if disable(states[0] | {pin: 1}) else "positive_unate"
                arcs.append(Arc(pin, output, "three_state_enable", sense, None, states))
                opposite = "positive_unate" if sense == "negative_unate" else "negative_unate"
                arcs.append(Arc(pin, output, "three_state_disable", opposite, None, states))
    return arcs


def flop_arcs(cell):
    ff = cell.ff
    clock, data = ff.get("clocked_on"), ff.get("next_state")
    if clock not in cell.inputs or data not in cell.inputs:
        raise DescriptionError(f"{cell.name}: clocked_on {clock} and next_state {data} must be inputs")
    arcs = []
    for output in cell.outputs:
        text = cell.functions[output].text.strip()
        if text not in ("IQ", "IQN"):
            raise DescriptionError(f"{cell.name}: output {output} must be IQ or IQN, not {text}")
        arcs.append(Arc(clock, output, "rising_edge", "non_unate", None, [{}]))
    return arcs
