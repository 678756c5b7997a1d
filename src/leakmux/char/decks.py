"""ngspice decks of the characteriser"""

import math
from dataclasses import dataclass

from leakmux import spice

# delay at 50 %, slew from 20 % to 80 % of the swing, as the kit's Liberty states
DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80

# largest time step of a table point: the least of its window over STEPS, its output edge over
# EDGE_STEPS and its input ramp over RAMP_STEPS. The output's 20-80 % time is not known before the
# run, so it is taken as EDGE_NS + EDGE_NS_PER_PF * load, below every output of the library at tt.
STEPS = 800
EDGE_NS = 0.018
EDGE_NS_PER_PF = 3.0
EDGE_STEPS = 20
RAMP_STEPS = 20
LEAD_NS = 0.2
# settling after an input ramp ends: fixed part and part per pF of load
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 16.0
# the flip-flop's preset clock pulse and the slew of its D input outside the constraint tables
FAST_SLEW_NS = 0.0966
PRESET_NS = 1.5


def ramp(slew):
    """Full-swing duration of a straight ramp with the given 20 % to 80 % slew"""
    return slew / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)


def window(slew, load, settle_ns=SETTLE_NS, settle_per_pf=SETTLE_NS_PER_PF):
    """Time one edge takes in a deck: its ramp and the output's settling at the load"""
    return ramp(slew) + settle_ns + settle_per_pf * load


def largest_step(slew, load, span):
    """Largest time step of a table point (ns), which must resolve the output edge and the input ramp
    as well as the window"""
    edge = EDGE_NS + EDGE_NS_PER_PF * load
    return min(span / STEPS, edge / EDGE_STEPS, max(ramp(slew), EDGE_NS) / RAMP_STEPS)


@dataclass
class Edge:
    time: float          # 50 % point, ns
    rising: bool
    slew: float          # ns, 20 % to 80 %


def pwl(initial, edges, vdd):
    """Straight ramps of the given slews through each 50 % time, in the order given. Where two ramps
    overlap, the pulse between them is cut to a triangle at their crossing, and one too short to show
    is dropped."""
    level = bool(initial)
    segments = []
    for edge in edges:
        if edge.rising == level:
            raise ValueError(f"edge at {edge.time} ns does not change the level")
        half = ramp(edge.slew) / 2
        low, high = (0.0, vdd) if edge.rising else (vdd, 0.0)
        segments.append([edge.time - half, low, edge.time + half, high])
        level = edge.rising
    points = [(0.0, vdd if initial else 0.0)]
    index = 0
    while index < len(segments):
        start, v0, end, v1 = segments[index]
        if index + 1 < len(segments) and segments[index + 1][0] < end:
            # the next ramp starts before this one ends: meet at the crossing of the two lines
            next_start, w0, next_end, w1 = segments[index + 1]
            slope = (v1 - v0) / (end - start)
            next_slope = (w1 - w0) / (next_end - next_start)
            cross = (w0 - v0 + slope * start - next_slope * next_start) / (slope - next_slope)
            if start <= points[-1][0]:
                raise ValueError(f"edge at {(start + end) / 2} ns overlaps the one before")
            if cross > start and cross < next_end:
                volts = v0 + slope * (cross - start)
                points += [(start, v0), (cross, volts), (next_end, w1)]
            index += 2
            continue
        if start <= points[-1][0]:
            raise ValueError(f"edge at {(start + end) / 2} ns overlaps the one before")
        points += [(start, v0), (end, v1)]
        index += 1
    return "PWL(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def source(pin):
    return f"vin_{pin.lower()}"


def net(pin):
    return pin.lower()


class Deck:
    """A deck around one cell instance: supplies, one source a driven pin, capacitors on outputs"""

    def __init__(self, title, corner, cell, subckt_text):
        self.corner = spice.corner(corner) if isinstance(corner, str) else corner
        self.cell = cell
        self.vdd = self.corner.vdd
        self.lines = [f"* {title}"] + spice.model_lines(self.corner.name) + [
            f".temp {self.corner.temp}",
            f".param vdd={self.vdd}",
            # gear: trapezoidal integration rings in the supply current
            ".options reltol=1e-4 method=gear",
            subckt_text.rstrip(),
            "xdut " + " ".join(net(port) for port in cell.ports) + f" {cell.name}",
            "vvdd vdd 0 {vdd}",
            "vvss vss 0 0",
        ]
        self.control = []
        self.driven = []

    def level(self, pin, level):
        self.lines.append(f"{source(pin)} {net(pin)} 0 {self.vdd if level else 0}")
        self.driven.append(pin)

    def drive(self, pin, initial, edges):
        self.lines.append(f"{source(pin)} {net(pin)} 0 {pwl(initial, edges, self.vdd)}")
        self.driven.append(pin)

    def drive_ramp(self, pin, initial, times, ramp_param="r"):
        """A pin that toggles at each 50 % time (parameter names), every ramp as long as the parameter"""
        low, high = "0", "{vdd}"
        level = initial
        points = [f"0 {high if level else low}"]
        for time in times:
            points.append(f"{{{time}-{ramp_param}/2}} {high if level else low}")
            level = not level
            points.append(f"{{{time}+{ramp_param}/2}} {high if level else low}")
        self.lines.append(f"{source(pin)} {net(pin)} 0 PWL(" + " ".join(points) + ")")
        self.driven.append(pin)

    def param_level(self, pin, param):
        self.lines.append(f"{source(pin)} {net(pin)} 0 {{{param}}}")
        self.driven.append(pin)

    def load(self, pin, capacitance):
        self.lines.append(f"cload_{pin.lower()} {net(pin)} 0 {{{capacitance}}}")

    def add(self, *lines):
        self.lines += lines

    def text(self):
        return "\n".join(self.lines + [".control"] + self.control + [".endc", ".end"]) + "\n"

    # measures, each printed as 'name = value'

    def volts(self, pct):
        return self.vdd * pct / 100

    def delay(self, name, pin, pin_rising, output, output_rising, after):
        trig = "rise" if pin_rising else "fall"
        targ = "rise" if output_rising else "fall"
        middle = self.volts(DELAY_PCT)
        self.control.append(f"meas tran {name} trig v({net(pin)}) val={middle:.6g} td={after:.6g}n {trig}=1 "
                            f"targ v({net(output)}) val={middle:.6g} td={after:.6g}n {targ}=1")

    def slew(self, name, output, rising, after):
        low, high = self.volts(SLEW_LOW_PCT), self.volts(SLEW_HIGH_PCT)
        if rising:
            self.control.append(f"meas tran {name} trig v({net(output)}) val={low:.6g} td={after:.6g}n rise=1 "
                                f"targ v({net(output)}) val={high:.6g} td={after:.6g}n rise=1")
        else:
            self.control.append(f"meas tran {name} trig v({net(output)}) val={high:.6g} td={after:.6g}n fall=1 "
                                f"targ v({net(output)}) val={low:.6g} td={after:.6g}n fall=1")

    def charge(self, name, source_name, start, end):
        self.control.append(f"meas tran {name} integ i({source_name}) from={start:.6g}n to={end:.6g}n")

    def current(self, name, source_name, start, end):
        self.control.append(f"meas tran {name} avg i({source_name}) from={start:.6g}n to={end:.6g}n")

    def value(self, name, node, at):
        self.control.append(f"meas tran {name} find v({node}) at={at:.6g}n")

    def tran(self, stop, step):
        # a stop time that is no whole count of steps can end in 'timestep too small'
        step = float(f"{step:.4g}")
        stop = math.ceil(stop / step - 1e-6) * step
        self.control.append(f"tran {step / 10:.4g}n {stop:.8g}n 0 {step:.4g}n")

    def alter(self, **values):
        for key, value in values.items():
            self.control.append(f"alterparam {key}={value:.6g}")
        self.control.append("reset")

    def prints(self, *names):
        self.control += [f"print {name}" for name in names]
