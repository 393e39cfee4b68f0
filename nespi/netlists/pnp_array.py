"""Hdl21 module of nespi_pnp_array, one pnp_05v5 instance per drawn unit."""

import sys

import hdl21 as h
import sky130_hdl21 as sky

from .. import configs
from ..cells.pnp_array_params import CELL, CONFIGS, DEFAULT, PORTS, check, emitters

DEVICES = {"sky130_fd_pr__pnp_05v5_W0p68L0p68": sky.primitives.PNP_5p0V_0p68x0p68,
           "sky130_fd_pr__pnp_05v5_W3p40L3p40": sky.primitives.PNP_5p0V_3p40x3p40}
from . import write


def pnp_array(p=DEFAULT):
    device = DEVICES[check(p)]
    module = h.Module(name=CELL)
    ports = {port: module.add(h.Port(name=port)) for port in PORTS}
    params = sky.Sky130BipolarParams()
    count = 0
    for row in emitters(p):
        for net in row:
            instance = device(params)(c=ports["VSS"], b=ports["B"], e=ports[net])
            module.add(instance, name=f"{net.lower()}_{count}")
            count += 1
    return module


def main(argv=None):
    return configs.main("python -m nespi.netlists.pnp_array", CONFIGS, lambda p, path, name: write(
        pnp_array(p), path, CELL, "nespi.netlists.pnp_array", name), argv)

if __name__ == "__main__":
    sys.exit(main())
