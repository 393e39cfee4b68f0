"""Hdl21 module of nespi_detector, one instance per drawn unit, the arrays as subcircuits."""

import sys

import hdl21 as h

from .. import configs
from ..cells.detector_params import CELL, CONFIGS, DEFAULT, PORTS, check, devices, generator, passives
from . import nets, write
from .mim_array import mim_array
from .mos import add_rows
from .xres_array import xres_array

ARRAYS = {"xres_array": xres_array, "mim_array": mim_array}


def detector(p=DEFAULT):
    check(p)
    module = h.Module(name=CELL)
    net = nets(module, PORTS)

    add_rows(module, net, devices(p))

    # one module per array cell, shared by the instances of that cell
    arrays = {}
    for name, (cell, params, wiring) in passives(p).items():
        if cell not in arrays:
            arrays[cell] = ARRAYS[generator(params)](params)
            arrays[cell].name = cell
        module.add(arrays[cell](**{port: net(value) for port, value in wiring.items()}), name=name)
    return module


def main(argv=None):
    return configs.main("python -m nespi.netlists.detector", CONFIGS, lambda p, path, name: write(
        detector(p), path, CELL, "nespi.netlists.detector", name), argv)


if __name__ == "__main__":
    sys.exit(main())
