"""leakmux command line"""

import argparse
import runpy
import sys
import time
import tomllib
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


def generator_call(cell):
    path = ROOT / "cells" / f"{cell}.py"
    if not path.is_file():
        raise NetlistError(f"generator call {path} not found")
    call = runpy.run_path(str(path)).get("CALL")
    if not isinstance(call, dict):
        raise NetlistError(f"{path} defines no CALL dictionary")
    return call


def layout_of(cell, rules):
    """Generate one cell from its schematic and generator call"""
    call = generator_call(cell)
    netlist = read_cdl(ROOT / "cells" / f"{cell}.cdl", cell)
    return draw.generate(rules, netlist, order=call.get("order"), nets=call.get("nets"),
                         widen=call.get("widen", 4), placements=call.get("placements", 8),
                         pin_lengths=tuple(call.get("pin_lengths", (0, 1, 2, 3))))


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leakmux")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="generate GDS and LEF of cells")
    builder.add_argument("cells", nargs="*")
    builder.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    builder.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    builder.add_argument("--rules", default=None)
    args = parser.parse_args(argv)

    try:
        rules = rule_table.load(args.rules)
    except rule_table.RuleError as error:
        print(f"leakmux: {error}", file=sys.stderr)
        return 2
    cells = args.cells or listed_cells()
    status = 0
    for cell in cells:
        start = time.process_time()
        try:
            layout = build(cell, rules, Path(args.gds), Path(args.lef))
        except (NetlistError, draw.LayoutError, route.RouteError, place.PlacementError) as error:
            print(f"leakmux: {cell}: {error}", file=sys.stderr)
            status = 1
            continue
        area = layout.width * rules.height
        print(f"leakmux: {cell}: {layout.width:.2f} x {rules.height:.2f} um ({area:.3f} um2), "
              f"{time.process_time() - start:.1f} CPU-s")
    return status


if __name__ == "__main__":
    sys.exit(main())
