"""Delay, slew, energy, capacitance, constraint and leakage runs"""

from dataclasses import dataclass, field

from leakmux import spice
from leakmux.char.decks import (FAST_SLEW_NS, LEAD_NS, PRESET_NS, SETTLE_NS, SETTLE_NS_PER_PF, STEPS, Deck, Edge,
                                largest_step, net, ramp, source, window)

SLEWS = [0.0186, 0.0966, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0078, 0.0234, 0.0648, 0.18, 0.3]
CONSTRAINT_SLEWS = [0.0186, 0.0966, 0.6408]
# a capture counts when its clock-to-output delay is at most this much over the settled one
PUSHOUT = 1.10
# a clock pulse counts when both outputs' delays stay this close to the settled ones: the 5 % that the
# delay tables are held to, less 1 % for the loads and input times that the judging instances leave out
PULSE_PUSHOUT = 1.04
BISECTION_STEPS = 8
# a constraint point's search starts this far either side of its neighbour's value, ns
NEIGHBOUR_SPAN_NS = 0.1
WIDENINGS = 6
PIN_SLEW = 0.0966
CAPTURE_STEP_NS = 0.02
# an edge's window must end with its output this close to the rail, as a share of VDD
SETTLED = 0.02
# a disable ends when the driver's current into the held output has fallen to this share
DISABLE_SHARE = 0.1
DISABLE_LEAST_A = 1e-6
FF_LOAD = 0.0065
# loads (true output, inverted output) of the instances that judge a high pulse: a short pulse delays
# a latch-driven output most at mid-range loads, on one output or on both, so three of those join the
# light one
PULSE_LOADS = ((FF_LOAD, FF_LOAD), (0.0234, 0.0648), (0.0648, 0.0234), (0.0648, 0.0648))


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Settings:
    slews: list = field(default_factory=lambda: list(SLEWS))
    loads: list = field(default_factory=lambda: list(LOADS))
    constraint_slews: list = field(default_factory=lambda: list(CONSTRAINT_SLEWS))
    settle_ns: float = SETTLE_NS
    settle_per_pf: float = SETTLE_NS_PER_PF


@dataclass
class Grid:
    """Per point of a slew-by-load grid, for each output edge: delay and slew (ns), energy (pJ)"""
    delay: dict          # edge ("rise"/"fall") -> rows over slew of values over load
    slew: dict
    energy: dict


def point_name(kind, index):
    return f"{kind}_{index}"


def edge_window(settings):
    return window(max(settings.slews), max(settings.loads), settings.settle_ns, settings.settle_per_pf)


# combinational and three-state tables

def point_times(slew, load, settings):
    """Edge times of one table point (ns): the first edge, the second, and the end"""
    span = window(slew, load, settings.settle_ns, settings.settle_per_pf)
    t1 = LEAD_NS + ramp(slew) / 2
    return t1, t1 + span, t1 + 2 * span, span


def to_grid(values, edges, starts, ends, settings, vdd, where):
    grid = Grid({}, {}, {})
    for number, edge in edges.items():
        grid.delay[edge], grid.slew[edge], grid.energy[edge] = [], [], []
        for i, slew in enumerate(settings.slews):
            for table in (grid.delay[edge], grid.slew[edge], grid.energy[edge]):
                table.append([])
            for j, load in enumerate(settings.loads):
                k = i * len(settings.loads) + j
                settled = values[f"v{number}_{k}"] / vdd
                target = 1.0 if edge == "rise" else 0.0
                if abs(settled - target) > SETTLED:
                    raise CharacteriseError(
                        f"{where}: the output is at {settled * 100:.1f} % of VDD when the window of the {edge} "
                        f"edge ends (slew {slew} ns, load {load} pF), not within {SETTLED * 100:g} % of its rail; "
                        f"the window is too short")
                length = (ends[k][number] - starts[k][number]) * 1e-9
                joules = -vdd * (values[f"q{number}_{k}"] - values[f"i_{k}"] * length)
                if edge == "rise":
                    joules -= load * 1e-12 * vdd * vdd
                grid.delay[edge][-1].append(values[f"d{number}_{k}"] * 1e9)
                grid.slew[edge][-1].append(values[f"s{number}_{k}"] * 1e9)
                grid.energy[edge][-1].append(joules * 1e12)
    return grid


def measure_edges(deck, k, edges, pin, pin_rising, output, starts, ends, quiet):
    """Delay, slew, supply charge and the output's level at the end of each edge's window; the
    leakage current is the supply's mean over a quiet stretch before the first edge"""
    names = [f"i_{k}"]
    deck.current(f"i_{k}", "vvdd", *quiet)
    for number, edge in edges.items():
        after = starts[number]
        deck.delay(f"d{number}_{k}", pin, pin_rising[number], output, edge == "rise", after)
        deck.slew(f"s{number}_{k}", output, edge == "rise", after)
        deck.charge(f"q{number}_{k}", "vvdd", starts[number], ends[number])
        deck.value(f"v{number}_{k}", net(output), ends[number] - 0.001)
        names += [f"d{number}_{k}", f"s{number}_{k}", f"q{number}_{k}", f"v{number}_{k}"]
    deck.prints(*names)
    return names


def logic_table(runner, corner, cell, subckt_text, arc, state, settings):
    """One ngspice process for one arc in one side state: every slew and load, both edges"""
    vdd = spice.corner(corner).vdd
    deck = Deck(f"{cell.name} {arc.name} {state}", corner, cell, subckt_text)
    t1, t2, _, _ = point_times(settings.slews[0], settings.loads[0], settings)
    deck.add(f".param r={ramp(settings.slews[0])}n load={settings.loads[0]}p t1={t1}n t2={t2}n")
    levels = dict(state)

    if arc.kind == "combinational":
        deck.drive_ramp(arc.pin, False, ["t1", "t2"])
        rising_first = arc.sense == "positive_unate"
        edges = {1: "rise" if rising_first else "fall", 2: "fall" if rising_first else "rise"}
        pin_rising = {1: True, 2: False}
    else:
        # enable then disable: the output starts at the rail it does not go to
        disabled_at_one = arc.sense == ("negative_unate" if arc.kind == "three_state_enable" else "positive_unate")
        initial = 1 if disabled_at_one else 0
        deck.drive_ramp(arc.pin, bool(initial), ["t1", "t2"])
        value = cell.functions[arc.output](levels)
        deck.add(f".ic v({net(arc.output)})={0 if value else vdd}")
        edges = {1: "rise" if value else "fall"}
        pin_rising = {1: not initial, 2: bool(initial)}
    for pin, level in levels.items():
        deck.level(pin, level)
    deck.load(arc.output, "load")

    names, starts, ends = [], {}, {}
    for i, slew in enumerate(settings.slews):
        for j, load in enumerate(settings.loads):
            k = i * len(settings.loads) + j
            t1, t2, stop, span = point_times(slew, load, settings)
            r = ramp(slew)
            deck.alter(r=r * 1e-9, load=load * 1e-12, t1=t1 * 1e-9, t2=t2 * 1e-9)
            deck.tran(stop, largest_step(slew, load, span))
            starts[k] = {1: t1 - r / 2 - 0.01, 2: t2 - r / 2 - 0.01}
            ends[k] = {1: starts[k][2], 2: stop}
            names += measure_edges(deck, k, edges, arc.pin, pin_rising, arc.output, starts[k], ends[k],
                                   (0.0, LEAD_NS / 2))
    label = f"{cell.name}/{corner}/{arc.name}/" + "".join(f"{pin}{level}" for pin, level in levels.items())
    text = runner.run(label.replace("/", "_"), deck.text())
    values = spice.read_values(text, names, label)
    return to_grid(values, edges, starts, ends, settings, vdd, label)


def disable_table(runner, corner, cell, subckt_text, arc, state, settings):
    """A three-state output held by a source at the rail opposite its driven level, so that the driver
    pushes a steady current into it; the disable delay runs from the disabling edge's 50 % point to
    that current falling to DISABLE_SHARE of its value, and the transition is the current's fall from
    80 % to 20 %. The held output carries no load, so each slew's figure stands for every load."""
    vdd = spice.corner(corner).vdd
    levels = dict(state)
    value = cell.functions[arc.output](levels)
    disabled_at_one = arc.sense == "positive_unate"
    deck = Deck(f"{cell.name} {arc.name} {state}", corner, cell, subckt_text)
    t1, t2, _, _ = point_times(settings.slews[0], settings.loads[0], settings)
    deck.add(f".param r={ramp(settings.slews[0])}n t1={t1}n t2={t2}n")
    deck.drive_ramp(arc.pin, disabled_at_one, ["t1", "t2"])
    for pin, level in levels.items():
        deck.level(pin, level)
    deck.add(f"vhold {net(arc.output)} 0 {0 if value else vdd}")
    trig = "rise" if disabled_at_one else "fall"
    names = []
    for i, slew in enumerate(settings.slews):
        r = ramp(slew)
        t1 = LEAD_NS + r / 2
        t2 = t1 + r + 1.0
        stop = t2 + r / 2 + 1.0
        deck.alter(r=r * 1e-9, t1=t1 * 1e-9, t2=t2 * 1e-9)
        # the held output takes no charge, so the current's fall is as fast as the least load's edge
        deck.tran(stop, largest_step(slew, 0.0, stop - t2 + r))
        deck.current(f"on_{i}", "vhold", t2 - r / 2 - 0.3, t2 - r / 2 - 0.01)
        deck.control += [f"let off_{i} = {DISABLE_SHARE}*on_{i}", f"let high_{i} = 0.8*on_{i}",
                         f"let low_{i} = 0.2*on_{i}"]
        after = t2 - r / 2 - 0.01
        deck.control += [
            f"meas tran z_{i} trig v({net(arc.pin)}) val={vdd / 2:.6g} td={after:.6g}n {trig}=1 "
            f"targ i(vhold) val=$&off_{i} td={after:.6g}n cross=1",
            f"meas tran zs_{i} trig i(vhold) val=$&high_{i} td={after:.6g}n cross=1 "
            f"targ i(vhold) val=$&low_{i} td={after:.6g}n cross=1"]
        deck.prints(f"on_{i}", f"z_{i}", f"zs_{i}")
        names += [f"on_{i}", f"z_{i}", f"zs_{i}"]
    label = f"{cell.name}/{corner}/{arc.name}/" + "".join(f"{pin}{level}" for pin, level in levels.items())
    values = spice.read_values(runner.run(label.replace("/", "_"), deck.text()), names, label)
    for i in range(len(settings.slews)):
        if abs(values[f"on_{i}"]) < DISABLE_LEAST_A:
            raise CharacteriseError(f"{label}: the enabled driver pushes only {values[f'on_{i}']:.3g} A into the "
                                    f"held output, so it does not drive it")
    # the output leaves the level it was driven to: 1 to z is a fall, 0 to z a rise
    edge = "fall" if value else "rise"
    grid = Grid({}, {}, {})
    grid.delay[edge] = [[values[f"z_{i}"] * 1e9] * len(settings.loads) for i in range(len(settings.slews))]
    grid.slew[edge] = [[values[f"zs_{i}"] * 1e9] * len(settings.loads) for i in range(len(settings.slews))]
    return grid


def slowest(grids):
    """Point by point, the grid whose delay is the largest for each edge, with its slew and energy"""
    if not grids:
        raise CharacteriseError("no grid to choose from")
    edges = set(grids[0].delay)
    if any(set(grid.delay) != edges for grid in grids):
        raise CharacteriseError("grids with different edges")
    result = Grid({}, {}, {})
    for edge in edges:
        rows = len(grids[0].delay[edge])
        columns = len(grids[0].delay[edge][0])
        result.delay[edge] = [[0.0] * columns for _ in range(rows)]
        result.slew[edge] = [[0.0] * columns for _ in range(rows)]
        result.energy[edge] = [[0.0] * columns for _ in range(rows)]
        for i in range(rows):
            for j in range(columns):
                worst = max(grids, key=lambda grid: grid.delay[edge][i][j])
                result.delay[edge][i][j] = worst.delay[edge][i][j]
                result.slew[edge][i][j] = worst.slew[edge][i][j]
                result.energy[edge][i][j] = worst.energy[edge][i][j]
    return result


# flip-flop

def clock_pwl(pulses, vdd):
    """CLK as (rise 50 % time, ramp expression, fall 50 % time, ramp expression) pulses from low"""
    points = ["0 0"]
    for rise, rise_ramp, fall, fall_ramp in pulses:
        points += [f"{{{rise:.6g}n-{rise_ramp}/2}} 0", f"{{{rise:.6g}n+{rise_ramp}/2}} {{vdd}}",
                   f"{{{fall:.6g}n-{fall_ramp}/2}} {{vdd}}", f"{{{fall:.6g}n+{fall_ramp}/2}} 0"]
    return "PWL(" + " ".join(points) + ")"


def flop_times(slew, load, settings):
    """Edge times of one clock-to-output point (ns): preset, D up, capture 1, D down, capture 0"""
    r = ramp(slew)
    fast = ramp(FAST_SLEW_NS)
    span = window(slew, load, settings.settle_ns, settings.settle_per_pf)
    # the preset pulse lasts until its output edge has settled at this load, because the leakage
    # current is read over the quiet end of that pulse
    preset = window(FAST_SLEW_NS, load, settings.settle_ns, settings.settle_per_pf)
    times = {"p1": LEAD_NS + fast, "p0": LEAD_NS + fast + max(PRESET_NS, preset)}
    times["d1"] = times["p0"] + 0.5
    times["c1"] = times["d1"] + 0.5 + r / 2
    times["c1f"] = times["c1"] + span
    times["d0"] = times["c1f"] + r / 2 + 0.5
    times["c3"] = times["d0"] + 0.5 + r / 2
    times["c3f"] = times["c3"] + span
    times["stop"] = times["c3f"] + r / 2 + 0.1
    return times, span


def flop_table(runner, corner, cell, subckt_text, arc, settings):
    """Clock to one output: capture 1 then capture 0, each at every slew and load"""
    vdd = spice.corner(corner).vdd
    clock, data = cell.ff["clocked_on"], cell.ff["next_state"]
    fast = ramp(FAST_SLEW_NS)
    times, _ = flop_times(settings.slews[0], settings.loads[0], settings)
    deck = Deck(f"{cell.name} {arc.name}", corner, cell, subckt_text)
    deck.add(f".param r={ramp(settings.slews[0])}n load={settings.loads[0]}p fast={fast}n "
             + " ".join(f"{name}={value}n" for name, value in times.items() if name != "stop"))
    deck.add(f"{source(clock)} {net(clock)} 0 PWL(0 0 {{p1-fast/2}} 0 {{p1+fast/2}} {{vdd}} {{p0-fast/2}} {{vdd}} "
             "{p0+fast/2} 0 {c1-r/2} 0 {c1+r/2} {vdd} {c1f-r/2} {vdd} {c1f+r/2} 0 "
             "{c3-r/2} 0 {c3+r/2} {vdd} {c3f-r/2} {vdd} {c3f+r/2} 0)")
    deck.add(f"{source(data)} {net(data)} 0 PWL(0 0 {{d1-fast/2}} 0 {{d1+fast/2}} {{vdd}} "
             "{d0-fast/2} {vdd} {d0+fast/2} 0)")
    # the other output is left open, as the sign-off measures it
    deck.load(arc.output, "load")
    true_output = cell.functions[arc.output].text.strip() == "IQ"
    edges = {1: "rise" if true_output else "fall", 3: "fall" if true_output else "rise"}
    pin_rising = {1: True, 3: True}

    names, starts, ends = [], {}, {}
    for i, slew in enumerate(settings.slews):
        for j, load in enumerate(settings.loads):
            k = i * len(settings.loads) + j
            times, span = flop_times(slew, load, settings)
            r = ramp(slew)
            deck.alter(r=r * 1e-9, load=load * 1e-12,
                       **{name: value * 1e-9 for name, value in times.items() if name != "stop"})
            deck.tran(times["stop"], largest_step(slew, load, span))
            starts[k] = {1: times["c1"] - r / 2 - 0.01, 3: times["c3"] - r / 2 - 0.01}
            ends[k] = {1: times["c1f"] - r / 2 - 0.01, 3: times["c3f"] - r / 2 - 0.01}
            # the end of the preset pulse is quiet; after CLK falls the sense stage draws tens of
            # microamperes for some hundred picoseconds
            quiet = (times["p0"] - 0.3, times["p0"] - fast / 2 - 0.01)
            names += measure_edges(deck, k, edges, clock, pin_rising, arc.output, starts[k], ends[k], quiet)
    label = f"{cell.name}/{corner}/{arc.name}"
    text = runner.run(label.replace("/", "_"), deck.text())
    values = spice.read_values(text, names, label)
    return to_grid(values, edges, starts, ends, settings, vdd, label)


@dataclass
class Capture:
    stored: float        # true output level at the end, V
    delay: float | None  # clock 50 % to true output 50 %, ns, where it crossed
    other: float | None = None   # clock 50 % to the inverted output's 50 %, ns, where it crossed


@dataclass(frozen=True)
class Scenario:
    preset: int          # level the flop holds before the test
    before: int          # D before the tested edge
    expect: int          # level the clock edge must store
    offset: float | None = None   # tested D edge, ns from the clock's 50 % point; None: no edge
    data_slew: float = FAST_SLEW_NS
    clock_slew: float = FAST_SLEW_NS
    high: float | None = None     # width of the tested clock pulse, ns
    low: float | None = None      # width of a low pulse just before the tested edge, ns


def capture_run(runner, corner, cell, subckt_text, name, scenario, loads=((FF_LOAD, FF_LOAD),)):
    """The flop holds a preset level; D moves; CLK rises at a fixed time. One instance for each pair of
    loads (true output, inverted output) shares CLK and D; returns a Capture of each."""
    vdd = spice.corner(corner).vdd
    clock, data = cell.ff["clocked_on"], cell.ff["next_state"]
    true_pin = next(pin for pin in cell.outputs if cell.functions[pin].text.strip() == "IQ")
    inverted_pin = next((pin for pin in cell.outputs if cell.functions[pin].text.strip() == "IQN"), None)
    fast = ramp(FAST_SLEW_NS)
    r = ramp(scenario.clock_slew)
    preset_rise = LEAD_NS + fast
    preset_fall = preset_rise + PRESET_NS
    t_clock = preset_fall + 3.0 + r + ramp(scenario.data_slew) + max(0.0, -(scenario.offset or 0.0))
    if scenario.low is not None:
        t_clock = max(t_clock, preset_rise + fast + max(scenario.low, 0.0) + r + 0.5)
    high = scenario.high if scenario.high is not None else 1.0 + r
    clock_edges = [Edge(preset_rise, True, FAST_SLEW_NS)]
    if scenario.low is not None:
        # CLK stays high after the preset and falls only for the low pulse
        clock_edges.append(Edge(t_clock - scenario.low, False, scenario.clock_slew))
    else:
        clock_edges.append(Edge(preset_fall, False, FAST_SLEW_NS))
    clock_edges += [Edge(t_clock, True, scenario.clock_slew), Edge(t_clock + high, False, scenario.clock_slew)]
    heaviest = max(max(pair) for pair in loads)
    stop = t_clock + high + r + window(scenario.clock_slew, heaviest) + max(0.0, scenario.offset or 0.0) + 1.0

    deck = Deck(f"{cell.name} capture {name}", corner, cell, subckt_text)
    deck.drive(clock, False, clock_edges)
    d_edges = []
    level = scenario.preset
    if scenario.before != level:
        d_edges.append(Edge(preset_fall + 0.5, bool(scenario.before), FAST_SLEW_NS))
        level = scenario.before
    if scenario.offset is not None:
        d_edges.append(Edge(t_clock + scenario.offset, not level, scenario.data_slew))
    deck.drive(data, bool(scenario.preset), d_edges)
    outputs = {true_pin: "rise" if scenario.expect else "fall"}
    if inverted_pin:
        outputs[inverted_pin] = "fall" if scenario.expect else "rise"
    deck.tran(stop, CAPTURE_STEP_NS)
    for k, pair in enumerate(loads):
        nets = {pin: net(pin) if k == 0 else f"{net(pin)}_{k}" for pin in outputs}
        if k:
            deck.add(f"xdut{k} " + " ".join(nets.get(port, net(port)) for port in cell.ports) + f" {cell.name}")
        for (pin, node), load in zip(nets.items(), pair):
            deck.add(f"cload_{node} {node} 0 {load}p")
        deck.value(f"stored_{k}", nets[true_pin], stop - 0.01)
        deck.prints(f"stored_{k}")
        for number, (pin, edge) in enumerate(outputs.items()):
            deck.control.append(f"meas tran t{number}_{k} when v({nets[pin]})={vdd / 2:.6g} "
                                f"{edge}=1 td={t_clock - r / 2:.6g}n")
            deck.prints(f"t{number}_{k}")
    label = f"{cell.name}/{corner}/{name}"
    text = runner.run(label.replace("/", "_"), deck.text())
    captures = []
    for k in range(len(loads)):
        stored = spice.read_values(text, [f"stored_{k}"], label)[f"stored_{k}"]
        delays = []
        for number in range(len(outputs)):
            found = spice.read_optional(text, f"t{number}_{k}")
            delays.append(found * 1e9 - t_clock if found is not None else None)
        captures.append(Capture(stored, *delays))
    return captures


def captured(capture, scenario, vdd, reference=None, pushout=PUSHOUT, both=False):
    """The edge stored the expected level and its output crossed once, within the pushout of the
    reference capture's delay; with both, the inverted output's delay too"""
    level = capture.stored / vdd
    if scenario.expect and level < 0.9 or not scenario.expect and level > 0.1:
        return False
    pairs = [(capture.delay, reference.delay if reference else None)]
    if both:
        pairs.append((capture.other, reference.other if reference else None))
    for delay, nominal in pairs:
        if delay is None or delay <= 0:
            return False
        if nominal is not None and delay > pushout * nominal:
            return False
    return True


def bisect(passes, good, bad, steps=BISECTION_STEPS):
    """The value between a passing and a failing end after a fixed count of halvings, on the passing side"""
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def bracket(passes, centre, span, direction, where, widenings=WIDENINGS):
    """A passing and a failing value around centre; direction +1 when larger values pass"""
    good, bad = centre + direction * span, centre - direction * span
    for _ in range(widenings):
        good_passes, bad_passes = passes(good), passes(bad)
        if good_passes and not bad_passes:
            return good, bad
        if not good_passes:
            good += direction * span
        if bad_passes:
            bad -= direction * span
        span *= 2
    raise CharacteriseError(f"{where}: no passing and failing pair found around {centre:.4g} ns")


def neighbour(values, i, j):
    if j > 0:
        return values[i][j - 1]
    if i > 0:
        return values[i - 1][j]
    return None


def constraint_table(runner, corner, cell, subckt_text, kind, rising, settings):
    """Setup or hold of D against the rising CLK, for a rising or falling D, over D and CLK slews"""
    vdd = spice.corner(corner).vdd
    slews = settings.constraint_slews
    values = [[None] * len(slews) for _ in slews]
    edge = "rise" if rising else "fall"
    for i, data_slew in enumerate(slews):
        for j, clock_slew in enumerate(slews):
            where = f"{cell.name}/{corner}/{kind}_{edge}/{i}{j}"

            def scenario(offset):
                if kind == "setup":
                    # D moves to the new level before the clock, which must store it
                    return Scenario(preset=0 if rising else 1, before=0 if rising else 1,
                                    expect=1 if rising else 0, offset=-offset,
                                    data_slew=data_slew, clock_slew=clock_slew)
                # D moves away from the stored level after the clock, which must keep it
                return Scenario(preset=1 if rising else 0, before=0 if rising else 1,
                                expect=0 if rising else 1, offset=offset,
                                data_slew=data_slew, clock_slew=clock_slew)

            far = 2.0 + ramp(data_slew) + ramp(clock_slew)
            reference, = capture_run(runner, corner, cell, subckt_text, f"{kind}_{edge}_{i}{j}_nominal",
                                     scenario(far))
            if not captured(reference, scenario(far), vdd):
                raise CharacteriseError(f"{where}: the flop does not store with D {far:.3g} ns away")
            runs = [0]

            def passes(offset):
                runs[0] += 1
                test = scenario(offset)
                result, = capture_run(runner, corner, cell, subckt_text, f"{kind}_{edge}_{i}{j}_{runs[0]}", test)
                return captured(result, test, vdd, reference)

            previous = neighbour(values, i, j)
            if previous is None:
                centre, span = 0.0, 0.25 + (ramp(data_slew) + ramp(clock_slew)) / 2
            else:
                centre, span = previous, NEIGHBOUR_SPAN_NS + abs(ramp(data_slew) - ramp(slews[max(i - 1, 0)])) / 2 \
                    + abs(ramp(clock_slew) - ramp(slews[max(j - 1, 0)])) / 2
            good, bad = bracket(passes, centre, span, +1, where)
            values[i][j] = bisect(passes, good, bad)
    return values


def width_table(runner, corner, cell, subckt_text, phase, settings):
    """Least high or low CLK pulse (50 % to 50 %) after which the flop stores with both outputs within
    PULSE_PUSHOUT of their settled delays, over CLK slews: the larger of the widths for storing 1 and
    for storing 0. A high pulse is judged at each pair of PULSE_LOADS, a low one at the light load."""
    vdd = spice.corner(corner).vdd
    loads = PULSE_LOADS if phase == "high" else ((FF_LOAD, FF_LOAD),)
    widths = []
    for i, clock_slew in enumerate(settings.constraint_slews):
        found = {}
        for stored in (1, 0):
            where = f"{cell.name}/{corner}/width_{phase}_{stored}/{i}"

            def scenario(width, stored=stored):
                pulse = {"high": width} if phase == "high" else {"low": width}
                return Scenario(preset=1 - stored, before=stored, expect=stored, clock_slew=clock_slew, **pulse)

            wide = 2.0 + 2 * ramp(clock_slew)
            name = f"width_{phase}_{stored}_{i}"
            references = capture_run(runner, corner, cell, subckt_text, f"{name}_nominal", scenario(wide), loads)
            if not all(captured(reference, scenario(wide), vdd, both=True) for reference in references):
                raise CharacteriseError(f"{where}: the flop does not store with a {wide:.3g} ns pulse")
            runs = [0]

            def passes(width, scenario=scenario, name=name, references=references):
                runs[0] += 1
                test = scenario(width)
                results = capture_run(runner, corner, cell, subckt_text, f"{name}_{runs[0]}", test, loads)
                return all(captured(result, test, vdd, reference, PULSE_PUSHOUT, both=True)
                           for result, reference in zip(results, references))

            if found:
                centre, span = max(found.values()), NEIGHBOUR_SPAN_NS
            elif widths:
                centre, span = widths[-1], NEIGHBOUR_SPAN_NS + ramp(clock_slew) / 2
            else:
                centre, span = ramp(clock_slew), ramp(clock_slew) / 2 + 0.1
            good, bad = bracket(passes, centre, span, +1, where)
            found[stored] = bisect(passes, good, bad)
        widths.append(max(found.values()))
    return widths


# pins

@dataclass
class PinResult:
    rise_capacitance: float   # pF
    fall_capacitance: float
    rise_energy: float        # pJ from VDD, leakage taken out
    fall_energy: float


def pin_run(runner, corner, cell, subckt_text, pin, state, preset=None):
    """Charge that a pin draws on a rise and a fall (over the swing), and the energy from VDD, with the
    other pins held; outputs carry the least load. A flop is first set to `preset`."""
    vdd = spice.corner(corner).vdd
    r = ramp(PIN_SLEW)
    start = LEAD_NS + 0.3
    deck = Deck(f"{cell.name} pin {pin}", corner, cell, subckt_text)
    if preset is not None:
        clock, data = cell.ff["clocked_on"], cell.ff["next_state"]
        fast = ramp(FAST_SLEW_NS)
        deck.add(f".param fast={fast}n")
        preset_rise = LEAD_NS + fast
        preset_fall = preset_rise + PRESET_NS
        start = preset_fall + 1.0
        pulses = [(preset_rise, "fast", preset_fall, "fast")]
        if pin != clock:
            deck.add(f"{source(clock)} {net(clock)} 0 " + clock_pwl(pulses, vdd))
        if pin != data:
            deck.level(data, preset)
    span = r + 2.0
    t1 = start + r
    t2 = t1 + span
    stop = t2 + span
    if preset is not None and pin == cell.ff["clocked_on"]:
        fast = ramp(FAST_SLEW_NS)
        deck.add(f"{source(pin)} {net(pin)} 0 " + clock_pwl(
            [(LEAD_NS + fast, "fast", LEAD_NS + fast + PRESET_NS, "fast"), (t1, f"{r}n", t2, f"{r}n")], vdd))
    elif preset is not None:
        deck.drive(pin, bool(preset), [Edge(t1, not preset, PIN_SLEW), Edge(t2, bool(preset), PIN_SLEW)])
    else:
        deck.drive(pin, False, [Edge(t1, True, PIN_SLEW), Edge(t2, False, PIN_SLEW)])
    for other, level in state.items():
        deck.level(other, level)
    for output in cell.outputs:
        if output != pin:
            deck.add(f"cload_{output.lower()} {net(output)} 0 {LOADS[0]}p")
    starts = {1: t1 - r / 2 - 0.05, 2: t2 - r / 2 - 0.05}
    ends = {1: starts[2], 2: stop}
    names = []
    deck.tran(stop, span / STEPS)
    for number in (1, 2):
        deck.charge(f"pin{number}", source(pin), starts[number], ends[number])
        deck.charge(f"q{number}", "vvdd", starts[number], ends[number])
        # leakage: the supply's mean current over the quiet stretch before the edge
        deck.current(f"i{number}", "vvdd", starts[number] - 0.3, starts[number] - 0.01)
        names += [f"pin{number}", f"q{number}", f"i{number}"]
    deck.prints(*names)
    label = f"{cell.name}/{corner}/pin_{pin}_" + "".join(f"{other}{level}" for other, level in state.items())
    values = spice.read_values(runner.run(label.replace("/", "_"), deck.text()), names, label)
    energies = {}
    for number in (1, 2):
        length = (ends[number] - starts[number]) * 1e-9
        energies[number] = -vdd * (values[f"q{number}"] - values[f"i{number}"] * length) * 1e12
    first_rises = preset is None or not preset or pin == cell.ff["clocked_on"]
    rise, fall = (1, 2) if first_rises else (2, 1)
    return PinResult(abs(values[f"pin{rise}"]) / vdd * 1e12, abs(values[f"pin{fall}"]) / vdd * 1e12,
                     energies[rise], energies[fall])


# leakage

def power_expression(vdd, pins):
    """Static power from every source: the supply and each input source"""
    terms = [f"{vdd}*i(vvdd)"] + [f"v({net(pin)})*i({source(pin)})" for pin in pins]
    return "-(" + " + ".join(terms) + ")"


def leakage_logic(runner, corner, cell, subckt_text, states):
    """Operating point of each input vector; outputs left open, so a disabled output floats. pW"""
    vdd = spice.corner(corner).vdd
    deck = Deck(f"{cell.name} leakage", corner, cell, subckt_text)
    params = " ".join(f"level_{pin.lower()}=0" for pin in cell.inputs)
    deck.add(f".param {params}")
    for pin in cell.inputs:
        deck.param_level(pin, f"level_{pin.lower()}")
    names = []
    for k, state in enumerate(states):
        deck.alter(**{f"level_{pin.lower()}": vdd * state[pin] for pin in cell.inputs})
        deck.control.append("op")
        deck.control.append(f"let p_{k} = {power_expression(vdd, cell.inputs)}")
        deck.prints(f"p_{k}")
        names.append(f"p_{k}")
    label = f"{cell.name}/{corner}/leakage"
    values = spice.read_values(runner.run(label.replace("/", "_"), deck.text()), names, label)
    return [values[name] * 1e12 for name in names]


def subckt_nodes(subckt_text, ports):
    nodes = []
    for line in subckt_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0] in "Xx":
            candidates = fields[1:5]
        elif fields[0][0] in "CcRr":
            candidates = fields[1:3]
        else:
            continue
        for node in candidates:
            if node not in ports and node not in nodes and node != "0":
                nodes.append(node)
    return nodes


def state_nodes(runner, corner, cell, subckt_text, state, label):
    """Every node voltage of a flop state set by a clocking transient: one CLK pulse stores IQ, then
    CLK and D take the state's levels. Returns node names (as .nodeset takes them) and volts."""
    vdd = spice.corner(corner).vdd
    clock, data = cell.ff["clocked_on"], cell.ff["next_state"]
    stored = state["IQ"]
    fast = ramp(FAST_SLEW_NS)
    preset_rise = LEAD_NS + fast
    preset_fall = preset_rise + PRESET_NS
    settle = preset_fall + 1.0
    stop = settle + 3.0
    nodes = subckt_nodes(subckt_text, cell.ports)
    deck = Deck(f"{cell.name} state", corner, cell, subckt_text)
    deck.add(f".param fast={fast}n")
    # with CLK high the preset edge stores the state and CLK stays high while D moves
    pulses = [(preset_rise, "fast", stop + 10 if state[clock] else preset_fall, "fast")]
    deck.add(f"{source(clock)} {net(clock)} 0 " + clock_pwl(pulses, vdd))
    d_edges = [Edge(settle, bool(state[data]), FAST_SLEW_NS)] if state[data] != stored else []
    deck.drive(data, bool(stored), d_edges)
    deck.tran(stop, 0.01)
    names = []
    all_nodes = [f"xdut.{node}" for node in nodes] + [net(pin) for pin in cell.outputs]
    for k, node in enumerate(all_nodes):
        deck.value(f"n_{k}", node, stop - 0.01)
        names.append(f"n_{k}")
    deck.prints(*names)
    values = spice.read_values(runner.run(label.replace("/", "_") + "_set", deck.text()), names, label)
    return all_nodes, [values[name] for name in names]


def leakage_flop(runner, corner, cell, subckt_text, state):
    """A flop state set by a clocking transient, then solved as an operating point from its node
    voltages; refused unless Q and QN sit at the state's rails. pW"""
    vdd = spice.corner(corner).vdd
    stored = state["IQ"]
    label = f"{cell.name}/{corner}/leakage_" + "".join(f"{key}{value}" for key, value in state.items())
    all_nodes, volts = state_nodes(runner, corner, cell, subckt_text, state, label)

    # solve the operating point from there
    deck = Deck(f"{cell.name} state point", corner, cell, subckt_text)
    for pin in cell.inputs:
        deck.level(pin, state[pin])
    deck.add(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in zip(all_nodes, volts)))
    deck.control.append("op")
    deck.control.append(f"let power = {power_expression(vdd, cell.inputs)}")
    outputs = {pin: f"out_{pin.lower()}" for pin in cell.outputs}
    for pin, name in outputs.items():
        deck.control.append(f"let {name} = v({net(pin)})")
    deck.prints("power", *outputs.values())
    result = spice.read_values(runner.run(label.replace("/", "_") + "_point", deck.text()),
                               ["power", *outputs.values()], label)
    for pin, name in outputs.items():
        level = stored if cell.functions[pin].text.strip() == "IQ" else 1 - stored
        if abs(result[name] - level * vdd) > 0.1 * vdd:
            raise CharacteriseError(f"{label}: {pin} sits at {result[name]:.3f} V in the operating point, "
                                    f"not within 10 % of {level * vdd:.2f} V")
    return result["power"] * 1e12

