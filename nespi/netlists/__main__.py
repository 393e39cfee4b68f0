"""Write a primitive's schematic netlist at its default size: python -m nespi.netlists CELL -o FILE."""

import argparse
import sys

from ..cells.params import DEFAULTS, PairParams
from . import mos, write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.netlists")
    parser.add_argument("cell", choices=sorted(DEFAULTS))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    params = DEFAULTS[args.cell]
    module = (mos.ccpair if isinstance(params, PairParams) else mos.mirror)(params)
    write(module, args.output, args.cell, "nespi.netlists", "default")
    return 0


if __name__ == "__main__":
    sys.exit(main())
