"""Flip-flop clock-history bench: clock to Q and QN after a stop against the Liberty's tables"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from leakmux import ROOT, liberty, spice
from leakmux.char import measure
from leakmux.char.decks import FAST_SLEW_NS, LEAD_NS, PRESET_NS, Deck, Edge, net, ramp, source, window
from leakmux.char.describe import describe

CELL = "lm_saff_1"
SLEWS = (0.0186, 0.0966, 0.6408)
STOP_NS = 10000.0
# the point of the long-stop and running-clock cases
ONE_SLEW, ONE_LOAD = 0.0966, 0.0078
STEP_NS = 0.002
# the tables are held to this, or to TOLERANCE_PS where that is more
TOLERANCE_PCT = 5.0
TOLERANCE_PS = 2.0


class HistoryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    output: str
    store: int              # the level the edge stores; the flop holds the other before it
    history: str            # "dc", "stop" or "running"
    slew: float             # ns
    load: float             # pF, on the tested output; the other is open
    delay: float            # ns, CLK 50 % to output 50 %
    table: float            # ns, the Liberty's value at the point

    @property
    def error_ps(self):
        return (self.delay - self.table) * 1000

    @property
    def error_pct(self):
        return (self.delay / self.table - 1) * 100

    def misses(self):
        return abs(self.error_pct) > TOLERANCE_PCT and abs(self.error_ps) > TOLERANCE_PS


def rising(cell, output, store):
    return (cell.functions[output].text.strip() == "IQ") == bool(store)


def delay_tables(path, cell_name=CELL):
    """Clock-to-output delay tables of each output, by output and edge ("rise" or "fall")"""
    group = liberty.cell(liberty.read(path), cell_name)
    found = {}
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            if timing.attrs.get("timing_type") != "rising_edge":
                continue
            for edge in ("rise", "fall"):
                table = timing.find(f"cell_{edge}")
                if table is None:
                    raise HistoryError(f"{path}: {cell_name}/{pin.name} has no cell_{edge}")
                found[(pin.name, edge)] = liberty.table(table, f"{cell_name}/{pin.name} cell_{edge}")
    return found


def table_value(table, slew, load, where):
    try:
        i = next(k for k, value in enumerate(table.index_1) if abs(value - slew) < 1e-9)
        j = next(k for k, value in enumerate(table.index_2) if abs(value - load) < 1e-9)
    except StopIteration:
        raise HistoryError(f"{where}: slew {slew} ns and load {load} pF is no grid point") from None
    return table.values[i][j]


def measure_delay(deck, name, output, rise, after, vdd):
    middle = vdd / 2
    deck.control.append(f"meas tran {name} trig v(clk) val={middle:.6g} td={after:.6g}n rise=1 "
                        f"targ v({net(output)}) val={middle:.6g} td={after:.6g}n {'rise' if rise else 'fall'}=1")
    deck.prints(name)


def dc_run(runner, corner, cell, subckt_text, output, store, loads):
    """The first edge from the DC operating point with CLK low, D at the new level and the flop holding
    the other, at each CLK slew of SLEWS and each load; one ngspice process"""
    vdd = spice.corner(corner).vdd
    label = f"{corner}/dc_{output}_{store}"
    state = {"CLK": 0, "D": store, "IQ": 1 - store}
    nodes, volts = measure.state_nodes(runner, corner, cell, subckt_text, state, label)
    deck = Deck(f"{cell.name} first edge after a stop", corner, cell, subckt_text)
    deck.level("D", store)
    deck.add(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in zip(nodes, volts)))
    deck.add(f".param r={ramp(SLEWS[0])}n t1={LEAD_NS + ramp(SLEWS[0])}n load={loads[0]}p")
    deck.add(f"{source('CLK')} clk 0 PWL(0 0 {{t1-r/2}} 0 {{t1+r/2}} {{vdd}})")
    deck.load(output, "load")
    names, keys = [], []
    for slew in SLEWS:
        for load in loads:
            r = ramp(slew)
            t1 = LEAD_NS + r
            deck.alter(r=r * 1e-9, t1=t1 * 1e-9, load=load * 1e-12)
            deck.tran(t1 + window(slew, load), STEP_NS)
            name = f"d{len(names)}"
            measure_delay(deck, name, output, rising(cell, output, store), t1 - r / 2 - 0.01, vdd)
            names.append(name)
            keys.append((slew, load))
    values = spice.read_values(runner.run(label.replace("/", "_"), deck.text()), names, label)
    return [(slew, load, values[name] * 1e9) for (slew, load), name in zip(keys, names)]


def low_run(runner, corner, cell, subckt_text, output, store, low_ns, history):
    """One edge after a CLK pulse that stored the other level and a low phase of low_ns, at ONE_SLEW and
    ONE_LOAD. A long low phase runs on a coarse step, with breakpoints every STEP_NS around the edge."""
    vdd = spice.corner(corner).vdd
    fast = ramp(FAST_SLEW_NS)
    r = ramp(ONE_SLEW)
    rise = LEAD_NS + fast
    fall = rise + PRESET_NS
    edge = fall + low_ns
    stop = edge + window(ONE_SLEW, ONE_LOAD)
    deck = Deck(f"{cell.name} edge after {low_ns:g} ns low", corner, cell, subckt_text)
    deck.drive("CLK", False, [Edge(rise, True, FAST_SLEW_NS), Edge(fall, False, FAST_SLEW_NS),
                              Edge(edge, True, ONE_SLEW)])
    deck.drive("D", bool(1 - store), [Edge(fall + min(0.5, low_ns / 2), bool(store), FAST_SLEW_NS)])
    deck.add(f"cload {net(output)} 0 {ONE_LOAD}p")
    start = edge - r / 2 - 0.05
    grid = [start + STEP_NS * k for k in range(int((stop - start) / STEP_NS))]
    deck.add("vgrid grid 0 PWL(0 0 " + " ".join(f"{time:.6f}n 0" for time in grid) + ")")
    deck.tran(stop, max(STEP_NS, min(stop / 200, 20.0)))
    measure_delay(deck, "delay", output, rising(cell, output, store), edge - r / 2 - 0.01, vdd)
    label = f"{corner}/{history}_{output}_{store}"
    values = spice.read_values(runner.run(label.replace("/", "_"), deck.text()), ["delay"], label)
    return values["delay"] * 1e9


def worst(points):
    """The largest error, %, of the points more than TOLERANCE_PS off the tables, or 0 where none is;
    the tables hold where it is at most TOLERANCE_PCT"""
    off = [abs(point.error_pct) for point in points if abs(point.error_ps) > TOLERANCE_PS]
    return max(off) if off else 0.0


def rows_missed(points):
    """(output, edge, slew) rows with a point past the tolerance"""
    return sorted({(point.output, point.store, point.slew) for point in points if point.misses()})


def run(corner_name, folder, liberty_path, netlist_path, phase, jobs=2):
    started = time.process_time()
    subckt_text, ports = spice.subckt(netlist_path, CELL)
    cell = describe(CELL, ports)
    tables = delay_tables(liberty_path)
    loads = tables[(cell.outputs[0], "rise")].index_2
    print(f"history bench at {corner_name}: {CELL} of {netlist_path} against {liberty_path}; runs in {folder}",
          flush=True)
    runner = spice.Runner(folder)
    jobs_list = []
    for output in cell.outputs:
        for store in (1, 0):
            jobs_list.append(("dc", output, store))
            jobs_list.append(("stop", output, store))
            jobs_list.append(("running", output, store))

    def simulate(job):
        history, output, store = job
        if history == "dc":
            return job, dc_run(runner, corner_name, cell, subckt_text, output, store, loads)
        low = STOP_NS if history == "stop" else phase
        return job, [(ONE_SLEW, ONE_LOAD, low_run(runner, corner_name, cell, subckt_text, output, store, low,
                                                  history))]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(simulate, jobs_list))

    points = []
    for (history, output, store), found in results:
        edge = "rise" if rising(cell, output, store) else "fall"
        for slew, load, delay in found:
            table = table_value(tables[(output, edge)], slew, load, f"{output} cell_{edge}")
            points.append(Point(output, store, history, slew, load, delay, table))

    names = {"dc": "DC start", "stop": f"{STOP_NS / 1000:g} us low", "running": f"{phase:g} ns low"}
    print(f"  {'output':<7} {'edge':<5} {'history':<11} {'slew':>7} {'load':>7} {'delay':>8} {'table':>8} "
          f"{'ps':>7} {'%':>6}")
    for point in points:
        edge = "rise" if rising(cell, point.output, point.store) else "fall"
        print(f"  {point.output:<7} {edge:<5} {names[point.history]:<11} {point.slew:7.4f} {point.load:7.4f} "
              f"{point.delay:8.4f} {point.table:8.4f} {point.error_ps:7.1f} {point.error_pct:6.1f}"
              f"{'  past 5 % and 2 ps' if point.misses() else ''}")
    missed = rows_missed([point for point in points if point.history == "dc"])
    print(f"  rows (output, edge, CLK slew) with a DC-start point past the tolerance: {len(missed)} of "
          f"{2 * len(cell.outputs) * len(SLEWS)}")
    print(f"ngspice runs {runner.count}, ngspice CPU time {runner.cpu:.1f} s, "
          f"bench CPU time {time.process_time() - started:.1f} s")
    print(f"history_error_pct = {worst(points):.2f}")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leakmux.history",
                                     description="lm_saff_1 clock to Q and QN after a stop against its tables")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="tt or ss (default: SIGNOFF_CORNER)")
    parser.add_argument("--liberty", help="Liberty of the corner (default: build/lib)")
    parser.add_argument("--netlist", help="netlist holding lm_saff_1 (default: SIGNOFF_NETLIST, else "
                                          "build/extracted/lm_saff_1.spice)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default: 2)")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR, else build/history/CORNER)")
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")

    environment = os.environ
    try:
        corner = spice.check_signoff_corner(args.corner, environment)
        folder = Path(args.folder or environment.get("SIGNOFF_DIR") or ROOT / "build" / "history" / args.corner)
        liberty_path = Path(args.liberty) if args.liberty else ROOT / "build" / "lib" / corner.lib
        netlist = Path(args.netlist or environment.get("SIGNOFF_NETLIST") or spice.EXTRACTED / f"{CELL}.spice")
        phase = spice.block_phase(args.corner, environment)
        run(args.corner, folder, liberty_path, netlist, phase, args.jobs)
    except (HistoryError, spice.SpiceError, liberty.LibertyError, measure.CharacteriseError, ValueError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
