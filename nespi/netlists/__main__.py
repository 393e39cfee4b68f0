"""Write a primitive's schematic netlist at its default size: python -m nespi.netlists CELL -o FILE."""

import argparse
import sys
from pathlib import Path

import hdl21 as h

from ..cells.params import DEFAULTS, PairParams
from . import mos


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.netlists")
    parser.add_argument("cell", choices=sorted(DEFAULTS))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    params = DEFAULTS[args.cell]
    module = (mos.ccpair if isinstance(params, PairParams) else mos.mirror)(params)
    path = Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write(f"* {args.cell}: written by nespi.netlists (Hdl21, sky130-hdl21) from the cell's default parameters\n")
        h.netlist(module, out, fmt="spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
