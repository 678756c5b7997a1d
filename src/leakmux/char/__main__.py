"""Characteriser command line"""

import argparse
import sys
import time

from leakmux import ROOT, spice
from leakmux.char import library
from leakmux.char.describe import DescriptionError
from leakmux.char.measure import CharacteriseError
from leakmux.cli import listed_cells
from leakmux.liberty import LibertyError, parse


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leakmux.char",
                                     description="Characterise the extracted cells and write Liberty")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every listed cell)")
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                        help="corner (default: every corner)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time (default: the cores)")
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"), help="folder for the Liberty files")
    args = parser.parse_args(argv)

    cells = args.cells or listed_cells()
    corners = args.corner or list(spice.CORNERS)
    out = ROOT / args.out if not args.out.startswith("/") else args.out
    total = 0.0
    started = time.time()
    for corner in corners:
        try:
            results, runner = library.characterise(corner, cells, jobs=args.jobs)
            text = library.liberty(corner, results)
            parse(text, f"{corner} Liberty")
        except (CharacteriseError, DescriptionError, spice.SpiceError, LibertyError) as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        total += runner.cpu
        path = spice.Path(out) / spice.corner(corner).lib
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    print(f"characterise: {total:.1f} CPU-s in ngspice over {len(corners)} corners, "
          f"{time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
