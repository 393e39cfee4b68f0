"""Shared klayout.db drawing helpers: boxes, cut arrays and a pen keyed by the kit's layer names."""

import json
from pathlib import Path

import klayout.db as db

from .grid import DBU, GRID
from .layers import layer


def um(value):
    """um to dbu, rounded to the nearest database unit."""
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cut_array(x1, y1, x2, y2, size, space, margin):
    """Square cuts centred in a box, on the grid; all in dbu."""
    cuts = []
    counts = []
    for low, high in ((x1, x2), (y1, y2)):
        room = high - low - 2 * margin
        count = max(0, (room + space) // (size + space))
        counts.append(count)
    if not all(counts):
        return cuts
    span_x = counts[0] * size + (counts[0] - 1) * space
    span_y = counts[1] * size + (counts[1] - 1) * space
    x0 = GRID * ((x1 + x2 - span_x) // (2 * GRID))
    y0 = GRID * ((y1 + y2 - span_y) // (2 * GRID))
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            cuts.append(db.Box(x, y, x + size, y + size))
    return cuts


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.indices = {}

    def shapes(self, name):
        if name not in self.indices:
            self.indices[name] = self.layout.layer(*layer(name))
        return self.cell.shapes(self.indices[name])

    def port(self, name, metal, area):
        self.shapes(f"{metal}.pin").insert(area)
        self.shapes(f"{metal}.label").insert(db.Text(name, db.Trans(area.center())))


def write(path, layout, record):
    """Write the GDS and, beside it, the generator's inputs as JSON."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    path.with_suffix(".inputs.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def write_drawn(draw, path, params):
    """Draw a cell from its parameters and write it with its record."""
    layout, _, record = draw(params)
    return write(path, layout, record)
