"""Drive against the kit inverters"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from leakmux import ROOT, liberty, spice
from leakmux.liberty import LibertyError

NEIGHBOURS = ROOT / "signoff" / "kit_neighbours.toml"
TOLERANCE = 0.10


class DriveError(ValueError):
    pass


def built_liberty():
    return ROOT / "build" / "lib" / spice.CORNERS["tt"].lib


def kit_liberty():
    try:
        return spice.kit_liberty("tt")
    except spice.SpiceError as error:
        raise DriveError(str(error)) from error


def unit(library, attribute, units, where):
    """The library's unit of one quantity, in the unit of the last entry of units"""
    value = library.attrs.get(attribute)
    if value is None:
        raise DriveError(f"{where}: no {attribute}")
    text = " ".join(value) if isinstance(value, list) else str(value).strip('"')
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*,?\s*([a-zA-Z]+)\s*", text)
    if not match or match[2].lower() not in units:
        raise DriveError(f"{where}: cannot read {attribute} {text!r}")
    return float(match[1]) * units[match[2].lower()]


def slope(library, cell_name, where):
    """The load slope of a cell's slowest rise arc, in ns/pF"""
    time = unit(library, "time_unit", {"ps": 1e-3, "ns": 1.0, "us": 1e3}, where)
    load = unit(library, "capacitive_load_unit", {"ff": 1e-3, "pf": 1.0}, where)
    try:
        return liberty.load_slope(library, cell_name) * time / load
    except LibertyError as error:
        raise DriveError(f"{where}: {error}") from error


def fault(cell_name, cell_slope, inverter, inverter_slope, tolerance=TOLERANCE):
    """A sentence if the cell's slope lies more than tolerance from the inverter's, else None"""
    if not inverter_slope > 0:
        raise DriveError(f"{inverter}: the load slope must be positive, not {inverter_slope}")
    if not cell_slope > 0:
        raise DriveError(f"{cell_name}: the load slope must be positive, not {cell_slope}")
    ratio = cell_slope / inverter_slope
    if abs(ratio - 1) <= tolerance:
        return None
    side = "weaker" if ratio > 1 else "stronger"
    return (f"{cell_name}: load slope {cell_slope:.4g} ns/pF against {inverter_slope:.4g} of {inverter}, "
            f"{abs(ratio - 1) * 100:.1f} % {side} (at most {tolerance * 100:g} %)")


def neighbours(path=NEIGHBOURS):
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"kit neighbour table missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DriveError(f"{path}: {error}") from error


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"{what} missing: {path}")
    try:
        return liberty.read(path)
    except LibertyError as error:
        raise DriveError(str(error)) from error


def compare(cells, built=None, kit=None, table=None):
    """[(cell, slope, inverter, inverter slope, fault or None)] of each cell at tt"""
    built = Path(built or built_liberty())
    kit = Path(kit or kit_liberty())
    table = neighbours() if table is None else table
    built_library = read(built, "built Liberty (run the characteriser)")
    kit_library = read(kit, "kit Liberty")
    rows = []
    for cell_name in cells:
        inverter = table.get(cell_name, {}).get("drive")
        if not inverter:
            raise DriveError(f"{cell_name} has no drive inverter in the kit neighbour table")
        cell_slope = slope(built_library, cell_name, str(built))
        inverter_slope = slope(kit_library, inverter, str(kit))
        rows.append((cell_name, cell_slope, inverter, inverter_slope,
                     fault(cell_name, cell_slope, inverter, inverter_slope)))
    return rows


def main(argv=None):
    from leakmux.views import ViewError, listed_cells

    parser = argparse.ArgumentParser(prog="python -m leakmux.drive",
                                     description="Compare each cell's load slope at tt with its kit inverter's")
    parser.add_argument("cells", nargs="*", help="cells (default: those of signoff/leakmux.toml)")
    parser.add_argument("--liberty", help="built Liberty at tt (default: build/lib)")
    arguments = parser.parse_args(argv)
    try:
        rows = compare(arguments.cells or listed_cells(), arguments.liberty)
    except (DriveError, ViewError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    for cell_name, cell_slope, inverter, inverter_slope, found in rows:
        print(f"drive: {cell_name:12} {cell_slope:7.3f} ns/pF  {inverter:14} {inverter_slope:7.3f} ns/pF  "
              f"ratio {cell_slope / inverter_slope:.3f}  {'fails' if found else 'passes'}")
    return 1 if any(row[-1] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
