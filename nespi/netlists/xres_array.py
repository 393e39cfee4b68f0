"""Hdl21 module of nespi_xres_array, one res_xhigh_po instance per drawn unit."""

import sys

import hdl21 as h
import sky130_hdl21 as sky

from .. import configs
from ..cells.xres_params import BODY, CELL, CONFIGS, DEFAULT, PORTS, check, unit_nets
from . import nets, write


def xres_array(p=DEFAULT):
    model = check(p)
    device = getattr(sky.primitives, "PM_PREC_" + model.rsplit("_", 1)[1])
    module = h.Module(name=CELL)
    net = nets(module, PORTS)

    params = sky.Sky130PrecResParams(l=p.l)
    for index, (top, bottom) in enumerate(unit_nets(p)):
        kind = "dummy" if top == bottom == BODY else "unit"
        module.add(device(params)(p=net(top), n=net(bottom), b=net(BODY)), name=f"{kind}{index}")
    return module


def main(argv=None):
    return configs.main("python -m nespi.netlists.xres_array", CONFIGS, lambda p, path, name: write(
        xres_array(p), path, CELL, "nespi.netlists.xres_array", name), argv, default="ptat")

if __name__ == "__main__":
    sys.exit(main())
