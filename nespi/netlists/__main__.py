"""Write a primitive's schematic netlist at its default size: python -m nespi.netlists CELL -o FILE."""

import argparse
import sys

from .. import configs
from ..cells.params import DEFAULTS, PairParams
from . import mos, write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.netlists")
    parser.add_argument("cell", choices=sorted(DEFAULTS))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    params = DEFAULTS[args.cell]

    def make(path):
        return write((mos.ccpair if isinstance(params, PairParams) else mos.mirror)(params), path, args.cell,
                     "nespi.netlists", "default")
    return configs.run("python -m nespi.netlists", make, args.output)


if __name__ == "__main__":
    sys.exit(main())
