"""Write a primitive's GDS at its default size: python -m nespi.cells CELL -o FILE."""

import argparse
import sys

from . import ccpair, mirror

CELLS = {
    "nespi_nmirror": lambda path: mirror.write(path, mirror.DEFAULTS["nespi_nmirror"]),
    "nespi_pmirror": lambda path: mirror.write(path, mirror.DEFAULTS["nespi_pmirror"]),
    "nespi_ccpair": lambda path: ccpair.write(path),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.cells")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    record = CELLS[args.cell](args.output)
    print(f"wrote {args.output} ({record['cell']}, {record['params']['device']}, "
          f"w = {record['params']['w']:g} um, l = {record['params']['l']:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
