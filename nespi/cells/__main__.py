"""Write a primitive's GDS at its default size: python -m nespi.cells CELL -o FILE."""

import argparse
import sys

from .. import configs
from . import ccpair, mirror
from .params import DEFAULTS, PairParams


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.cells")
    parser.add_argument("cell", choices=sorted(DEFAULTS))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    params = DEFAULTS[args.cell]

    def make(path):
        record = (ccpair if isinstance(params, PairParams) else mirror).write(path, params)
        return f"wrote {path} ({record['cell']}, {params.device}, w = {params.w:g} um, l = {params.l:g} um)"
    return configs.run("python -m nespi.cells", make, args.output)


if __name__ == "__main__":
    sys.exit(main())
