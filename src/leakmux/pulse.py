"""Flip-flop pulse bench: the least CLK high pulse under the largest output loads"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from leakmux import ROOT, liberty, spice
from leakmux.char.decks import Edge, net, pwl, ramp

CELL = "lm_saff_1"
LIGHT_LOAD = 0.001          # pF, on the output that is not loaded heavily
CLOCK_RESISTANCE = 10.0     # ohm, between the CLK ramp and the pin
DATA_SLEW = 0.0966          # ns
PHASE_SLEW = 0.0966         # ns, CLK slew of the block's high phase

# timeline, ns
LEAD = 0.2
PRESET_HIGH = 10.0          # long enough to settle the old level at the largest load
LOW_BEFORE = 3.0
DATA_BEFORE = 0.75          # D reaches its new level this long before the tested edge
JUDGE_AFTER = 30.0          # output levels are judged this long after the tested pulse
LONG_HIGH = 3.0             # the twin of each least pulse, whose delays the least pulse is held to
STEP = 0.02
RAIL = 0.10                 # a level counts within this share of VDD of its rail


class PulseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    clock_slew: float       # ns, 20 % to 80 %
    high: float             # ns, 50 % to 50 %
    q_load: float           # pF
    qn_load: float          # pF
    store: int              # the new level; the flop holds the other before the tested edge
    phase: bool = False     # the block's high phase: Q's transition is compared with the Liberty


@dataclass(frozen=True)
class Outcome:
    case: Case
    q: float                # V, JUDGE_AFTER past the tested pulse
    qn: float
    transition: float | None    # ns, Q 20 % to 80 %, phase cases only
    reached: bool               # Q reached the far threshold before the judging point
    delays: tuple = (None, None)    # ns, CLK 50 % to Q and to QN 50 %, where each crossed


# Liberty figures

def flop_figures(path, cell=CELL):
    """min_pulse_width (high) by CLK slew, max_capacitance of Q and QN, and Q's transition tables,
    whose load index is the delay tables' too"""
    library = liberty.read(path)
    group = liberty.cell(library, cell)
    pins = {pin.name: pin for pin in group.all("pin")}
    for name in ("CLK", "Q", "QN"):
        if name not in pins:
            raise PulseError(f"{path}: {cell} has no pin {name}")
    widths = None
    for timing in pins["CLK"].all("timing"):
        if timing.attrs.get("timing_type") == "min_pulse_width":
            rise = timing.find("rise_constraint")
            if rise is None:
                raise PulseError(f"{path}: {cell}/CLK min_pulse_width has no rise_constraint")
            table = liberty.table(rise, f"{cell}/CLK min_pulse_width")
            widths = list(zip(table.index_1, table.values[0] if len(table.values) == 1 else
                              [row[0] for row in table.values]))
    if not widths:
        raise PulseError(f"{path}: {cell}/CLK has no min_pulse_width")
    capacitance = {}
    transitions = {}
    for name in ("Q", "QN"):
        if "max_capacitance" not in pins[name].attrs:
            raise PulseError(f"{path}: {cell}/{name} has no max_capacitance")
        capacitance[name] = float(pins[name].attrs["max_capacitance"])
    for timing in pins["Q"].all("timing"):
        if timing.attrs.get("timing_type") == "rising_edge":
            for kind in ("rise_transition", "fall_transition"):
                found = timing.find(kind)
                if found is None:
                    raise PulseError(f"{path}: {cell}/Q has no {kind}")
                transitions[kind] = liberty.table(found, f"{cell}/Q {kind}")
    if len(transitions) != 2:
        raise PulseError(f"{path}: {cell}/Q has no rising_edge arc from CLK")
    return widths, capacitance, transitions


def grid_value(table, slew, load, where):
    """A table value at a grid point; a point off the grid is an error"""
    try:
        i = next(k for k, value in enumerate(table.index_1) if abs(value - slew) < 1e-9)
        j = next(k for k, value in enumerate(table.index_2) if abs(value - load) < 1e-9)
    except StopIteration:
        raise PulseError(f"{where}: slew {slew} ns and load {load} pF is no grid point") from None
    return table.values[i][j]


def cases(widths, capacitance, phase, index=()):
    """Each least high pulse with the largest load on Q, on QN and on both, and with each load of the
    delay index below them on both, storing 1 and 0; then the block's high phase with the largest load
    on both"""
    found = []
    heavy_q, heavy_qn = capacitance["Q"], capacitance["QN"]
    loads = {"q": (heavy_q, LIGHT_LOAD), "qn": (LIGHT_LOAD, heavy_qn), "both": (heavy_q, heavy_qn)}
    for load in index:
        if LIGHT_LOAD < load < min(heavy_q, heavy_qn):
            loads[f"both_{load:g}"] = (load, load)
    for slew, width in widths:
        for label, (q_load, qn_load) in loads.items():
            for store in (1, 0):
                found.append(Case(f"width_{slew:g}_{label}_{store}", slew, width, q_load, qn_load, store))
    if phase is not None:
        for store in (1, 0):
            found.append(Case(f"phase_{phase:g}_both_{store}", PHASE_SLEW, phase, heavy_q, heavy_qn, store, True))
    return found


def twin(case):
    """The same case with a long high pulse"""
    return replace(case, name=case.name + "_long", high=LONG_HIGH)


# deck

def timeline(case):
    fast = ramp(DATA_SLEW)
    preset_rise = LEAD + fast
    preset_fall = preset_rise + PRESET_HIGH
    clock = preset_fall + LOW_BEFORE + ramp(case.clock_slew)
    fall = clock + case.high
    judge = fall + ramp(case.clock_slew) / 2 + JUDGE_AFTER
    return {"preset_rise": preset_rise, "preset_fall": preset_fall, "data": clock - DATA_BEFORE - fast / 2,
            "clock": clock, "fall": fall, "judge": judge}


def deck_text(case, header, vdd, subckt_text, ports, cell=CELL):
    times = timeline(case)
    clock_edges = [Edge(times["preset_rise"], True, DATA_SLEW), Edge(times["preset_fall"], False, DATA_SLEW),
                   Edge(times["clock"], True, case.clock_slew), Edge(times["fall"], False, case.clock_slew)]
    data_edges = [Edge(times["data"], bool(case.store), DATA_SLEW)]
    lines = [f"* {cell} pulse case {case.name}", header, ".options reltol=1e-4 method=gear",
             subckt_text.rstrip(),
             "xdut " + " ".join(net(port) for port in ports) + f" {cell}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vclk clk_ramp 0 {pwl(False, clock_edges, vdd)}",
             f"rclk clk_ramp clk {CLOCK_RESISTANCE}",
             f"vd d 0 {pwl(not case.store, data_edges, vdd)}",
             f"cq q 0 {case.q_load}p", f"cqn qn 0 {case.qn_load}p"]
    after = times["clock"] - ramp(case.clock_slew) / 2
    middle = vdd / 2
    control = [f"tran {STEP / 10:g}n {times['judge'] + 0.1:.6g}n 0 {STEP:g}n",
               f"meas tran q_end find v(q) at={times['judge']:.6g}n",
               f"meas tran qn_end find v(qn) at={times['judge']:.6g}n",
               f"meas tran q_delay trig v(clk) val={middle:.6g} td={after:.6g}n rise=1 "
               f"targ v(q) val={middle:.6g} td={after:.6g}n {'rise' if case.store else 'fall'}=1",
               f"meas tran qn_delay trig v(clk) val={middle:.6g} td={after:.6g}n rise=1 "
               f"targ v(qn) val={middle:.6g} td={after:.6g}n {'fall' if case.store else 'rise'}=1",
               "print q_end", "print qn_end", "print q_delay", "print qn_delay"]
    if case.phase:
        low, high = 0.2 * vdd, 0.8 * vdd
        if case.store:
            control.append(f"meas tran q_slew trig v(q) val={low:.6g} td={after:.6g}n rise=1 "
                           f"targ v(q) val={high:.6g} td={after:.6g}n rise=1")
        else:
            control.append(f"meas tran q_slew trig v(q) val={high:.6g} td={after:.6g}n fall=1 "
                           f"targ v(q) val={low:.6g} td={after:.6g}n fall=1")
        control.append(f"meas tran q_start when v(q)={low if case.store else high:.6g} td={after:.6g}n "
                       f"{'rise' if case.store else 'fall'}=1")
        control += ["print q_slew", "print q_start"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def outcome(case, text, vdd):
    values = spice.read_values(text, ["q_end", "qn_end"], case.name)
    transition, reached = None, False
    if case.phase:
        start = spice.read_optional(text, "q_start")
        slew = spice.read_optional(text, "q_slew")
        if slew is not None:
            transition, reached = slew * 1e9, True
        elif start is not None:
            # the far threshold was not reached: the time to the judging point is a lower bound
            transition = timeline(case)["judge"] - start * 1e9
    delays = tuple(None if found is None else found * 1e9
                   for found in (spice.read_optional(text, "q_delay"), spice.read_optional(text, "qn_delay")))
    return Outcome(case, values["q_end"], values["qn_end"], transition, reached, delays)


# judging

def stored(result, vdd):
    """Q at the new level and QN at the other, each within RAIL of its rail"""
    q_target = result.case.store * vdd
    qn_target = (1 - result.case.store) * vdd
    return abs(result.q - q_target) <= RAIL * vdd and abs(result.qn - qn_target) <= RAIL * vdd


def transition_error(result, tables):
    """Q's 20 % to 80 % time against the Liberty's transition at the case's slew and load: the signed
    difference in % and the Liberty's figure, or None where Q never left its old level"""
    kind = "rise_transition" if result.case.store else "fall_transition"
    expected = grid_value(tables[kind], result.case.clock_slew, result.case.q_load, f"Q {kind}")
    if result.transition is None:
        return None
    return (result.transition / expected - 1) * 100, expected


def pushout(result, long):
    """The delay of Q or QN, whichever differs more, against its delay after a long pulse, signed %
    (None where either run lacks an output edge)"""
    worst = None
    for delay, settled in zip(result.delays, long.delays):
        if delay is None or settled is None or settled <= 0:
            return None
        value = (delay / settled - 1) * 100
        if worst is None or abs(value) > abs(worst):
            worst = value
    return worst


def tally(results, twins, tables, vdd):
    """Cases that lost the new level, the largest delay error of a least pulse against its long twin and
    the largest transition error of the phase cases (%, None without such cases), and a line for each
    case. twins maps each least-pulse case's name to the outcome of its long twin."""
    lost = 0
    delay_errors, transition_errors = [], []
    lines = []
    for result in results:
        case = result.case
        kept = stored(result, vdd)
        lost += not kept
        note = "stored" if kept else "lost"
        if case.phase:
            found = transition_error(result, tables)
            if found is None:
                raise PulseError(f"{case.name}: Q never left its old level, so its transition has no figure")
            pct, expected = found
            bound = "" if result.reached else "at least "
            note += (f", Q 20-80 % {bound}{result.transition:.4f} ns against {expected:.4f} ns in the "
                     f"Liberty ({bound}{pct:+.1f} %)")
            transition_errors.append(abs(pct))
        elif kept:
            long = twins.get(case.name)
            if long is None or not stored(long, vdd):
                raise PulseError(f"{case.name}: its long-pulse twin gives no stored reference")
            pct = pushout(result, long)
            if pct is None:
                raise PulseError(f"{case.name}: an output edge is missing, so the delays cannot be compared")
            note += (f", Q {result.delays[0]:.4f} ns and QN {result.delays[1]:.4f} ns against "
                     f"{long.delays[0]:.4f} and {long.delays[1]:.4f} ns after {LONG_HIGH:g} ns ({pct:+.1f} %)")
            delay_errors.append(abs(pct))
        lines.append(f"  {case.name:<26} {case.high:8.4f} {case.q_load:6.3f} {case.qn_load:6.3f} "
                     f"{result.q:7.3f} {result.qn:7.3f}  {note}")
    return (lost, max(delay_errors) if delay_errors else None,
            max(transition_errors) if transition_errors else None, lines)


# bench

def run(corner_name, folder, liberty_path, netlist_path, header_path=None, phase=None, jobs=2):
    started = time.process_time()
    corner = spice.corner(corner_name)
    vdd = corner.vdd
    if header_path:
        if not Path(header_path).is_file():
            raise PulseError(f"corner header missing: {header_path}")
        header = f".include {header_path}"
    else:
        header = "\n".join(spice.model_lines(corner_name) + [f".temp {corner.temp}", f".param vdd={vdd}"])
    subckt_text, ports = spice.subckt(netlist_path, CELL)
    for port in ("CLK", "D", "Q", "QN", "VDD", "VSS"):
        if port not in ports:
            raise PulseError(f"{netlist_path}: {CELL} has no port {port}")
    widths, capacitance, tables = flop_figures(liberty_path)
    if phase is None:
        phase = spice.block_phase(corner_name, {})
    todo = cases(widths, capacitance, phase, tables["rise_transition"].index_2)
    print(f"pulse bench at {corner_name}: {vdd:g} V, {corner.temp:g} C; {len(todo)} cases on {netlist_path} "
          f"with {liberty_path}, runs in {folder}", flush=True)

    runner = spice.Runner(folder)

    def simulate(case):
        return outcome(case, runner.run(case.name, deck_text(case, header, vdd, subckt_text, ports)), vdd)

    twins = [twin(case) for case in todo if not case.phase]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(simulate, todo + twins))
    long = {result.case.name[:-len("_long")]: result for result in results[len(todo):]}
    lost, delay_figure, transition_figure, lines = tally(results[:len(todo)], long, tables, vdd)
    print(f"  {'case':<26} {'high ns':>8} {'Q pF':>6} {'QN pF':>6} {'Q V':>7} {'QN V':>7}  result")
    print("\n".join(lines))
    print(f"ngspice runs {runner.count}, ngspice CPU time {runner.cpu:.1f} s, "
          f"bench CPU time {time.process_time() - started:.1f} s")
    print(f"lost_cases = {lost}")
    if delay_figure is not None:
        print(f"delay_error_pct = {delay_figure:.2f}")
    if transition_figure is not None:
        print(f"transition_error_pct = {transition_figure:.2f}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leakmux.pulse",
                                     description="lm_saff_1 at its least high pulse under the largest loads")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="tt or ss (default: SIGNOFF_CORNER)")
    parser.add_argument("--liberty", help="Liberty of the corner (default: build/lib)")
    parser.add_argument("--netlist", help="netlist holding lm_saff_1 (default: SIGNOFF_NETLIST, else "
                                          "build/extracted/lm_saff_1.spice)")
    parser.add_argument("--phase", type=float, help="the block's high phase, ns (default: half the corner's "
                                                    "prbs_clock_ns)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default: 2)")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR, else build/pulse/CORNER)")
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")

    environment = os.environ
    try:
        corner = spice.check_signoff_corner(args.corner, environment)
        folder = Path(args.folder or environment.get("SIGNOFF_DIR") or ROOT / "build" / "pulse" / args.corner)
        liberty_path = Path(args.liberty) if args.liberty else ROOT / "build" / "lib" / corner.lib
        netlist = Path(args.netlist or environment.get("SIGNOFF_NETLIST") or spice.EXTRACTED / f"{CELL}.spice")
        phase = args.phase if args.phase is not None else spice.block_phase(args.corner, environment)
        run(args.corner, folder, liberty_path, netlist, environment.get("SIGNOFF_HEADER"), phase, args.jobs)
    except (PulseError, spice.SpiceError, liberty.LibertyError, ValueError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
