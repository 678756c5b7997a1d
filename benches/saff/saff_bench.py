"""lm_saff_1 schematic bench"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

import liberty  # noqa: E402
from leakmux.netlist import NetlistError, read_cdl  # noqa: E402

KIT = "ihp-sg13g2"
CELL = "lm_saff_1"
KIT_FLOP = "sg13g2_dfrbp_1"
KIT_INVERTER = "sg13g2_inv_1"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": Corner("ss", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"),
}

# figures and limits
LOAD = 8e-15
BUDGET = 0.3                    # ns, clock-to-Q plus setup at ss
DRIVE_LOADS = (0.108, 0.3)      # pF, the last two load points of the kit's delay index
DRIVE_TOLERANCE = 0.10
PUSHOUT = 1.10                  # a capture fails when its clock-to-Q grows by more than 10 %
RAIL = 0.10                     # a level counts within 10 % of VDD of its rail
STEPS = 10                      # bisection halvings
SETUP_BRACKET = (0.6, -0.4)     # ns, D before CLK: passing end, failing end
HOLD_BRACKET = (0.6, -0.6)      # ns, D after CLK: passing end, failing end
CHECKS = (0.015, 0.04, 0.1, 0.25)   # ns beyond a bisection result, each run once
ROUNDS = 3

# generator limits on every device
LENGTH = 0.13
GRID = 0.005
FINGER_MIN = 0.30
FINGER_MAX = {"N": 0.85, "P": 1.12}

# input edges: a ramp of the kit's second index slew into a kit inverter
INDEX_SLEW = 0.0966             # ns, 20 to 80 %
SLEW_SPAN = 0.6                 # the 20 to 80 % part of a linear ramp

# timeline of a capture run, ns
PRIME = 1.0
HIGH = 1.0
EDGE = 2.0
FIRST_EDGE = 0.5
FIRST_HIGH = 0.5
DRIVE_HIGH = 3.0
STEP = 0.01
SETTLED_SETUP = 1.5
HOLD_DURATION = 2000.0
HOLD_STEP = 2.0
STANDBY_STOP = 6.0
STANDBY_PROBE = 0.001


class BenchError(RuntimeError):
    pass


# kit files

def kit_paths(pdk_root=None, kit=KIT):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    base = Path(root) / kit
    paths = {
        "models": base / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
        "spiceinit": base / "libs.tech" / "ngspice" / ".spiceinit",
        "kit_cells": base / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
        "liberty": base / "libs.ref" / "sg13g2_stdcell" / "lib",
    }
    for name, path in paths.items():
        if not path.exists():
            raise BenchError(f"kit file missing: {path} ({name})")
    return paths


def osdi_lines(spiceinit, pdk_root, kit=KIT):
    """The kit's own osdi lines with its variables expanded, each file checked"""
    lines = []
    for raw in Path(spiceinit).read_text().splitlines():
        text = raw.strip()
        if not text.lower().startswith("osdi"):
            continue
        path = text.split(None, 1)[1].strip().strip("'\"")
        path = path.replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", kit)
        if not Path(path).is_file():
            raise BenchError(f"OSDI model missing: {path} (named in {spiceinit})")
        lines.append(f"osdi '{path}'")
    if not any("psp103" in line for line in lines):
        raise BenchError(f"{spiceinit} loads no PSP model")
    return lines


def check_models(models, corners):
    text = Path(models).read_text().lower()
    for corner in corners:
        if not re.search(rf"^\s*\.lib\s+{corner.section}\b", text, re.M):
            raise BenchError(f"{models} has no section {corner.section}")


# schematic

def check_limits(cell):
    problems = []
    for device in cell.devices:
        finger = device.width / device.fingers
        if abs(device.length - LENGTH) > 1e-6:
            problems.append(f"{device.name} l={device.length} (the generator draws {LENGTH})")
        if abs(finger / GRID - round(finger / GRID)) > 1e-6:
            problems.append(f"{device.name} finger width {finger:.4f} off the {GRID} um grid")
        if finger < FINGER_MIN - 1e-9:
            problems.append(f"{device.name} finger width {finger:.3f} below {FINGER_MIN}")
        if finger > FINGER_MAX[device.kind] + 1e-9:
            problems.append(f"{device.name} finger width {finger:.3f} above {FINGER_MAX[device.kind]}")
    if problems:
        raise BenchError(f"{cell.path}: outside the generator limits: " + "; ".join(problems))


def spice_subckt(cell):
    """The CDL as an ngspice subcircuit; the kit's devices are subcircuits, so each M becomes X"""
    models = {"N": "sg13_lv_nmos", "P": "sg13_lv_pmos"}
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{models[device.kind]} w={device.width:g}u l={device.length:g}u ng={device.fingers} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def inner_nets(cell):
    ports = set(cell.ports)
    return sorted({net for device in cell.devices for net in (device.drain, device.gate, device.source)} - ports)


def kit_subckt_nets(path, name):
    """Ports and inner nets of one subcircuit of the kit's netlist"""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{path}: no subcircuit {name}")
    ports = match.group(1).split()
    nets = set()
    for line in match.group(2).splitlines():
        fields = line.split()
        if fields and fields[0][0].upper() == "X":
            nets.update(fields[1:4])
    return ports, sorted(nets - set(ports))


# ngspice runs

def read_measures(text, names, where, errors=""):
    """Every named measure from ngspice output; a missing, repeated or unreadable one fails"""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", line, re.I)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BenchError(f"{where}: measure {name} printed twice; the output is garbled")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{where}: measure {name} has the unreadable value {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: measure {name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        said = [line.strip() for line in (text + "\n" + errors).splitlines() if line.strip().startswith("Error")]
        raise BenchError(f"{where}: measure failed or missing: {', '.join(missing)}"
                         + (f"\nngspice said: {said[0]}" if said else ""))
    return found


class Runner:
    def __init__(self, folder, spiceinit):
        self.folder = Path(folder)
        self.spiceinit = spiceinit
        self.count = 0
        self.cpu = 0.0
        self.lock = threading.Lock()

    def run(self, name, template, values, measures):
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        deck = Template((HERE / template).read_text()).substitute(values)
        (folder / "deck.cir").write_text(deck)

        # wait for this child alone, so that its CPU time is its own
        with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.count += 1
            self.cpu += usage.ru_utime + usage.ru_stime
        stdout = (folder / "ngspice.out").read_text()
        stderr = (folder / "ngspice.err").read_text()
        if process.returncode != 0:
            tail = "\n".join((stdout + stderr).strip().splitlines()[-5:])
            raise BenchError(f"{folder}: ngspice exit {process.returncode}\n{tail}")
        return read_measures(stdout, [name.lower() for name in measures], folder, stderr)


# stimulus

def pwl(initial, edges, vdd, full, invert=False):
    """Piecewise-linear levels: (50 % time in ns, level) edges, each a linear ramp of the full duration"""
    def volts(level):
        return vdd * ((1 - level) if invert else level)

    points = [(0.0, volts(initial))]
    level = initial
    for when, new in edges:
        if new == level:
            continue
        points.append((when - full / 2, volts(level)))
        points.append((when + full / 2, volts(new)))
        level = new
    for (first, _), (second, _) in zip(points, points[1:]):
        if second < first - 1e-9:
            raise BenchError(f"stimulus edges overlap near {second:.3f} ns")
    return " ".join(f"{time_ns:.4f}n {level:.4f}" for time_ns, level in points)


def sources(edges, corner, ramp):
    """CLK and D sources, each through a kit inverter unless ramps drive the pins"""
    clk_edges, d_initial, d_edges = edges
    vdd = corner.vdd
    if ramp:
        full = ramp / SLEW_SPAN
        return (f"vclk clk 0 pwl({pwl(0, clk_edges, vdd, full)})\n"
                f"vd d 0 pwl({pwl(d_initial, d_edges, vdd, full)})")
    full = INDEX_SLEW / SLEW_SPAN
    return (f"vclk_in clk_in 0 pwl({pwl(0, clk_edges, vdd, full, invert=True)})\n"
            f"xclk clk clk_in vdrive vss {KIT_INVERTER}\n"
            f"vd_in d_in 0 pwl({pwl(d_initial, d_edges, vdd, full, invert=True)})\n"
            f"xd d d_in vdrive vss {KIT_INVERTER}")


def clock_edges(edge, high, idle=None):
    """The measured edge, after a DC start with CLK low or, given idle, after a first edge and a low phase"""
    first = [] if idle is None else [(edge - idle - FIRST_HIGH, 1), (edge - idle, 0)]
    return first + [(edge, 1), (edge + high, 0)]


def stored(level, vdd):
    """Initial conditions that start the latch and the outputs in a state; the rest of the cell starts
    at its DC point. Node sets alone let the solver settle the latch the other way on some sizings."""
    high, low = vdd * level, vdd * (1 - level)
    return f".ic v(xdut.q_latch)={high} v(xdut.qn_latch)={low} v(q)={high} v(qn)={low}"


def direction(level):
    return "rise" if level else "fall"


# capture runs

def judge(values, vdd, captured, reference=None):
    """Whether a run captured its value: Q and QN past 50 % by the deadline and at their rails at the end"""
    margin = RAIL * vdd
    if abs(values["q_before"] - vdd * (1 - captured)) > margin or abs(values["qn_before"] - vdd * captured) > margin:
        raise BenchError(f"the flip-flop did not start with {1 - captured} stored: "
                         f"Q {values['q_before']:.3f} V, QN {values['qn_before']:.3f} V")
    ends = (abs(values["q_end"] - vdd * captured) <= margin and abs(values["qn_end"] - vdd * (1 - captured)) <= margin)
    if reference is None:
        return ends
    half = vdd / 2
    due = (values["q_due"] >= half) if captured else (values["q_due"] <= half)
    due_n = (values["qn_due"] <= half) if captured else (values["qn_due"] >= half)
    return ends and due and due_n


def capture_measures(vdd, level, edge=EDGE, high=HIGH, reference=None, hold=False):
    """Measures of a run that captures level at the edge from the opposite stored state"""
    half, anchor = vdd / 2, edge - 0.5
    end = edge + high + 0.9
    lines = [
        f".measure tran q_before find v(q) at={edge - 0.3:.4f}n",
        f".measure tran qn_before find v(qn) at={edge - 0.3:.4f}n",
        f".measure tran q_end find v(q) at={end:.4f}n",
        f".measure tran qn_end find v(qn) at={end:.4f}n",
    ]
    names = ["q_before", "qn_before", "q_end", "qn_end"]
    if reference is None:
        low, high_level = (0.2, 0.8) if level else (0.8, 0.2)
        lines += [
            f".measure tran tclk when v(clk)={half} rise=1 td={anchor}n",
            f".measure tran tq trig v(clk) val={half} rise=1 td={anchor}n "
            f"targ v(q) val={half} {direction(level)}=1 td={anchor}n",
            f".measure tran tqn trig v(clk) val={half} rise=1 td={anchor}n "
            f"targ v(qn) val={half} {direction(1 - level)}=1 td={anchor}n",
            f".measure tran clk_slew trig v(clk) val={0.2 * vdd} rise=1 td={anchor}n "
            f"targ v(clk) val={0.8 * vdd} rise=1 td={anchor}n",
            f".measure tran d_slew trig v(d) val={low * vdd} {direction(level)}=1 "
            f"targ v(d) val={high_level * vdd} {direction(level)}=1",
        ]
        return "\n".join(lines), names + ["tclk", "tq", "tqn", "clk_slew", "d_slew"]
    clock, delay_q, delay_qn = reference
    lines += [
        f".measure tran q_due find v(q) at={clock + PUSHOUT * delay_q:.6e}",
        f".measure tran qn_due find v(qn) at={clock + PUSHOUT * delay_qn:.6e}",
    ]
    if hold:
        lines.append(f".measure tran offset trig v(clk) val={half} rise=1 td={anchor}n "
                     f"targ v(d) val={half} {direction(1 - level)}=1 td={edge - 1.0}n")
    else:
        lines.append(f".measure tran offset trig v(d) val={half} {direction(level)}=1 "
                     f"targ v(clk) val={half} rise=1 td={anchor}n")
    return "\n".join(lines), names + ["q_due", "qn_due", "offset"]


class Bench:
    def __init__(self, corner, runner, paths, cell_path, ramp=None, idle=None):
        self.corner = corner
        self.runner = runner
        self.paths = paths
        self.cell_path = cell_path
        self.ramp = ramp
        self.idle = idle
        self.edge = EDGE if idle is None else FIRST_EDGE + FIRST_HIGH + idle

    def values(self, stimulus, measures, load=LOAD, stop=None, step=STEP, initial=""):
        stop = self.edge + HIGH + 1.0 if stop is None else stop
        return {
            "models": self.paths["models"], "section": self.corner.section, "cell": self.cell_path,
            "kit_cells": self.paths["kit_cells"], "temp": self.corner.temp, "vdd": self.corner.vdd,
            "stimulus": stimulus, "load": f"{load:.6e}", "step": f"{step}n", "stop": f"{stop}n",
            "measures": measures, "initial": initial,
        }

    def reference(self, level, load=LOAD, high=HIGH, name=None):
        """Capture level with D changed well before the edge, after a long stop with CLK low"""
        edge = self.edge
        edges = (clock_edges(edge, high, self.idle), 1 - level, [(edge - SETTLED_SETUP, level)])
        measures, names = capture_measures(self.corner.vdd, level, edge, high)
        values = self.runner.run(name or f"capture_{level}", "capture.cir.in",
                                 self.values(sources(edges, self.corner, self.ramp), measures, load=load,
                                             stop=edge + high + 1.0, initial=stored(1 - level, self.corner.vdd)),
                                 names)
        if not judge(values, self.corner.vdd, level):
            raise BenchError(f"{self.corner.name}: the flip-flop did not capture {level} with D settled "
                             f"(Q {values['q_end']:.3f} V, QN {values['qn_end']:.3f} V)")
        return values

    def constraint(self, kind, edge, reference, offset, name):
        """One setup or hold run for a D edge: whether the capture passes, and its measures

        Setup moves the D edge towards the clock and captures its new level. Hold moves it
        away after the clock, so the level before it must be captured."""
        level = edge if kind == "setup" else 1 - edge
        edge = self.edge
        if kind == "setup":
            d_edges = [(edge - offset, level)]
        else:
            d_edges = [(edge - SETTLED_SETUP, level), (edge + offset, 1 - level)]
        edges = (clock_edges(edge, HIGH, self.idle), 1 - level, d_edges)
        measures, names = capture_measures(self.corner.vdd, level, edge, reference=reference, hold=kind == "hold")
        values = self.runner.run(name, "capture.cir.in",
                                 self.values(sources(edges, self.corner, self.ramp), measures,
                                             initial=stored(1 - level, self.corner.vdd)), names)
        return judge(values, self.corner.vdd, level, reference), values

    def static_hold(self):
        """Store 1 and 0, each held for a long time with CLK high and then low, D opposite"""
        vdd = self.corner.vdd
        long = HOLD_DURATION
        clk_edges = [(PRIME, 1), (long, 0), (2 * long, 1), (3 * long, 0)]
        d_edges = [(PRIME + 1.0, 0), (2 * long + 1.0, 1)]
        checks = {"held_1_high": long - 1, "held_1_low": 2 * long - 1,
                  "held_0_high": 3 * long - 1, "held_0_low": 4 * long - 1}
        lines = []
        for name, when in checks.items():
            lines.append(f".measure tran {name}_q find v(q) at={when}n")
            lines.append(f".measure tran {name}_qn find v(qn) at={when}n")
        names = [f"{name}_{pin}" for name in checks for pin in ("q", "qn")]
        values = self.runner.run("static_hold", "capture.cir.in",
                                 self.values(sources((clk_edges, 1, d_edges), self.corner, self.ramp),
                                             "\n".join(lines), stop=4 * long, step=HOLD_STEP), names)
        for name in checks:
            level = 1 if "_1_" in name else 0
            q, qn = values[f"{name}_q"], values[f"{name}_qn"]
            if abs(q - vdd * level) > RAIL * vdd or abs(qn - vdd * (1 - level)) > RAIL * vdd:
                raise BenchError(f"{self.corner.name}: state {level} lost ({name}): Q {q:.3f} V, QN {qn:.3f} V")
        return values

    def drive(self):
        """Rise-delay slope of Q and QN against load, ns/pF"""
        delays = {}
        for load in DRIVE_LOADS:
            for level in (1, 0):
                values = self.reference(level, load=load * 1e-12, high=DRIVE_HIGH,
                                        name=f"drive_{level}_{int(round(load * 1000))}f")
                delays[(level, load)] = values["tq" if level else "tqn"] * 1e9
        span = DRIVE_LOADS[1] - DRIVE_LOADS[0]
        return {"q": (delays[(1, DRIVE_LOADS[1])] - delays[(1, DRIVE_LOADS[0])]) / span,
                "qn": (delays[(0, DRIVE_LOADS[1])] - delays[(0, DRIVE_LOADS[0])]) / span}


def bisect(passes, good, bad, steps, ends_known=False):
    """Halve the interval between a passing and a failing end a fixed number of times; either may be larger"""
    if not ends_known:
        if not passes(good):
            raise BenchError(f"the passing end {good} of the bracket fails")
        if passes(bad):
            raise BenchError(f"the failing end {bad} of the bracket passes")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, bad


def monotonic_search(passes, good_end, bad_end, steps, checks=CHECKS, rounds=ROUNDS):
    """Bisect, then try fixed points on the passing side of the result; a failure there becomes
    the new failing end, because a capture can slow down and fail again further from the edge"""
    toward = 1 if good_end > bad_end else -1
    known = False
    for _ in range(rounds):
        good, bad = bisect(passes, good_end, bad_end, steps, known)
        points = [good + toward * check for check in checks if toward * (good_end - good - toward * check) > 0]
        failed = next((point for point in points if not passes(point)), None)
        if failed is None:
            return good, bad
        bad_end, known = failed, True
    raise BenchError(f"pass and fail still alternate after {rounds} rounds, last failing at {failed:.4f} ns")


def constraint_search(bench, kind, edge, reference, steps=STEPS):
    """Smallest passing setup or hold offset at the sources, and its run's value at the pins (ns)"""
    runs = {}

    def passes(offset):
        name = f"{kind}_{direction(edge)}/step_{len(runs):02d}"
        ok, values = bench.constraint(kind, edge, reference, offset, name)
        runs[offset] = values
        return ok

    good, bad = monotonic_search(passes, *(SETUP_BRACKET if kind == "setup" else HOLD_BRACKET), steps)
    return {"value": runs[good]["offset"] * 1e9, "source_offset": good, "resolution": abs(good - bad),
            "runs": len(runs)}


# standby

STATES = [(clk, d, q) for clk in (0, 1) for d in (0, 1) for q in (0, 1)]


def standby_circuit(corner, kit_ports, held):
    """One lm_saff_1 and one kit flip-flop per state, each on its own supply and inputs, which
    either clock the state in from a DC start or hold it at DC"""
    vdd = corner.vdd
    full = INDEX_SLEW / SLEW_SPAN
    lines = []
    for index, (clk, d, q) in enumerate(STATES):
        if held:
            clock, data = f"{vdd * clk}", f"{vdd * d}"
        else:
            clock = f"pwl({pwl(0, [(PRIME, 1)] + ([] if clk else [(PRIME + HIGH, 0)]), vdd, full)})"
            data = f"pwl({pwl(q, [(PRIME + 2.0, d)], vdd, full)})"
        for tag in ("s", "k"):
            prefix = f"{tag}{index}"
            lines.append(f"vdd_{prefix} vdd_{prefix} 0 {vdd}")
            lines.append(f"vclk_{prefix} clk_{prefix} 0 {clock}")
            lines.append(f"vd_{prefix} d_{prefix} 0 {data}")
        lines.append(f"xs{index} clk_s{index} d_s{index} q_s{index} qn_s{index} vdd_s{index} vss {CELL}")
        lines.append(f"vrb_k{index} rb_k{index} 0 {vdd}")
        pins = {"Q": f"q_k{index}", "Q_N": f"qn_k{index}", "CLK": f"clk_k{index}", "D": f"d_k{index}",
                "RESET_B": f"rb_k{index}", "VDD": f"vdd_k{index}", "VSS": "vss"}
        lines.append(f"xk{index} {' '.join(pins[port] for port in kit_ports)} {KIT_FLOP}")
    return "\n".join(lines)


def standby_nets(dut_nets, kit_nets):
    nets = []
    for index in range(len(STATES)):
        nets += [f"q_s{index}", f"qn_s{index}"] + [f"xs{index}.{net}" for net in dut_nets]
        nets += [f"q_k{index}", f"qn_k{index}"] + [f"xk{index}.{net}" for net in kit_nets]
    return nets


def measure_name(net):
    return "v_" + re.sub(r"[^a-z0-9]", "_", net.lower())


def standby(bench, dut_nets, kit_ports, kit_nets):
    """Settle each state by a transient, then solve the held state from its node voltages

    An operating point without node sets leaves the output latch near VDD/2, and a current
    read soon after the transient is still far from the settled one."""
    corner, runner = bench.corner, bench.runner
    vdd = corner.vdd
    nets = standby_nets(dut_nets, kit_nets)
    base = {"models": bench.paths["models"], "section": corner.section, "cell": bench.cell_path,
            "kit_cells": bench.paths["kit_cells"], "temp": corner.temp}

    # settle
    stop = STANDBY_STOP
    measures = [f".measure tran {measure_name(net)} find v({net}) at={stop - 0.01}n" for net in nets]
    settled = runner.run("standby_settle", "standby.cir.in", dict(
        base, instances=standby_circuit(corner, kit_ports, held=False), nodesets="",
        step=f"{STEP}n", stop=f"{stop}n", measures="\n".join(measures)), [measure_name(net) for net in nets])

    # hold at DC from the settled voltages
    nodesets = "\n".join(f".nodeset v({net})={settled[measure_name(net)]:.6g}" for net in nets)
    probe = STANDBY_PROBE
    measures, names = [], []
    for index in range(len(STATES)):
        for tag in ("s", "k"):
            prefix = f"{tag}{index}"
            for source in [f"vdd_{prefix}", f"vclk_{prefix}", f"vd_{prefix}"] + ([f"vrb_{prefix}"] if tag == "k" else []):
                measures.append(f".measure tran i_{source} find i({source}) at={probe}n")
                names.append(f"i_{source}")
            for pin in ("q", "qn"):
                measures.append(f".measure tran {pin}_{prefix} find v({pin}_{prefix}) at={probe}n")
                names.append(f"{pin}_{prefix}")
    held = runner.run("standby_hold", "standby.cir.in", dict(
        base, instances=standby_circuit(corner, kit_ports, held=True), nodesets=nodesets,
        step=f"{probe}n", stop=f"{2 * probe}n", measures="\n".join(measures)), names)

    results = []
    for index, (clk, d, q) in enumerate(STATES):
        row = {"clk": clk, "d": d, "q": q}
        for tag, label in (("s", "cell"), ("k", "kit")):
            prefix = f"{tag}{index}"
            for pin, level in (("q", q), ("qn", 1 - q)):
                volts = held[f"{pin}_{prefix}"]
                if abs(volts - vdd * level) > RAIL * vdd:
                    raise BenchError(f"{corner.name}: standby state CLK={clk} D={d} Q={q} of {label} "
                                     f"settled with {pin.upper()} at {volts:.3f} V")
            supply = -held[f"i_vdd_{prefix}"]
            power = vdd * supply - vdd * clk * held[f"i_vclk_{prefix}"] - vdd * d * held[f"i_vd_{prefix}"]
            if tag == "k":
                power -= vdd * held[f"i_vrb_{prefix}"]
            row[label] = {"supply_pA": supply * 1e12, "total_pA": power / vdd * 1e12}
        results.append(row)
    return results


# kit figures

def kit_figures(paths, corner, clk_slew, d_slews):
    """dfrbp_1 and inv_1 figures from the kit's Liberty of the corner, at this bench's pin slews (ns)"""
    path = paths["liberty"] / corner.liberty
    flop = liberty.read_cell(path, KIT_FLOP)
    inverter = liberty.read_cell(path, KIT_INVERTER)
    load = LOAD * 1e12
    clock_to_q = {}
    for pin, label in (("Q", "q"), ("Q_N", "qn")):
        timing = liberty.arc(flop, pin, "CLK")
        for edge in ("rise", "fall"):
            clock_to_q[f"{label}_{edge}"] = liberty.table(timing.child(f"cell_{edge}")).at(clk_slew, load)
    constraints = {}
    for kind in ("setup", "hold"):
        timing = liberty.arc(flop, "D", "CLK", f"{kind}_rising")
        for edge, level in (("rise", 1), ("fall", 0)):
            table = liberty.table(timing.child(f"{edge}_constraint"))
            constraints[f"{kind}_{edge}"] = table.at(d_slews[level], clk_slew)
    states = {}
    for state, power in liberty.leakage(flop):
        if state.get("RESET_B") == 1:
            states[(state["CLK"], state["D"], state["Q"])] = power / corner.vdd
    if sorted(states) != sorted(STATES):
        raise BenchError(f"{path}: {KIT_FLOP} leakage states with RESET_B high are {sorted(states)}")
    return {
        "clock_to_q": clock_to_q, "constraints": constraints, "leakage_pA": states,
        "slope_inverter": liberty.load_slope(inverter, "Y", "A"),
        "slope_flop_q": liberty.load_slope(flop, "Q", "CLK"),
        "slope_flop_qn": liberty.load_slope(flop, "Q_N", "CLK"),
    }


# one corner

def run_corner(corner, paths, cell_path, dut_nets, kit_ports, kit_nets, folder, spiceinit, pool, figures, ramp,
               idle=None):
    runner = Runner(folder / corner.name, spiceinit)
    bench = Bench(corner, runner, paths, cell_path, ramp, idle)
    started = time.time()

    def note(text):
        print(f"  {corner.name}: {text} ({time.time() - started:.1f} s)", flush=True)

    def task(label, function, *args):
        def wrapped():
            result = function(*args)
            note(label)
            return result
        return pool.submit(wrapped)

    references = {level: task(f"capture of {level} with D settled", bench.reference, level) for level in (1, 0)}
    side = {}
    if "static" in figures:
        side["static"] = task("state held 2 us with CLK high and 2 us with CLK low", bench.static_hold)
    if "drive" in figures:
        side["drive"] = task("drive at 108 fF and 300 fF", bench.drive)
    if "leakage" in figures:
        side["standby"] = task("standby states settled and held", standby, bench, dut_nets, kit_ports, kit_nets)
    references = {level: future.result() for level, future in references.items()}

    searches = {}
    if "constraints" in figures:
        for kind in ("setup", "hold"):
            for edge in (1, 0):
                values = references[edge if kind == "setup" else 1 - edge]
                reference = (values["tclk"], values["tq"], values["tqn"])
                searches[(kind, edge)] = task(f"{kind} for D {'rising' if edge else 'falling'}", constraint_search,
                                              bench, kind, edge, reference)
    searches = {key: future.result() for key, future in searches.items()}
    side = {key: future.result() for key, future in side.items()}

    clock_to_q = {
        "q_rise": references[1]["tq"] * 1e9, "qn_fall": references[1]["tqn"] * 1e9,
        "q_fall": references[0]["tq"] * 1e9, "qn_rise": references[0]["tqn"] * 1e9,
    }
    slews = {"clk": references[1]["clk_slew"] * 1e9, "d_rise": references[1]["d_slew"] * 1e9,
             "d_fall": references[0]["d_slew"] * 1e9}
    result = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "captured": {str(level): {"q": values["q_end"], "qn": values["qn_end"]} for level, values in references.items()},
        "clock_to_q": clock_to_q, "clock_to_q_worst": max(clock_to_q.values()),
        "slews": slews,
        "constraints": {f"{kind}_{direction(edge)}": search for (kind, edge), search in searches.items()},
        "kit": kit_figures(paths, corner, slews["clk"], {1: slews["d_rise"], 0: slews["d_fall"]}),
    }
    if "static" in side:
        result["static_hold"] = side["static"]
    if "drive" in side:
        result["drive"] = side["drive"]
    if "standby" in side:
        result["standby"] = side["standby"]
    result["runs"] = runner.count
    result["cpu_s"] = runner.cpu
    return result


# report

def report(result, ramp, idle):
    """Print one corner and return the limits it misses"""
    corner = CORNERS[result["corner"]]
    missed = []
    kit = result["kit"]
    edge = (f"linear ramps of {ramp} ns (20-80 %) on the pins" if ramp else
            f"CLK and D each driven by {KIT_INVERTER} from a {INDEX_SLEW} ns ramp")
    print()
    print(f"lm_saff_1 schematic bench, corner {corner.name} ({corner.vdd:.2f} V, {corner.temp} C)")
    print(f"inputs: {edge}; pin slews (20-80 %) CLK rise {result['slews']['clk']:.4f} ns, "
          f"D rise {result['slews']['d_rise']:.4f} ns, D fall {result['slews']['d_fall']:.4f} ns")
    history = ("DC start with CLK low, as after a long stop" if idle is None else
               f"a first edge, then CLK low for {idle} ns")
    print(f"before each measured edge: {history}; D changes {SETTLED_SETUP} ns before it unless searched")
    for level in ("1", "0"):
        ends = result["captured"][level]
        print(f"captured {level}: yes (Q {ends['q']:.3f} V, QN {ends['qn']:.3f} V after CLK falls)")
    print(f"clock-to-Q into {LOAD * 1e15:.0f} fF (ns)       lm_saff_1   {KIT_FLOP} Liberty")
    for key, label in (("q_rise", "Q rising (captures 1)"), ("qn_fall", "QN falling (captures 1)"),
                       ("q_fall", "Q falling (captures 0)"), ("qn_rise", "QN rising (captures 0)")):
        print(f"  {label:30s} {result['clock_to_q'][key]:9.4f}   {kit['clock_to_q'][key]:9.4f}")
    print(f"  {'worst':30s} {result['clock_to_q_worst']:9.4f}   {max(kit['clock_to_q'].values()):9.4f}")
    constraints = result["constraints"]
    if constraints:
        print(f"setup and hold (ns, D 50 % to CLK 50 % at the pins, {STEPS} halvings, "
              f"fail: wrong end state or clock-to-Q of Q or QN over {PUSHOUT:.2f} x settled)")
        for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
            search = constraints[key]
            kind, edge_name = key.split("_")
            print(f"  {kind} D {edge_name:4s}  {search['value']:9.4f}   (resolution {search['resolution'] * 1000:.1f} ps, "
                  f"{search['runs']} runs)   {KIT_FLOP} Liberty {kit['constraints'][key]:9.4f}")
        setup = max(constraints["setup_rise"]["value"], constraints["setup_fall"]["value"])
        total = result["clock_to_q_worst"] + setup
        result["budget_sum"] = total
        verdict = "met" if total <= BUDGET else "MISSED"
        if corner.name == "ss" and total > BUDGET:
            missed.append(f"clock-to-Q plus setup at ss {total:.4f} ns over {BUDGET} ns")
        print(f"clock-to-Q plus setup: {result['clock_to_q_worst']:.4f} + {setup:.4f} = {total:.4f} ns "
              f"(budget {BUDGET} ns at ss: {verdict if corner.name == 'ss' else 'judged at ss only'})")
    if "static_hold" in result:
        print(f"static hold: 1 and 0 each kept {HOLD_DURATION / 1000:.0f} us with CLK high and "
              f"{HOLD_DURATION / 1000:.0f} us with CLK low, D opposite")
    if "drive" in result:
        drive = result["drive"]
        reference = kit["slope_inverter"]
        within = all(abs(drive[pin] / reference - 1) <= DRIVE_TOLERANCE for pin in ("q", "qn"))
        if corner.name == "tt" and not within:
            missed.append(f"drive at tt: Q {drive['q']:.3f}, QN {drive['qn']:.3f} ns/pF against {reference:.3f}")
        verdicts = []
        for pin in ("q", "qn"):
            off = drive[pin] / reference - 1
            verdicts.append(f"{pin.upper()} {drive[pin]:.3f} ns/pF ({off * 100:+.1f} %)")
        print(f"drive (rise-delay slope, {DRIVE_LOADS[0] * 1000:.0f} to {DRIVE_LOADS[1] * 1000:.0f} fF): "
              f"{', '.join(verdicts)}; {KIT_INVERTER} Liberty {reference:.3f} ns/pF"
              + (f", within {DRIVE_TOLERANCE * 100:.0f} %: {'yes' if within else 'NO'}" if corner.name == "tt" else ""))
    if "standby" in result:
        print(f"standby, schematic figure (pA; total is the power of every source over VDD); "
              f"{KIT_FLOP} with RESET_B high")
        print(f"  CLK D Q    lm_saff_1 supply  total     {KIT_FLOP} schematic total  Liberty")
        for row in result["standby"]:
            state = (row["clk"], row["d"], row["q"])
            print(f"   {row['clk']}  {row['d']} {row['q']}    {row['cell']['supply_pA']:10.1f} {row['cell']['total_pA']:10.1f}"
                  f"     {row['kit']['total_pA']:10.1f}             {kit['leakage_pA'][state]:10.1f}")
        worst = max(row["cell"]["total_pA"] for row in result["standby"])
        worst_kit = max(row["kit"]["total_pA"] for row in result["standby"])
        worst_liberty = max(kit["leakage_pA"].values())
        mean = sum(row["cell"]["total_pA"] for row in result["standby"]) / len(result["standby"])
        print(f"  worst {worst:.1f}, mean {mean:.1f}; {KIT_FLOP} worst {worst_kit:.1f} schematic, "
              f"{worst_liberty:.1f} Liberty")
        if "drive" in result:
            scale = kit["slope_flop_q"] / max(result["drive"]["q"], result["drive"]["qn"])
            result["leakage_ratio_liberty"] = worst / (worst_liberty * scale)
            result["leakage_ratio_schematic"] = worst / (worst_kit * scale)
            print(f"  ratio to {KIT_FLOP} scaled by drive ({scale:.3f}): {result['leakage_ratio_liberty']:.3f} "
                  f"against its Liberty, {result['leakage_ratio_schematic']:.3f} against its schematic")
            if result["leakage_ratio_liberty"] >= 1:
                missed.append(f"standby leakage at {corner.name}: ratio {result['leakage_ratio_liberty']:.3f} "
                              f"to {KIT_FLOP}")
    print(f"runs: {result['runs']} ngspice runs, {result['cpu_s']:.1f} CPU-s")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="lm_saff_1 schematic bench")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="corner to run (repeat for more); default ss and tt")
    parser.add_argument("--figures", default="constraints,static,drive,leakage",
                        help="comma-separated extras beside clock-to-Q: constraints (setup and hold), static "
                             "(state held for microseconds), drive, leakage, or none")
    parser.add_argument("--cell", default=str(ROOT / "cells" / f"{CELL}.cdl"))
    parser.add_argument("--ramp", type=float, default=None,
                        help="drive the pins with linear ramps of this 20-80 %% slew (ns) instead of kit inverters")
    parser.add_argument("--idle", type=float, default=None,
                        help="clock a first edge and hold CLK low this long (ns, at least 1.5) before each measured "
                             "edge, instead of starting from DC with CLK low")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once, 1 to 4")
    parser.add_argument("--build", default=str(ROOT / "build" / "saff"))
    parser.add_argument("--json", default=None, help="write the figures here (default: BUILD/figures.json)")
    args = parser.parse_args(argv)

    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")
    if args.idle is not None and args.idle < SETTLED_SETUP:
        parser.error(f"--idle must be at least {SETTLED_SETUP} ns, so that D changes after the first edge")
    figures = set() if args.figures == "none" else set(args.figures.split(","))
    unknown = figures - {"constraints", "static", "drive", "leakage"}
    if unknown:
        parser.error(f"unknown figures: {', '.join(sorted(unknown))}")
    corners = [CORNERS[name] for name in (args.corner or ["ss", "tt"])]
    started = time.time()
    try:
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on PATH")
        paths = kit_paths()
        pdk_root = Path(os.environ["PDK_ROOT"])
        check_models(paths["models"], corners)
        spiceinit = "\n".join(["set num_threads=1"] + osdi_lines(paths["spiceinit"], pdk_root)) + "\n"
        cell = read_cdl(args.cell, CELL)
        check_limits(cell)
        kit_ports, kit_nets = kit_subckt_nets(paths["kit_cells"], KIT_FLOP)

        # build folder of this bench only
        build = Path(args.build).resolve()
        if build.exists():
            shutil.rmtree(build)
        build.mkdir(parents=True)
        cell_path = build / f"{CELL}.spice"
        cell_path.write_text(f"* {CELL} from {args.cell}\n" + spice_subckt(cell))

        print(f"lm_saff_1 bench: {len(cell.devices)} devices from {args.cell}, corners "
              f"{', '.join(corner.name for corner in corners)}, {args.jobs} ngspice processes at most", flush=True)
        # corners are steered from their own threads; only the pool's workers run ngspice
        with ThreadPoolExecutor(max_workers=args.jobs) as pool, ThreadPoolExecutor(len(corners)) as steering:
            futures = [steering.submit(run_corner, corner, paths, cell_path, inner_nets(cell), kit_ports, kit_nets,
                                       build, spiceinit, pool, figures, args.ramp, args.idle) for corner in corners]
            results = [future.result() for future in futures]
    except (BenchError, NetlistError, liberty.LibertyError) as error:
        print(f"saff bench: FAILED: {error}", file=sys.stderr)
        return 1

    missed = [item for result in results for item in report(result, args.ramp, args.idle)]
    output = Path(args.json) if args.json else Path(args.build) / "figures.json"
    for result in results:
        if "standby" in result:
            for row in result["standby"]:
                row["state"] = f"CLK={row['clk']} D={row['d']} Q={row['q']}"
        result["kit"]["leakage_pA"] = {f"CLK={clk} D={d} Q={q}": value
                                      for (clk, d, q), value in result["kit"]["leakage_pA"].items()}
    output.write_text(json.dumps({"cell": args.cell, "ramp": args.ramp, "idle": args.idle, "results": results},
                                 indent=1))
    total_runs = sum(result["runs"] for result in results)
    total_cpu = sum(result["cpu_s"] for result in results)
    print(f"\nsaff bench done: {total_runs} ngspice runs, {total_cpu:.1f} CPU-s, "
          f"{time.time() - started:.1f} s wall; figures in {output}")
    if missed:
        print("saff bench: limits missed: " + "; ".join(missed), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
