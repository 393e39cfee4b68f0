"""nespi_ccpair: common-centroid transistor pair with dummies."""

import dataclasses

import klayout.db as db

from .. import drawing
from ..drawing import Drawing
from ..grid import DBU
from . import mos
from .params import BODY, PAIR_CELL, PairParams, check_pair, pair_rows, pair_sides


def draw(p=PairParams(), layout=None):
    device = check_pair(p)
    layout = layout or db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(PAIR_CELL)
    pen = Drawing(layout, cell)
    body = BODY[device.polarity]
    _, placed = mos.draw_rows(pen, device, p.w, p.l, pair_rows(p), ["S", "GA", "DA", "GB", "DB"], body)
    record = {"cell": PAIR_CELL, "generator": __name__, "params": dataclasses.asdict(p),
              "sides": pair_sides(p), "units": mos.record_units(placed, layout.dbu), "ring": body}
    return layout, cell, record


def write(path, p=PairParams()):
    return drawing.write_drawn(draw, path, p)

