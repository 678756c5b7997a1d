"""Characteriser step bench: a table point against a run with a 2 ps largest step"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from leakmux import ROOT, liberty, spice
from leakmux.char.decks import LEAD_NS, Deck, ramp, window
from leakmux.char.describe import describe

CELL = "lm_mux2_1"
STEP_NS = 0.002
END_SHARES = (0.5, 0.31, 0.77)


@dataclass(frozen=True)
class Point:
    pin: str                # the input that moves
    rising: bool            # its edge
    when: str               # the Liberty when of the arc
    levels: dict            # the other inputs
    output: str
    output_rising: bool     # the output's edge
    slew: float             # ns
    load: float             # pF


# S falls with A0 = 1 and A1 = 0 at the slowest slew of the index: X rises within some 60 ps, the
# fastest output edge against the longest window
POINT = Point("S", False, "A0&!A1", {"A0": 1, "A1": 0}, "X", True, 2.5074, 0.001)


class StepError(RuntimeError):
    pass


def table_figures(path, point, cell_name=CELL):
    """The delay and transition of the point's arc at its grid point, ns"""
    group = liberty.cell(liberty.read(path), cell_name)
    pin = group.find("pin", point.output)
    if pin is None:
        raise StepError(f"{path}: {cell_name} has no pin {point.output}")
    edge = "rise" if point.output_rising else "fall"
    for timing in pin.all("timing"):
        if timing.attrs.get("related_pin") != point.pin or timing.attrs.get("when") != point.when:
            continue
        found = {}
        for kind in ("cell", "transition"):
            name = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
            group_table = timing.find(name)
            if group_table is None:
                raise StepError(f"{path}: {cell_name} {point.pin} to {point.output} when {point.when} has no {name}")
            table = liberty.table(group_table, name)
            try:
                i = next(k for k, value in enumerate(table.index_1) if abs(value - point.slew) < 1e-9)
                j = next(k for k, value in enumerate(table.index_2) if abs(value - point.load) < 1e-9)
            except StopIteration:
                raise StepError(f"{path}: {name} has no grid point at {point.slew} ns and {point.load} pF") from None
            found[kind] = table.values[i][j]
        return edge, found["cell"], found["transition"]
    raise StepError(f"{path}: {cell_name} has no arc {point.pin} to {point.output} when {point.when}")


def simulate(runner, corner, cell, subckt_text, point, edge, step=STEP_NS):
    """The point's delay and transition (ns) with the given largest step"""
    vdd = spice.corner(corner).vdd
    r = ramp(point.slew)
    # the point's edge comes one window after the opposite edge, as the characteriser runs each point
    span = window(point.slew, point.load)
    t0 = LEAD_NS + r / 2
    t1 = t0 + span
    end = t1 + span
    label = f"{cell.name}/{corner}/step_{step * 1000:g}ps"
    failed = None
    # at steps of a few ps ngspice can stop on 'timestep too small' just before the end of the run, so
    # the end is moved by part of a step and the run tried again
    for share in END_SHARES:
        deck = Deck(f"{cell.name} {point.pin} to {point.output} at {step * 1000:g} ps", corner, cell, subckt_text)
        level = 0.0 if point.rising else vdd
        deck.add(f"vin_{point.pin.lower()} {point.pin.lower()} 0 PWL(0 {vdd - level} {t0 - r / 2:.6g}n "
                 f"{vdd - level} {t0 + r / 2:.6g}n {level} {t1 - r / 2:.6g}n {level} {t1 + r / 2:.6g}n "
                 f"{vdd - level})")
        for pin, value in point.levels.items():
            deck.level(pin, value)
        deck.add(f"cload {point.output.lower()} 0 {point.load}p")
        stop = (math.ceil(end / step) + share) * step
        deck.control.append(f"tran {step / 10:.4g}n {stop:.8g}n 0 {step:.4g}n")
        after = t1 - r / 2 - 0.01
        deck.delay("delay", point.pin, point.rising, point.output, edge == "rise", after)
        deck.slew("transition", point.output, edge == "rise", after)
        deck.prints("delay", "transition")
        try:
            text = runner.run(label.replace("/", "_"), deck.text())
        except spice.SpiceError as error:
            if "simulation(s) aborted" not in str(error):
                raise
            failed = error
            continue
        values = spice.read_values(text, ["delay", "transition"], label)
        return values["delay"] * 1e9, values["transition"] * 1e9
    raise StepError(f"{label}: every end of the run stopped on a too small time step: {failed}")


def run(corner_name, folder, liberty_path, netlist_path, point=POINT):
    started = time.process_time()
    subckt_text, ports = spice.subckt(netlist_path, CELL)
    cell = describe(CELL, ports)
    edge, table_delay, table_transition = table_figures(liberty_path, point)
    runner = spice.Runner(folder)
    delay, transition = simulate(runner, corner_name, cell, subckt_text, point, edge)
    errors = {"delay": (delay - table_delay) * 1000, "transition": (transition - table_transition) * 1000}
    print(f"step bench at {corner_name}: {CELL} {point.pin} {'rising' if point.rising else 'falling'} at "
          f"{point.slew} ns, {point.load} pF on {point.output}, when {point.when}, largest step "
          f"{STEP_NS * 1000:g} ps, against {liberty_path}")
    print(f"  {point.output} {edge} delay {delay:.5f} ns, Liberty {table_delay:.5f} ns ({errors['delay']:+.2f} ps)")
    print(f"  {point.output} {edge} transition {transition:.5f} ns, Liberty {table_transition:.5f} ns "
          f"({errors['transition']:+.2f} ps)")
    print(f"ngspice runs {runner.count}, ngspice CPU time {runner.cpu:.1f} s, "
          f"bench CPU time {time.process_time() - started:.1f} s")
    print(f"step_error_ps = {max(abs(value) for value in errors.values()):.3f}")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leakmux.steps",
                                     description="A Liberty table point against a run with a 2 ps largest step")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="tt or ss (default: SIGNOFF_CORNER)")
    parser.add_argument("--liberty", help="Liberty of the corner (default: build/lib)")
    parser.add_argument("--netlist", help="netlist holding lm_mux2_1 (default: SIGNOFF_NETLIST, else "
                                          "build/extracted/lm_mux2_1.spice)")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR, else build/steps/CORNER)")
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")

    environment = os.environ
    try:
        corner = spice.check_signoff_corner(args.corner, environment)
        folder = Path(args.folder or environment.get("SIGNOFF_DIR") or ROOT / "build" / "steps" / args.corner)
        liberty_path = Path(args.liberty) if args.liberty else ROOT / "build" / "lib" / corner.lib
        netlist = Path(args.netlist or environment.get("SIGNOFF_NETLIST") or spice.EXTRACTED / f"{CELL}.spice")
        run(args.corner, folder, liberty_path, netlist)
    except (StepError, spice.SpiceError, liberty.LibertyError, ValueError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
