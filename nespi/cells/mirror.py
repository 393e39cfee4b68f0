"""nespi_nmirror and nespi_pmirror: interdigitated long-channel current mirrors."""

import dataclasses

import klayout.db as db

from .. import drawing
from ..drawing import Drawing
from ..grid import DBU
from . import mos
from .params import BODY, DEFAULTS, MIRROR_CELLS, MirrorParams, check_mirror, mirror_legs, mirror_rows  # noqa: F401


def draw(p=MirrorParams(), layout=None):
    device = check_mirror(p)
    layout = layout or db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(MIRROR_CELLS[device.polarity])
    pen = Drawing(layout, cell)
    rows = mirror_rows(p)
    body = BODY[device.polarity]
    _, placed = mos.draw_rows(pen, device, p.w, p.l, rows, list(mirror_legs(p)), body)
    record = {"cell": cell.name, "generator": __name__, "params": dataclasses.asdict(p),
              "units": mos.record_units(placed, layout.dbu), "ring": body, "reference": "IREF"}
    return layout, cell, record


def write(path, p=MirrorParams()):
    return drawing.write_drawn(draw, path, p)

