"""PRBS7 block bench on the extracted layout"""

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))

from leakmux import lfsr, spice  # noqa: E402

TOP = "prbs7"
GDS = ROOT / "build" / "block" / "6_final.gds"
VERILOG = ROOT / "build" / "block" / "6_final.v"
CELL = "lm_saff_1"
EXTRACT_SCRIPT = ROOT / "block" / "prbs7" / "extract.tcl"
MAGICRC = ("libs.tech", "magic", "ihp-sg13g2.magicrc")
SEEDS = ROOT / "tests" / "cases" / "prbs7_seeds.txt"
LIMITS = ROOT / "signoff" / "leakmux.limits.toml"
DECK = HERE / "prbs7.cir.in"
WAVES = "waves.txt"

CLOCKS = 137                # rising edges after the load edge
MAX_STEP = 0.05             # ns
EDGE = 0.05                 # ns, 0 to 100 % of every input edge
SAMPLE_BEFORE = 0.1         # share of a period before each rising edge
OUTPUT_LOAD = "50f"
RAIL = 0.10                 # a level counts within 10 % of VDD of its rail
OVERLAP = lfsr.WIDTH        # bits that must repeat before a repeat length counts

REGISTER = tuple(f"q{stage}" for stage in range(1, lfsr.WIDTH + 1))
SEED_PORTS = tuple(f"seed[{stage}]" for stage in range(1, lfsr.WIDTH + 1))
HELD_LOW = ("mode[0]", "mode[1]", "oe_b", "strong")
PORTS = ("clk", "load") + SEED_PORTS + HELD_LOW + ("out_p", "out_n") + REGISTER + ("VDD", "VSS")
SAVED = ("clk",) + REGISTER + ("out_p", "out_n")


class BenchError(RuntimeError):
    pass


# corner

@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    temp: float
    period: float           # ns
    header: str             # deck lines with the corner's models, temperature and vdd


def locked_corner(name, limits=LIMITS):
    """vdd, temp and prbs_clock_ns of a corner of the locked limits"""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners from {limits}: {error}") from None
    for corner in table.get("corner", []):
        if corner.get("name") == name:
            clock = corner.get("params", {}).get("prbs_clock_ns")
            if clock is None:
                raise BenchError(f"{limits}: corner {name} has no prbs_clock_ns")
            return float(corner["vdd"]), float(corner["temp"]), float(clock)
    raise BenchError(f"{limits} has no corner {name}")


def setting(corner, environment):
    """The corner as signoff gives it, or from the locked limits when run from a shell"""
    vdd, temp, period = locked_corner(corner)
    given = {"SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_PRBS_CLOCK_NS": period}
    for key, locked in given.items():
        text = environment.get(key)
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{key} is {text!r}, not a number") from None
        if not math.isfinite(value) or abs(value - locked) > 1e-9 * max(1.0, abs(locked)):
            raise BenchError(f"{key} is {text}, but the locked corner {corner} has {locked}")
    header_path = environment.get("SIGNOFF_HEADER")
    if header_path:
        if not Path(header_path).is_file():
            raise BenchError(f"corner header missing: {header_path}")
        header = f".include {header_path}"
    else:
        header = "\n".join(spice.model_lines(corner) + [f".temp {temp:g}", f".param vdd={vdd:g}"])
    if period <= 0:
        raise BenchError(f"prbs_clock_ns of corner {corner} is {period}")
    return Setting(corner, vdd, temp, period, header)


# timeline, ns: the load edge is edge 0

def edge_time(index, period):
    """50 % point of rising edge index"""
    return (index + 1) * period


def sample_time(index, period):
    """Just before rising edge index, where the register and out_p show edge index - 1"""
    return edge_time(index, period) - SAMPLE_BEFORE * period


def stop_time(clocks, period):
    """Before the rise that follows the last sample"""
    return edge_time(clocks + 1, period) - EDGE / 2


# netlist

def subckt_ports(path, top=TOP):
    """Ports of the block's .subckt line and its continuations"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"extracted netlist missing: {path}")
    ports, inside = None, False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            if ports is not None:
                raise BenchError(f"{path}: .subckt {top} appears twice")
            ports, inside = words[2:], True
        elif inside and words and words[0] == "+":
            ports += words[1:]
        else:
            inside = False
    if ports is None:
        raise BenchError(f"{path} has no .subckt {top}")
    return ports


def node(port):
    """Deck node of a block port: seed[3] becomes seed3, VDD becomes vdd"""
    return re.sub(r"[\[\]]", "", port).lower()


def connections(ports):
    """Deck nodes in the order of the block's ports; every port known and present"""
    missing = [port for port in PORTS if port not in ports]
    unknown = [port for port in ports if port not in PORTS]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    problems = []
    if missing:
        problems.append("missing " + ", ".join(missing))
    if unknown:
        problems.append("unknown " + ", ".join(unknown))
    if repeated:
        problems.append("repeated " + ", ".join(repeated))
    if problems:
        raise BenchError(f"the extracted block's ports do not match the bench ({'; '.join(problems)}); "
                         f"every port and q1 to q7 must be labelled once in the top cell")
    return " ".join(node(port) for port in ports)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix (2.5f, 0, 1meg)"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"unreadable SPICE value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def prune(text, supplies=("VDD", "VSS")):
    """The netlist without the elements that ideal supplies make idle: devices with every terminal on
    a supply (the fill cells' decoupling), capacitors between supplies, and capacitors of zero.
    Returns the text and the counts dropped."""
    kept, devices, between, zero = [], 0, 0, 0
    dropping = False
    for line in text.splitlines():
        words = line.split()
        if dropping and words and words[0] == "+":
            continue
        dropping = False
        if words and words[0][0] in "Xx" and len(words) >= 6 and set(words[1:5]) <= set(supplies):
            devices += 1
            dropping = True
            continue
        if words and words[0][0] in "Cc":
            if len(words) < 4:
                raise BenchError(f"capacitor line without a value: {line.strip()!r}")
            if set(words[1:3]) <= set(supplies):
                between += 1
                continue
            if spice_number(words[3]) == 0:
                zero += 1
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", (devices, between, zero)


def devices(text):
    """(model, w, l) of every MOS device line, sizes in nm"""
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        models = [word for word in words if re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", word)]
        if not models:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"device line without w or l: {line.strip()!r}")
        found[(models[0], round(spice_number(sizes["w"]) * 1e9), round(spice_number(sizes["l"]) * 1e9))] += 1
    return found


def instances(verilog, cell):
    """Instances of a cell in a gate-level netlist"""
    return len(re.findall(rf"^\s*{re.escape(cell)}\s+\S+\s*\(", verilog, re.M))


def check_cells(block_text, cells_path, verilog_path):
    """Every cell of the netlist that signoff extracted must be in the block as drawn now: the block's
    devices hold those of each of its instances, so a block routed with an older layout of the cell fails"""
    cells_path, verilog_path = Path(cells_path), Path(verilog_path)
    if not cells_path.is_file():
        raise BenchError(f"cell netlist missing: {cells_path}")
    if not verilog_path.is_file():
        raise BenchError(f"routed netlist missing: {verilog_path}")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", cells_path.read_text(), re.M | re.I)
    if not names:
        raise BenchError(f"{cells_path} has no .subckt")
    block = devices(block_text)
    verilog = verilog_path.read_text()
    checked = []
    for name in names:
        count = instances(verilog, name)
        if count == 0:
            raise BenchError(f"{name} of {cells_path} has no instance in {verilog_path}")
        text, _ = spice.subckt(cells_path, name)
        cell = devices(text)
        if not cell:
            raise BenchError(f"{name} in {cells_path} has no MOS devices")
        short = {key: (block[key], count * number) for key, number in cell.items() if block[key] < count * number}
        if short:
            listed = ", ".join(f"{model} w={w} nm l={l} nm: {have} of {need}"
                               for (model, w, l), (have, need) in sorted(short.items()))
            raise BenchError(f"the extracted block lacks devices of its {count} instances of {name} ({listed}); "
                             f"was it routed with another layout of {name}?")
        checked.append(f"{count} {name}")
    return checked


def extract(gds, netlist, work, pdk_root=None):
    """Magic extraction of the routed GDS; returns its CPU time"""
    if shutil.which("magic") is None:
        raise BenchError("magic is not on PATH")
    if not Path(gds).is_file():
        raise BenchError(f"routed GDS missing: {gds}")
    rcfile = spice.kit_file(*MAGICRC, pdk_root=pdk_root)
    environment = dict(os.environ, PRBS7_GDS=str(gds), PRBS7_NETLIST=str(netlist), PRBS7_WORK=str(work),
                       PRBS7_TOP=TOP)
    Path(work).mkdir(parents=True, exist_ok=True)
    log = Path(work) / "magic.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(EXTRACT_SCRIPT)],
                                   cwd=ROOT, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or not Path(netlist).is_file():
        said = [line for line in log.read_text().splitlines() if "error" in line.lower()]
        raise BenchError(f"extraction failed (magic exit {code}, log {log})" + (f": {said[-1]}" if said else ""))
    return usage.ru_utime + usage.ru_stime


# deck

def deck(setting, seed, netlist, connections_text, clocks=CLOCKS, max_step=MAX_STEP):
    period, vdd = setting.period, setting.vdd
    load_fall = edge_time(0, period) + period / 2
    sources = []
    for stage, port in enumerate(SEED_PORTS, 1):
        sources.append(f"v{node(port)} {node(port)} 0 {lfsr.stage(seed, stage) * vdd:g}")
    for port in HELD_LOW:
        sources.append(f"v{node(port)} {node(port)} 0 0")
    values = {
        "seed": format(seed, f"0{lfsr.WIDTH}b"),
        "header": setting.header,
        "netlist": Path(netlist).resolve(),
        "vdd": f"{vdd:g}",
        "clock_delay": f"{edge_time(0, period) - EDGE / 2:.6g}",
        "edge": f"{EDGE:g}",
        "clock_high": f"{period / 2 - EDGE:.6g}",
        "period": f"{period:.6g}",
        "load_fall": f"{load_fall - EDGE / 2:.6g}",
        "load_low": f"{load_fall + EDGE / 2:.6g}",
        "static_sources": "\n".join(sources),
        "connections": connections_text,
        "top": TOP,
        "output_load": OUTPUT_LOAD,
        "saved": " ".join(f"v({name})" for name in SAVED),
        "max_step": f"{max_step:g}",
        "stop": f"{stop_time(clocks, period):.6g}",
        "waves": WAVES,
    }
    return Template(DECK.read_text()).substitute(values)


ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                    re.I | re.M)


def check_output(text, where):
    """ngspice exits 0 on many errors, so its output is read for them"""
    match = ERRORS.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].splitlines()[0].strip()
        raise BenchError(f"{where}: ngspice error: {line}")


# waveforms

@dataclass(frozen=True)
class Waves:
    path: Path
    times: list             # s
    columns: dict           # name: volts


def read_waves(path, names):
    """Columns of an ngspice wrdata file (single scale, vector names), each checked"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"waveform missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: waveform has {max(len(lines) - 1, 0)} points")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word).lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise BenchError(f"{path}: first column is not time (header {lines[0].strip()!r})")
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    index = {name: header.index(name) for name in wanted}
    times, columns = [], {name: [] for name in wanted}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value not finite in {line.strip()!r}")
        if times and values[0] < times[-1]:
            raise BenchError(f"{path}:{number}: time runs backwards ({values[0]:.6g} s after {times[-1]:.6g} s)")
        times.append(values[0])
        for name in wanted:
            columns[name].append(values[index[name]])
    return Waves(path, times, columns)


def check_span(waves, stop_ns):
    end = waves.times[-1] * 1e9
    if end < stop_ns * (1 - 1e-6):
        raise BenchError(f"{waves.path}: the run ends at {end:.4f} ns, before its stop at {stop_ns:.4f} ns")


def sample(waves, name, at_ns):
    """Volts of a column at a time, linear between points"""
    times, values = waves.times, waves.columns[name.lower()]
    at = at_ns * 1e-9
    if at < times[0] or at > times[-1]:
        raise BenchError(f"{waves.path}: {name} has no value at {at_ns:.4f} ns "
                         f"(waveform from {times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns)")
    right = bisect.bisect_left(times, at)
    if times[right] == at or right == 0:
        return values[right]
    left = right - 1
    share = (at - times[left]) / (times[right] - times[left])
    return values[left] + share * (values[right] - values[left])


# comparison

def level(volts, vdd):
    """0 or 1 within RAIL of a rail, None between"""
    if abs(volts) <= RAIL * vdd:
        return 0
    if abs(volts - vdd) <= RAIL * vdd:
        return 1
    return None


def mismatches(levels, expected):
    """Positions where a level differs from the model; a level between the rails always differs"""
    if len(levels) != len(expected):
        raise BenchError(f"{len(levels)} samples against {len(expected)} model bits")
    return [index for index, (got, want) in enumerate(zip(levels, expected)) if got is None or got != want]


def repeat_length(bits, overlap=OVERLAP):
    """Least p for which every bit equals the bit p later, over at least overlap bits; 0 if none.
    A level between the rails (None) matches nothing."""
    bits = list(bits)
    for length in range(1, len(bits) - overlap + 1):
        if all(bits[i] is not None and bits[i] == bits[i + length] for i in range(len(bits) - length)):
            return length
    return 0


def worst_period(periods, expected=lfsr.PERIOD):
    """The period farthest from the model's, the shorter of two as far; 0 (no repeat) is farthest"""
    if not periods:
        raise BenchError("no periods to judge")
    return max(periods, key=lambda period: (abs(period - expected), -period))


@dataclass(frozen=True)
class SeedResult:
    seed: int
    register_bits: int
    output_bits: int
    mismatched: list        # (clock, net, volts, model bit)
    period: int
    cpu: float


def judge(waves, seed, setting, clocks=CLOCKS):
    """Register after every edge, and out_p and out_n after every edge but the load edge, against the model"""
    period, vdd = setting.period, setting.vdd
    states = lfsr.states(seed, clocks + 1)
    out_model = lfsr.prbs_bits(seed, clocks)
    found = []

    # clock low at every sample, so the timeline is the one meant
    for index in range(1, clocks + 2):
        volts = sample(waves, "clk", sample_time(index, period))
        if level(volts, vdd) != 0:
            raise BenchError(f"{waves.path}: clk is {volts:.3f} V at the sample before edge {index}")

    # register after edge n, seen before edge n + 1
    register_bits = 0
    for name in REGISTER:
        stage = int(name[1:])
        volts = [sample(waves, name, sample_time(edge + 1, period)) for edge in range(clocks + 1)]
        expected = [lfsr.stage(state, stage) for state in states]
        register_bits += len(expected)
        for edge in mismatches([level(value, vdd) for value in volts], expected):
            found.append((edge, name, volts[edge], expected[edge]))

    # out_p after edge n, one clock behind the register, and out_n its complement
    volts = [sample(waves, "out_p", sample_time(edge + 1, period)) for edge in range(1, clocks + 1)]
    levels = [level(value, vdd) for value in volts]
    for index in mismatches(levels, out_model):
        found.append((index + 1, "out_p", volts[index], out_model[index]))
    complement = [1 - bit for bit in out_model]
    volts_n = [sample(waves, "out_n", sample_time(edge + 1, period)) for edge in range(1, clocks + 1)]
    for index in mismatches([level(value, vdd) for value in volts_n], complement):
        found.append((index + 1, "out_n", volts_n[index], complement[index]))
    found.sort()
    return found, register_bits, 2 * len(out_model), repeat_length(levels)


# runs

def simulate(setting, seed, netlist, connections_text, folder, name, clocks=CLOCKS, max_step=MAX_STEP, init=None):
    """One ngspice run in its own folder; the checked waveforms and the run's CPU time"""
    runner = spice.Runner(folder, init)
    text = runner.run(name, deck(setting, seed, netlist, connections_text, clocks, max_step))
    where = Path(folder) / name
    check_output(text, where)
    waves = read_waves(where / WAVES, SAVED)
    check_span(waves, stop_time(clocks, setting.period))
    return waves, runner.cpu


def run_seed(setting, seed, netlist, connections_text, folder, clocks=CLOCKS, max_step=MAX_STEP, init=None):
    name = f"seed_{seed:0{lfsr.WIDTH}b}"
    waves, cpu = simulate(setting, seed, netlist, connections_text, folder, name, clocks, max_step, init)
    found, register_bits, output_bits, period = judge(waves, seed, setting, clocks)
    return SeedResult(seed, register_bits, output_bits, found, period, cpu)


def report_seed(result, shown=5):
    bits = format(result.seed, f"0{lfsr.WIDTH}b")
    repeat = f"out_p repeats after {result.period} clocks" if result.period else "out_p does not repeat"
    print(f"seed {bits}: {result.register_bits} register and {result.output_bits} out_p and out_n bits, "
          f"{len(result.mismatched)} mismatched, {repeat}, ngspice CPU time {result.cpu:.1f} s")
    for clock, net, volts, bit in result.mismatched[:shown]:
        print(f"  after edge {clock}: {net} at {volts:.3f} V, model {bit}")
    if len(result.mismatched) > shown:
        print(f"  and {len(result.mismatched) - shown} more")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS7 block on its extracted layout in ngspice")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="tt or ss (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", help="an extracted netlist (default: extract the routed GDS into the run folder)")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--verilog", default=str(VERILOG), help="the routed netlist, for the instance counts")
    parser.add_argument("--seeds", default=str(SEEDS))
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR, else build/prbs7/CORNER)")
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")

    started, wall = time.process_time(), time.time()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "prbs7" / args.corner).resolve()
    try:
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on PATH")
        conditions = setting(args.corner, os.environ)
        seeds = lfsr.read_seeds(args.seeds)
        init = spice.spiceinit() + "set norefvalue\n"
        folder.mkdir(parents=True, exist_ok=True)

        print(f"prbs7 bench at {args.corner}: {conditions.vdd:g} V, {conditions.temp:g} C, clock "
              f"{conditions.period:g} ns, {CLOCKS} clocks after the load, maximum step {MAX_STEP * 1000:g} ps, "
              f"{len(seeds)} seeds in parallel", flush=True)

        # netlist of the routed layout
        extract_cpu = 0.0
        netlist = Path(args.netlist).resolve() if args.netlist else folder / "prbs7_extracted.spice"
        if not args.netlist:
            extract_cpu = extract(args.gds, netlist, folder / "extract")
        connections_text = connections(subckt_ports(netlist))
        cells_path = Path(os.environ.get("SIGNOFF_NETLIST") or spice.EXTRACTED / f"{CELL}.spice")
        checked = check_cells(netlist.read_text(), cells_path, args.verilog)
        print(f"netlist {netlist}: holds the devices of {', '.join(checked)} as in {cells_path}")

        # drop what the ideal supplies leave idle, which saves about a third of the CPU time
        simulated = folder / "prbs7_simulated.spice"
        text, (dropped, between, zero) = prune(netlist.read_text())
        simulated.write_text(text)
        print(f"left out of {simulated.name}: devices with every terminal on a supply {dropped}, "
              f"capacitors between the supplies {between}, capacitors of zero {zero}", flush=True)

        # one ngspice run a seed, all at once
        with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
            futures = [pool.submit(run_seed, conditions, seed, simulated, connections_text, folder, init=init)
                       for seed in seeds]
            results = [future.result() for future in futures]
    except (BenchError, lfsr.LfsrError, spice.SpiceError) as error:
        print(f"prbs7 bench: {error}", file=sys.stderr)
        return 1

    for result in results:
        report_seed(result)
    ngspice_cpu = sum(result.cpu for result in results)
    print(f"period_clocks = {worst_period([result.period for result in results])}")
    print(f"mismatched_bits = {sum(len(result.mismatched) for result in results)}")
    own_cpu = time.process_time() - started
    print(f"prbs7 at {args.corner}: CPU time {ngspice_cpu + extract_cpu + own_cpu:.1f} s (ngspice {ngspice_cpu:.1f} s "
          f"over {len(results)} runs, Magic {extract_cpu:.1f} s, bench {own_cpu:.1f} s), wall time {time.time() - wall:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
