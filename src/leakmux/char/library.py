"""Characterisation of the library at one corner, and its Liberty"""

import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from leakmux import ROOT, spice
from leakmux.char import measure
from leakmux.char.decks import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT
from leakmux.char.describe import describe
from leakmux.char.logic import vectors, when

GENERATOR = "python -m leakmux.char"


@dataclass
class Result:
    cell: object
    arcs: list = field(default_factory=list)          # (arc, Grid)
    constraints: dict = field(default_factory=dict)   # (kind, edge) -> 3 by 3 rows
    widths: dict = field(default_factory=dict)        # "high" / "low" -> values over slew
    pins: dict = field(default_factory=dict)          # pin -> (PinResult, passive)
    leakage: list = field(default_factory=list)       # (when, pW)


def outputs_of(cell, levels):
    """Each output's value, or 'z' where it is disabled"""
    result = {}
    for output in cell.outputs:
        disable = cell.three_state.get(output)
        if disable is not None and disable(levels):
            result[output] = "z"
        else:
            result[output] = cell.functions[output](levels)
    return result


def pin_state(cell, pin):
    """Side state for a pin's capacitance run: one where no output moves if there is one"""
    others = [name for name in cell.inputs if name != pin]
    candidates = list(vectors(others)) if others else [{}]
    for levels in candidates:
        if outputs_of(cell, levels | {pin: 0}) == outputs_of(cell, levels | {pin: 1}):
            return levels, True
    return candidates[0], False


def leakage_states(cell):
    if cell.sequential:
        clock, data = cell.ff["clocked_on"], cell.ff["next_state"]
        return [{clock: c, data: d, "IQ": q} for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    return list(vectors(cell.inputs))


def plan(corner, cell, subckt_text, runner, settings):
    """The runs of one cell, each a call with no arguments; and how to put their results together"""
    tasks = {}
    if cell.sequential:
        for arc in cell.arcs:
            tasks[("flop", arc.output)] = lambda arc=arc: measure.flop_table(
                runner, corner, cell, subckt_text, arc, settings)
        for kind in ("setup", "hold"):
            for rising in (True, False):
                tasks[(kind, "rise" if rising else "fall")] = lambda kind=kind, rising=rising: \
                    measure.constraint_table(runner, corner, cell, subckt_text, kind, rising, settings)
        for phase in ("high", "low"):
            tasks[("width", phase)] = lambda phase=phase: measure.width_table(
                runner, corner, cell, subckt_text, phase, settings)
        for pin in cell.inputs:
            tasks[("pin", pin)] = lambda pin=pin: measure.pin_run(
                runner, corner, cell, subckt_text, pin, {}, preset=0)
        for k, state in enumerate(leakage_states(cell)):
            tasks[("leakage", k)] = lambda state=state: measure.leakage_flop(
                runner, corner, cell, subckt_text, state)
        return tasks
    for index, arc in enumerate(cell.arcs):
        run = measure.disable_table if arc.kind == "three_state_disable" else measure.logic_table
        for number, state in enumerate(arc.states):
            tasks[("arc", index, number)] = lambda arc=arc, state=state, run=run: run(
                runner, corner, cell, subckt_text, arc, state, settings)
    for pin in cell.inputs:
        for number, state in enumerate(pin_states(cell, pin)):
            tasks[("pin", pin, number)] = lambda pin=pin, state=state: measure.pin_run(
                runner, corner, cell, subckt_text, pin, state)
    for output, disable in cell.three_state.items():
        off = next(levels for levels in vectors(cell.inputs) if disable(levels))
        tasks[("pin", output, 0)] = lambda output=output, off=off: measure.pin_run(
            runner, corner, cell, subckt_text, output, off)
    tasks[("leakage",)] = lambda: measure.leakage_logic(runner, corner, cell, subckt_text, leakage_states(cell))
    return tasks


def pin_states(cell, pin):
    """Side states for a pin's capacitance: its passive state first where it has one, then every side
    state of its arcs, so that the largest charge (a pass-gate input's, or one with Miller charge) counts"""
    passive, found = pin_state(cell, pin)
    states = [passive] if found else []
    for arc in cell.arcs:
        if arc.pin == pin:
            states += [state for state in arc.states if state not in states]
    return states or [passive]


def most(results):
    """Largest rise and fall capacitance over a pin's runs"""
    first = results[0]
    return measure.PinResult(max(result.rise_capacitance for result in results),
                             max(result.fall_capacitance for result in results),
                             first.rise_energy, first.fall_energy)


def assemble(cell, done):
    result = Result(cell)
    if cell.sequential:
        for arc in cell.arcs:
            result.arcs.append((arc, done[("flop", arc.output)]))
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                result.constraints[(kind, edge)] = done[(kind, edge)]
        for phase in ("high", "low"):
            result.widths[phase] = done[("width", phase)]
        for pin in cell.inputs:
            result.pins[pin] = (done[("pin", pin)], True)
        for k, state in enumerate(leakage_states(cell)):
            result.leakage.append((when(state), done[("leakage", k)]))
        return result
    for index, arc in enumerate(cell.arcs):
        grids = [done[("arc", index, number)] for number in range(len(arc.states))]
        if arc.kind in ("three_state_enable", "three_state_disable"):
            # each side state moves the output to or from one rail
            merged = measure.Grid({}, {}, {})
            for grid in grids:
                for edge in grid.delay:
                    if edge in merged.delay:
                        raise measure.CharacteriseError(f"{cell.name}: two states of {arc.name} give {edge}")
                    merged.delay[edge], merged.slew[edge] = grid.delay[edge], grid.slew[edge]
                    if edge in grid.energy:
                        merged.energy[edge] = grid.energy[edge]
            result.arcs.append((arc, merged))
        else:
            result.arcs.append((arc, measure.slowest(grids)))
    for pin in cell.inputs:
        runs = [done[("pin", pin, number)] for number in range(len(pin_states(cell, pin)))]
        result.pins[pin] = (most(runs), pin_state(cell, pin)[1])
    for output in cell.three_state:
        result.pins[output] = (done[("pin", output, 0)], False)
    for state, power in zip(leakage_states(cell), done[("leakage",)]):
        result.leakage.append((when(state), power))
    return result


def characterise(corner, cell_names, jobs=None, folder=None, extracted=None, settings=None, log=print):
    """Every run of every cell at one corner, spread over a pool; returns the results in cell order"""
    settings = settings or measure.Settings()
    folder = Path(folder) if folder else ROOT / "build" / "char" / corner
    extracted = Path(extracted) if extracted else spice.EXTRACTED
    jobs = jobs or os.cpu_count() or 1
    runners = {}
    cells, tasks = [], {}
    for name in cell_names:
        subckt_text, ports = spice.subckt(extracted / f"{name}.spice", name)
        cell = describe(name, ports)
        cells.append(cell)
        runner = runners[name] = spice.Runner(folder / name)
        for key, task in plan(corner, cell, subckt_text, runner, settings).items():
            tasks[(name,) + key] = task

    started = time.time()
    done = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
        errors = []
        for key, future in futures.items():
            try:
                done[key] = future.result()
            except Exception as error:      # report every failed run, not just the first
                errors.append(f"{'/'.join(map(str, key))}: {error}")
    if errors:
        raise measure.CharacteriseError(f"{len(errors)} of {len(tasks)} runs failed at {corner}:\n"
                                        + "\n".join(errors))
    for name, runner in runners.items():
        log(f"characterise {corner} {name}: {runner.count} ngspice runs, {runner.cpu:.1f} CPU-s")
    runner = spice.Runner(folder)
    runner.count = sum(item.count for item in runners.values())
    runner.cpu = sum(item.cpu for item in runners.values())
    log(f"characterise {corner}: {runner.count} ngspice runs, {runner.cpu:.1f} CPU-s, "
        f"{time.time() - started:.1f} s with {jobs} jobs")
    results = []
    for cell in cells:
        mine = {key[1:]: value for key, value in done.items() if key[0] == cell.name}
        results.append(assemble(cell, mine))
    return results, runner


# Liberty

def numbers(values, digits=5):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table_lines(kind, template, index_1, index_2, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{numbers(index_2)}");')
        body = [f'"{numbers(row)}"' for row in rows]
        lines.append(f"{pad}  values ( \\")
        lines += [f"{pad}    {text}{', ' if n < len(body) - 1 else ''}\\" for n, text in enumerate(body)]
        lines[-1] = lines[-1].rstrip("\\").rstrip()
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("{numbers(rows)}");')
    lines.append(f"{pad}}}")
    return lines


def templates(settings):
    """Template names that carry their sizes"""
    size = f"{len(settings.slews)}x{len(settings.loads)}"
    square = f"{len(settings.constraint_slews)}x{len(settings.constraint_slews)}"
    return (f"delay_{size}", f"energy_{size}", f"constraint_{square}", f"width_{len(settings.constraint_slews)}")


def liberty(corner_name, results, settings=None):
    settings = settings or measure.Settings()
    corner = spice.corner(corner_name)
    name = Path(corner.lib).stem
    slews, loads, constraint = settings.slews, settings.loads, settings.constraint_slews
    delay, energy, constrained, width = templates(settings)
    out = [f"/* Generated by leakmux.char ({GENERATOR}) from the extracted netlists; do not edit. */",
           f"library ({name}) {{",
           "  delay_model : table_lookup;",
           '  time_unit : "1ns";',
           '  voltage_unit : "1V";',
           '  current_unit : "1uA";',
           '  pulling_resistance_unit : "1kohm";',
           '  leakage_power_unit : "1pW";',
           "  capacitive_load_unit (1, pf);",
           f"  nom_process : 1;",
           f"  nom_temperature : {corner.temp};",
           f"  nom_voltage : {corner.vdd};",
           f"  input_threshold_pct_rise : {DELAY_PCT};",
           f"  input_threshold_pct_fall : {DELAY_PCT};",
           f"  output_threshold_pct_rise : {DELAY_PCT};",
           f"  output_threshold_pct_fall : {DELAY_PCT};",
           f"  slew_lower_threshold_pct_rise : {SLEW_LOW_PCT};",
           f"  slew_lower_threshold_pct_fall : {SLEW_LOW_PCT};",
           f"  slew_upper_threshold_pct_rise : {SLEW_HIGH_PCT};",
           f"  slew_upper_threshold_pct_fall : {SLEW_HIGH_PCT};",
           "  slew_derate_from_library : 1;",
           "  default_max_transition : %g;" % max(slews),
           f"  operating_conditions ({name}) {{",
           "    process : 1;",
           f"    temperature : {corner.temp};",
           f"    voltage : {corner.vdd};",
           "  }",
           f"  default_operating_conditions : {name};",
           f"  lu_table_template ({delay}) {{",
           "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f'    index_1 ("{numbers(slews)}");',
           f'    index_2 ("{numbers(loads)}");',
           "  }",
           f"  power_lut_template ({energy}) {{",
           "    variable_1 : input_transition_time;",
           "    variable_2 : total_output_net_capacitance;",
           f'    index_1 ("{numbers(slews)}");',
           f'    index_2 ("{numbers(loads)}");',
           "  }",
           f"  lu_table_template ({constrained}) {{",
           "    variable_1 : constrained_pin_transition;",
           "    variable_2 : related_pin_transition;",
           f'    index_1 ("{numbers(constraint)}");',
           f'    index_2 ("{numbers(constraint)}");',
           "  }",
           f"  lu_table_template ({width}) {{",
           "    variable_1 : related_pin_transition;",
           f'    index_1 ("{numbers(constraint)}");',
           "  }"]
    for result in results:
        out += cell_lines(result, settings)
    out.append("}")
    return "\n".join(out) + "\n"


def cell_lines(result, settings):
    cell = result.cell
    slews, loads, constraint = settings.slews, settings.loads, settings.constraint_slews
    delay, energy, constrained, width = templates(settings)
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};"]
    mean = sum(power for _, power in result.leakage) / len(result.leakage)
    lines.append(f"    cell_leakage_power : {mean:.5g};")
    for condition, power in result.leakage:
        lines += ["    leakage_power () {", f'      when : "{condition}";', f"      value : {power:.5g};", "    }"]
    if cell.sequential:
        lines += ['    ff (IQ, IQN) {', f'      next_state : "{cell.ff["next_state"]}";',
                  f'      clocked_on : "{cell.ff["clocked_on"]}";', "    }"]

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{cell.functions[output].text}";', f"      max_capacitance : {max(loads):g};"]
        if output in cell.three_state:
            lines.append(f'      three_state : "{cell.three_state[output].text}";')
            pin_result, _ = result.pins[output]
            capacitance = (pin_result.rise_capacitance + pin_result.fall_capacitance) / 2
            lines += [f"      capacitance : {capacitance:.5g};",
                      f"      rise_capacitance : {pin_result.rise_capacitance:.5g};",
                      f"      fall_capacitance : {pin_result.fall_capacitance:.5g};"]
        for arc, grid in result.arcs:
            if arc.output != output:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";',
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge in grid.delay:
                    lines += table_lines(f"cell_{edge}", delay, slews, loads, grid.delay[edge], 8)
                if edge in grid.slew:
                    lines += table_lines(f"{edge}_transition", delay, slews, loads, grid.slew[edge], 8)
            lines.append("      }")
        for arc, grid in result.arcs:
            if arc.output != output or not grid.energy:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge in grid.energy:
                    lines += table_lines(f"{edge}_power", energy, slews, loads, grid.energy[edge], 8)
            lines.append("      }")
        lines.append("    }")

    for pin in cell.inputs:
        pin_result, passive = result.pins[pin]
        capacitance = (pin_result.rise_capacitance + pin_result.fall_capacitance) / 2
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {capacitance:.5g};",
                  f"      rise_capacitance : {pin_result.rise_capacitance:.5g};",
                  f"      fall_capacitance : {pin_result.fall_capacitance:.5g};",
                  f"      max_transition : {max(slews):g};"]
        if cell.sequential and pin == cell.ff["clocked_on"]:
            lines.append("      clock : true;")
            lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
            lines += table_lines("rise_constraint", width, constraint, None, result.widths["high"], 8)
            lines += table_lines("fall_constraint", width, constraint, None, result.widths["low"], 8)
            lines.append("      }")
        if cell.sequential and pin == cell.ff["next_state"]:
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{cell.ff["clocked_on"]}";',
                          f"        timing_type : {kind}_rising;"]
                for edge in ("rise", "fall"):
                    lines += table_lines(f"{edge}_constraint", constrained, constraint, constraint,
                                         result.constraints[(kind, edge)], 8)
                lines.append("      }")
        if passive:
            lines += ["      internal_power () {",
                      f"        rise_power (scalar) {{ values (\"{pin_result.rise_energy:.5g}\"); }}",
                      f"        fall_power (scalar) {{ values (\"{pin_result.fall_energy:.5g}\"); }}",
                      "      }"]
        lines.append("    }")
    lines.append("  }")
    return lines
