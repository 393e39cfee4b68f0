"""Hdl21 modules of the transistor primitives, one instance per drawn unit."""

import hdl21 as h
import sky130_hdl21 as sky

from ..cells.params import (BODY, MIRROR_CELLS, PAIR_CELL, MirrorParams, PairParams, check_mirror, check_pair,
                            mirror_ports, mirror_rows, pair_ports, pair_rows)
from . import nets

DEVICES = {"nfet_01v8": sky.primitives.NMOS_1p8V_STD, "pfet_01v8": sky.primitives.PMOS_1p8V_STD}


def _module(name, device, w, l, ports, rows, body):
    module = h.Module(name=name)
    net = nets(module, ports)

    params = sky.Sky130MosParams(w=w, l=l)
    count = 0
    for row in rows:
        for unit in row:
            kind = "dummy" if unit.dummy(body) else unit.drain.lower()
            instance = DEVICES[device.name](params)(d=net(unit.drain), g=net(unit.gate), s=net(unit.source),
                                                    b=net(body))
            module.add(instance, name=f"{kind}{count}")
            count += 1
    return module


def mirror(p=MirrorParams()):
    device = check_mirror(p)
    return _module(MIRROR_CELLS[device.polarity], device, p.w, p.l, mirror_ports(p), mirror_rows(p), BODY[device.polarity])


def ccpair(p=PairParams()):
    device = check_pair(p)
    return _module(PAIR_CELL, device, p.w, p.l, pair_ports(p), pair_rows(p), BODY[device.polarity])


def add_rows(module, net, rows):
    """Add every MOS unit of rows ({name: [[unit, ...], ...]}) to module, one instance each."""
    count = 0
    for name, drawn in rows.items():
        for row in drawn:
            for unit in row:
                params = sky.Sky130MosParams(w=unit.w, l=unit.l)
                instance = DEVICES[unit.device](params)(d=net(unit.drain), g=net(unit.gate), s=net(unit.source),
                                                        b=net(unit.body))
                module.add(instance, name=f"{name}_{'dummy' if unit.dummy() else unit.drain.lower()}{count}")
                count += 1
