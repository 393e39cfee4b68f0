"""Hdl21 module of nespi_bias, one instance per drawn unit, the arrays as subcircuits."""

import sys

import hdl21 as h

from .. import configs
from ..cells.bias_params import CELL, CONFIGS, DEFAULT, PORTS, check, devices, passives
from . import nets, write
from .mim_array import mim_array
from .mos import add_rows
from .pnp_array import pnp_array
from .xres_array import xres_array

ARRAYS = {"pnp": pnp_array, "xres": xres_array, "mim": mim_array}


def bias(p=DEFAULT):
    check(p)
    module = h.Module(name=CELL)
    net = nets(module, PORTS)

    add_rows(module, net, devices(p))

    # pnp array, PTAT resistor and compensation MiM
    for name, (_, params, wiring) in passives(p).items():
        array = ARRAYS[name](params)
        module.add(array(**{port: net(value) for port, value in wiring.items()}), name=name)
    return module


def main(argv=None):
    return configs.main("python -m nespi.netlists.bias", CONFIGS, lambda p, path, name: write(
        bias(p), path, CELL, "nespi.netlists.bias", name), argv)


if __name__ == "__main__":
    sys.exit(main())
