"""Hdl21 module of the MiM array, one instance per drawn unit, top plate first."""

import sys

import hdl21 as h
import sky130_hdl21 as sky

from .. import configs
from ..cells.mim_array_params import CONFIGS, DEFAULT, PORTS, check, placement
from . import write


def mim_array(p=DEFAULT):
    check(p)
    module = h.Module(name=p.name)
    top, bottom = (module.add(h.Port(name=port)) for port in PORTS)
    params = sky.Sky130MimParams(w=p.unit, l=p.unit)

    # sky130-hdl21 writes p before n, and the kit's LVS wants the top plate first
    count = 0
    for row in placement(p):
        for role in row:
            plate = top if role == "TOP" else bottom
            module.add(sky.primitives.MIM_M3(params)(p=plate, n=bottom), name=f"{role.lower()}{count}")
            count += 1
    return module


def main(argv=None):
    return configs.main("python -m nespi.netlists.mim_array", CONFIGS, lambda p, path, name: write(
        mim_array(p), path, p.name, "nespi.netlists.mim_array", name), argv)

if __name__ == "__main__":
    sys.exit(main())
