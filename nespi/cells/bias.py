"""nespi_bias: the PTAT core's transistor rows, pnp array, resistor and MiM, wired through one channel."""

import sys

import klayout.db as db

from .. import drawing
from ..drawing import Drawing, um
from ..grid import DBU
from . import assemble, mim_array, pnp_array, xres_array
from .bias_params import CELL, CONFIGS, DEFAULT, PORTS, BiasParams, check, devices, passives  # noqa: F401
from .devices import mos as kit_mos
from .route import Channel

# Above the transistor rows, the pnp array and then the resistor beside the
# MiM, whose stubs cross the resistor on met2 and met4.
ARRAY_SLOTS = (("pnp",), ("xres", "mim"))
ARRAYS = {"pnp": pnp_array, "xres": xres_array, "mim": mim_array}


def _row_cell(layout, name, rows):
    return assemble.row_cell(layout, CELL, name, rows)


def draw(p=DEFAULT, layout=None):
    check(p)

    # The top plate's met4 stub enters from the channel side, where a dummy
    # ring would put its own met4 ties across its path.
    if passives(p)["mim"][1].ring:
        raise ValueError("mim.ring = True: the compensation MiM is drawn without a dummy ring, so that its top "
                         "plate can be reached on met4; use ring=False")
    layout = layout or db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    pen = Drawing(layout, top)

    # subcells
    built = {}
    rows = devices(p)
    for name, drawn in rows.items():
        built[name] = _row_cell(layout, name, drawn)
    for name, (_, params, nets) in passives(p).items():
        built[name] = assemble.array_cell(layout, ARRAYS[name], params, nets)

    # NMOS rows from the bottom, then PMOS rows, each in a slot of its own
    slots = [(name,) for polarity in ("n", "p") for name, drawn in rows.items()
             if kit_mos(drawn[0][0].device).polarity == polarity] + list(ARRAY_SLOTS)
    placed_names = [name for slot in slots for name in slot]
    assemble.check_placed(built, placed_names)

    # channel: the supplies beside the cells, then the other nets by first use
    nets = assemble.channel_nets(built, placed_names)
    assemble.check_ports(nets, PORTS)
    order = [net for net in nets if net not in ("VDD", "VSS")][::-1] + ["VSS", "VDD"]
    channel = Channel(order, wide=("VDD", "VSS"))

    # slots from the bottom, cells from the channel rightwards; the pnp array's buses face the channel
    placed = assemble.stack(top, built, slots, channel.right + um(assemble.CHANNEL_GAP),
                            {"pnp": db.Trans(db.Trans.M90)})
    tracks = assemble.wire(pen, channel, built, placed, PORTS)

    record = assemble.record(CELL, "nespi.cells.bias", p, built, rows, passives(p), tracks, top, placed)
    return layout, top, record


def write(path, p=DEFAULT):
    return drawing.write_drawn(draw, path, p)


def main(argv=None):
    return assemble.main("nespi.cells.bias", CELL, CONFIGS, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
