"""Write a primitive's GDS at its default size: python -m nespi.cells CELL -o FILE."""

import argparse
import sys

from . import ccpair, mirror
from .params import DEFAULTS, PairParams


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.cells")
    parser.add_argument("cell", choices=sorted(DEFAULTS))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    params = DEFAULTS[args.cell]
    record = (ccpair if isinstance(params, PairParams) else mirror).write(args.output, params)
    print(f"wrote {args.output} ({record['cell']}, {params.device}, w = {params.w:g} um, l = {params.l:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
