"""leakmux command line"""

import argparse
import multiprocessing
import os
import resource
import runpy
import sys
import time
import tomllib
import traceback
from pathlib import Path

from leakmux import ROOT, rules as rule_table
from leakmux.layout import draw, lef, place, route
from leakmux.netlist import NetlistError, read_cdl

CONFIG = ROOT / "signoff" / "leakmux.toml"


def listed_cells():
    if not CONFIG.is_file():
        raise SystemExit(f"leakmux: {CONFIG} not found")
    data = tomllib.loads(CONFIG.read_text())
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise SystemExit(f"leakmux: {CONFIG} lists no cells")
    return cells


CALL_TYPES = {"order": dict, "fingers": dict, "placements": int, "builds": int, "pin_length": int,
              "probe": (int, float), "work": (int, float), "polish": (int, float),
              "widen": int, "split": bool}
CALL_TYPE_NAMES = {key: "a dictionary" if kind is dict else "true or false" if kind is bool
                   else "a whole number" if kind is int else "a number" for key, kind in CALL_TYPES.items()}
COUNTS = {"placements": 1, "builds": 1, "pin_length": 1, "probe": 0, "work": 0, "polish": 0,
          "widen": 0}


def generator_call(cell, folder=None):
    """The CALL dictionary of cells/<cell>.py; a cell without one takes the defaults"""
    path = (Path(folder) if folder else ROOT / "cells") / f"{cell}.py"
    if not path.is_file():
        return {}
    call = runpy.run_path(str(path)).get("CALL")
    if not isinstance(call, dict):
        raise NetlistError(f"{path} defines no CALL dictionary")
    unknown = sorted(set(call) - CALL_KEYS)
    if unknown:
        raise NetlistError(f"{path}: unknown key {', '.join(unknown)} in CALL")
    for key, value in call.items():
        kind = CALL_TYPES[key]
        if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
            raise NetlistError(f"{path}: CALL key {key} must be {CALL_TYPE_NAMES[key]}, not {value!r}")
        if key in COUNTS and value < COUNTS[key]:
            raise NetlistError(f"{path}: CALL key {key} must be at least {COUNTS[key]}, not {value!r}")
    return call


CALL_KEYS = set(CALL_TYPES)


def layout_of(cell, rules, folder=None):
    """Generate one cell from its schematic and generator call"""
    folder = Path(folder) if folder else ROOT / "cells"
    call = generator_call(cell, folder)
    netlist = read_cdl(folder / f"{cell}.cdl", cell)
    return draw.generate(rules, netlist, **call)


def build(cell, rules, gds_dir, lef_dir):
    layout = layout_of(cell, rules)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    gds_path = gds_dir / f"{cell}.gds"
    lef_path = lef_dir / f"{cell}.lef"
    # write to temporary names so that a failure leaves the last good views in place
    lef.write_gds(rules, layout, gds_path.with_suffix(".gds.tmp"))
    lef.write_lef(rules, layout, lef_path.with_suffix(".lef.tmp"))
    gds_path.with_suffix(".gds.tmp").replace(gds_path)
    lef_path.with_suffix(".lef.tmp").replace(lef_path)
    return layout


def build_one(job):
    """Build one cell in a process of its own, and measure its CPU time and peak memory"""
    cell, rules_path, gds_dir, lef_dir = job
    start = time.process_time()
    try:
        rules = rule_table.load(rules_path)
        layout = build(cell, rules, Path(gds_dir), Path(lef_dir))
        result = (f"{layout.width:.2f} x {rules.height:.2f} um ({layout.width * rules.height:.3f} um2, "
                  f"{round(layout.width / rules.site)} sites)", None)
    except (NetlistError, draw.LayoutError, route.RouteError, place.PlacementError,
            rule_table.RuleError) as error:
        result = (None, str(error))
    except Exception as error:
        result = (None, f"generator crashed: {type(error).__name__}: {error}\n{traceback.format_exc()}")
    memory = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    return cell, result, time.process_time() - start, memory


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leakmux")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="generate GDS and LEF of cells")
    builder.add_argument("cells", nargs="*")
    builder.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    builder.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    builder.add_argument("--rules", default=None)
    builder.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1),
                         help="cells built at once (default 2)")
    args = parser.parse_args(argv)

    try:
        rule_table.load(args.rules)
    except rule_table.RuleError as error:
        print(f"leakmux: {error}", file=sys.stderr)
        return 2
    cells = args.cells or listed_cells()
    jobs = [(cell, args.rules, args.gds, args.lef) for cell in cells]
    started = time.monotonic()
    status = 0
    total = 0.0

    # one process a cell, so that each peak memory is the cell's own
    context = multiprocessing.get_context("fork")
    with context.Pool(max(1, args.jobs), maxtasksperchild=1) as pool:
        for cell, (size, error), cpu, memory in pool.imap(build_one, jobs):
            total += cpu
            if error:
                print(f"leakmux: {cell}: {error}", file=sys.stderr)
                print(f"leakmux: {cell}: failed after {cpu:.1f} CPU-s, {memory:.0f} MB peak")
                status = 1
                continue
            print(f"leakmux: {cell}: {size}, {cpu:.1f} CPU-s, {memory:.0f} MB peak")
    print(f"leakmux: {len(cells)} cells in {time.monotonic() - started:.1f} s with {args.jobs} jobs, "
          f"{total:.1f} CPU-s")
    return status


if __name__ == "__main__":
    sys.exit(main())
