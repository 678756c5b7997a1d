"""PRBS7 bench step comparison"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import prbs7_bench as bench  # noqa: E402
from leakmux import lfsr, spice  # noqa: E402

FINE_STEP = 0.005           # ns
COMPARED = bench.REGISTER + ("out_p",)


def crossings(waves, name, threshold):
    """Times (ns) at which a column crosses the threshold, linear between points"""
    times, values = waves.times, waves.columns[name.lower()]
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before >= 0) == (after >= 0):
            continue
        share = before / (before - after)
        found.append((times[index - 1] + share * (times[index] - times[index - 1])) * 1e9)
    return found


def compare_crossings(coarse, fine, name):
    """Largest shift (ns) between two runs' crossings of one net, which must cross equally often"""
    if len(coarse) != len(fine):
        raise bench.BenchError(f"{name} crosses half VDD {len(coarse)} times at the coarse step "
                               f"and {len(fine)} times at the fine step")
    return max((abs(a - b) for a, b in zip(coarse, fine)), default=0.0)


def compare(coarse, fine, setting, clocks=bench.CLOCKS):
    """Per net: largest crossing shift (ns) and largest difference at the samples (V)"""
    rows = {}
    for name in COMPARED:
        shift = compare_crossings(crossings(coarse, name, setting.vdd / 2),
                                  crossings(fine, name, setting.vdd / 2), name)
        first = 1 if name in bench.REGISTER else 2
        volts = max(abs(bench.sample(coarse, name, bench.sample_time(index, setting.period))
                        - bench.sample(fine, name, bench.sample_time(index, setting.period)))
                    for index in range(first, clocks + 2))
        rows[name] = (shift, volts)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="The prbs7 bench at its step and at a fine step, one seed")
    parser.add_argument("--corner", default="ss", help="tt or ss (default ss)")
    parser.add_argument("--netlist", default=str(bench.ROOT / "build" / "block" / "prbs7_extracted.spice"))
    parser.add_argument("--seed", default=None, help="seed[7:1] in binary (default: the first of the seeds file)")
    parser.add_argument("--folder", default=None, help="run folder (default build/prbs7/step_CORNER)")
    args = parser.parse_args(argv)

    started = time.time()
    folder = Path(args.folder or bench.ROOT / "build" / "prbs7" / f"step_{args.corner}").resolve()
    try:
        setting = bench.setting(args.corner, {})
        seed = int(args.seed, 2) if args.seed else lfsr.read_seeds(bench.SEEDS)[0]
        lfsr.check_seed(seed)
        connections = bench.connections(bench.subckt_ports(args.netlist))
        folder.mkdir(parents=True, exist_ok=True)
        simulated = folder / "prbs7_simulated.spice"
        simulated.write_text(bench.prune(Path(args.netlist).read_text())[0])
        init = spice.spiceinit() + "set norefvalue\n"
        print(f"step comparison at {args.corner}, seed {seed:07b}, {bench.CLOCKS} clocks of {setting.period:g} ns: "
              f"{bench.MAX_STEP * 1000:g} ps against {FINE_STEP * 1000:g} ps; netlist {args.netlist}", flush=True)

        # both runs at once
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(bench.simulate, setting, seed, simulated, connections, folder,
                                f"step_{step * 1000:g}ps", max_step=step, init=init)
                    for step in (bench.MAX_STEP, FINE_STEP)]
            (coarse, coarse_cpu), (fine, fine_cpu) = [run.result() for run in runs]

        # function at both steps, then the differences
        mismatched = [len(bench.judge(waves, seed, setting)[0]) for waves in (coarse, fine)]
        rows = compare(coarse, fine, setting)
    except (bench.BenchError, lfsr.LfsrError, spice.SpiceError, ValueError) as error:
        print(f"step comparison: {error}", file=sys.stderr)
        return 1

    print(f"mismatched bits: {mismatched[0]} at {bench.MAX_STEP * 1000:g} ps, {mismatched[1]} at "
          f"{FINE_STEP * 1000:g} ps")
    print(f"{'net':<6} {'largest crossing shift (ps)':>28} {'largest sample difference (mV)':>31}")
    for name, (shift, volts) in rows.items():
        print(f"{name:<6} {shift * 1000:28.2f} {volts * 1000:31.2f}")
    worst_shift = max(shift for shift, _ in rows.values())
    worst_volts = max(volts for _, volts in rows.values())
    print(f"largest crossing shift {worst_shift * 1000:.2f} ps, largest sample difference {worst_volts * 1000:.2f} mV; "
          f"ngspice CPU time {coarse_cpu:.1f} s at {bench.MAX_STEP * 1000:g} ps and {fine_cpu:.1f} s at "
          f"{FINE_STEP * 1000:g} ps, wall time {time.time() - started:.1f} s")
    return 0 if mismatched == [0, 0] else 2


if __name__ == "__main__":
    sys.exit(main())
