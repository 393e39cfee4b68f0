"""nespi_detector: the pair, MN0, loads, low-pass sections and VB bypass, wired through one channel."""

import sys

import klayout.db as db

from .. import drawing
from ..drawing import Drawing, um
from ..grid import DBU
from . import assemble, mim_array, xres_array
from .detector_params import (CELL, CONFIGS, DEFAULT, PORTS, DetectorParams, check, devices,  # noqa: F401
                              generator, passives)
from .route import Channel

GENERATORS = {"xres_array": xres_array, "mim_array": mim_array}

# The pair sits at the foot of the column beside the bypass, under the two
# filter MiMs, and the placer keeps every other stub off it. The loads are
# turned so that their heads face the channel, and the bypass ends up raised
# until its top plate's met4 stub passes between the pair and the first MiM.
SLOTS = ((("load_p", "load_n"), "filter_p", "filter_n", ("diode", "link")),
         (("pair", "capacitor_p", "capacitor_n"), "bypass"))
ORIENT = {"load_p": db.Trans(db.Trans.R90), "load_n": db.Trans(db.Trans.R90)}
QUIET = ("pair",)

# DET's stub sits next to the cells and crosses no other track, and the supplies lie between it and the outputs.
TRACKS = ("OUTP", "OUTN", "DP", "DN", "IBIAS", "VB", "VSS", "VDD", "DET")
WIDE = ("VDD", "VSS")

# MN1's gate rail sits between the body rail and VB, which are both quiet at the carrier.
RAILS = {"pair": ("DET", "VB", "DP", "DN")}


def draw(p=DEFAULT, layout=None):
    check(p)
    layout = layout or db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    pen = Drawing(layout, top)

    # rows
    built = {}
    rows = devices(p)
    for name, drawn in rows.items():
        rails = RAILS.get(name)
        built[name] = assemble.row_cell(layout, CELL, name, drawn, list(rails) if rails else None)

    # arrays, one cell for each configuration
    cells = {}
    for name, (cell_name, params, nets) in passives(p).items():
        if cell_name in cells:
            cell, drawn_params, first = cells[cell_name]
            if drawn_params != params:
                raise ValueError(f"{first} and {name} are both drawn as {cell_name} with different parameters")
            built[name] = (cell, assemble.array_pins(cell, GENERATORS[generator(params)], nets), built[first][2])
            continue
        built[name] = assemble.array_cell(layout, GENERATORS[generator(params)], params, nets, cell_name)
        cells[cell_name] = (built[name][0], params, name)

    placed_names = [name for slot in SLOTS for item in slot for name in ((item,) if isinstance(item, str) else item)]
    assemble.check_placed(built, placed_names)

    # channel
    nets = assemble.channel_nets(built, placed_names)
    assemble.check_ports(nets, PORTS)
    missing = sorted(set(nets) - set(TRACKS))
    if missing:
        raise ValueError(f"net {', '.join(missing)} has no track in the channel")
    channel = Channel([net for net in TRACKS if net in nets], wide=WIDE)

    placed = assemble.stack(top, built, SLOTS, channel.right + um(assemble.CHANNEL_GAP), ORIENT, QUIET)
    tracks = assemble.wire(pen, channel, built, placed, PORTS)

    record = assemble.record(CELL, "nespi.cells.detector", p, built, rows, passives(p), tracks, top, placed)
    return layout, top, record


def write(path, p=DEFAULT):
    return drawing.write_drawn(draw, path, p)


def main(argv=None):
    return assemble.main("nespi.cells.detector", CELL, CONFIGS, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
