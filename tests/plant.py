"""Layout faults planted with klayout.db in a copy of a built GDS, on the units of one MOS row cell."""

import shutil

import klayout.db as db

from nespi.cells import mos
from nespi.layers import layer

UNIT_LAYERS = ("diff.drawing", "poly.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing")
RING_LAYERS = ("tap.drawing", "li1.drawing", "met1.drawing", "licon1.drawing", "mcon.drawing",
               "psdm.drawing", "nsdm.drawing")
SOURCE, GATE, DRAIN = -1, 0, 1


def copy(path, folder, edit, record, cell=None):
    """A copy of a built GDS with edit applied to one cell (the top cell by default), and the record beside it.

    edit(layout, cell, record) gets the record of that cell's units, which for a
    row of an assembled cell is the row's own (order.row_records).
    """
    layout = db.Layout()
    layout.read(str(path))
    edit(layout, layout.cell(cell) if cell else layout.top_cell(), record)
    target = folder / path.name
    layout.write(str(target))
    shutil.copy(path.with_suffix(".inputs.json"), target.with_suffix(".inputs.json"))
    return target


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*layer(name)))


def um(value):
    return round(value * 1000)


def unit_of(record, row, index):
    return record["units"][row][index]


def _sd(unit):
    return mos._sd(um(unit["l"])) / 1000


def window(unit, top=1.3):
    """Box around one unit's island, gate head and straps, in dbu."""
    half = unit["l"] / 2 + _sd(unit) + 0.1
    return db.Box(um(unit["x"] - half), um(unit["y"] - unit["w"] / 2 - 0.3),
                  um(unit["x"] + half), um(unit["y"] + unit["w"] / 2 + top))


def delete_unit(row, index):
    def edit(layout, cell, record):
        box = window(unit_of(record, row, index))
        for name in UNIT_LAYERS:
            found = shapes(layout, cell, name)
            for shape in [shape for shape in found.each() if shape.bbox().inside(box)]:
                found.erase(shape)
    return edit


def move_unit(row, index, dx):
    def edit(layout, cell, record):
        box = window(unit_of(record, row, index), top=3.0)
        for name in UNIT_LAYERS:
            for shape in [shape for shape in shapes(layout, cell, name).each() if shape.bbox().inside(box)]:
                shape.transform(db.Trans(um(dx), 0))
    return edit


def shorten_gate(row, index, axis, by):
    """Draw one unit's gate by um shorter in W (diffusion) or L (poly), about its centre."""
    def edit(layout, cell, record):
        unit = unit_of(record, row, index)
        centre = db.Point(um(unit["x"]), um(unit["y"]))
        half = um(by / 2)
        if axis == "w":
            diff = shapes(layout, cell, "diff.drawing")
            islands = [shape for shape in diff.each() if shape.polygon.inside(centre)]
            assert len(islands) == 1
            box = islands[0].bbox()
            islands[0].box = db.Box(box.left, box.bottom + half, box.right, box.top - half)
            return
        gate = db.Box(um(unit["x"] - unit["l"] / 2), um(unit["y"] - unit["w"] / 2),
                      um(unit["x"] + unit["l"] / 2), um(unit["y"] + unit["w"] / 2))
        poly = shapes(layout, cell, "poly.drawing")
        kept = db.Region(poly) - db.Region(db.Box(gate.left, gate.bottom, gate.left + half, gate.top)) \
            - db.Region(db.Box(gate.right - half, gate.bottom, gate.right, gate.top))
        poly.clear()
        poly.insert(kept)
    return edit


def strap(layout, cell, point):
    found = [shape for shape in shapes(layout, cell, "li1.drawing").each() if shape.polygon.inside(point)]
    assert len(found) == 1
    return found[0]


def terminal(unit, side):
    """Centre of a unit's source (-1) or drain (+1) contact column, or of its gate contact (0), dbu."""
    if side == GATE:
        return db.Point(um(unit["x"]), um(unit["y"] + unit["w"] / 2 + mos.HEAD_LICON + mos.LICON / 2))
    return db.Point(um(unit["x"] + side * (unit["l"] / 2 + _sd(unit) / 2)), um(unit["y"]))


def swap_straps(first, second):
    """Swap the rails that two terminals reach, each given as (row, index, side)."""
    def edit(layout, cell, record):
        found = [strap(layout, cell, terminal(unit_of(record, row, index), side)) for row, index, side in (first, second)]
        boxes = [shape.bbox() for shape in found]
        mcons = shapes(layout, cell, "mcon.drawing")
        cuts = [[cut for cut in mcons.each() if cut.bbox().inside(box)] for box in boxes]
        for shape, box, other in zip(found, boxes, reversed(boxes)):
            shape.box = db.Box(box.left, box.bottom, box.right, other.top)
        for own, box, other in zip(cuts, boxes, reversed(boxes)):
            for cut in own:
                cut.transform(db.Trans(0, other.top - box.top))
    return edit


def exchange_units(row, first, second):
    """Exchange the gate and drain rails of two units, so that an A unit reads B and a B unit A."""
    swaps = [swap_straps((row, first, side), (row, second, side)) for side in (GATE, DRAIN)]

    def edit(layout, cell, record):
        for swap in swaps:
            swap(layout, cell, record)
    return edit


def cut_ring(side, length=1.5):
    def edit(layout, cell, record):
        outer = db.Region(shapes(layout, cell, "tap.drawing")).bbox()
        middle, ring = outer.center().y, um(mos.RING)
        left, right = (outer.left - 100, outer.left + ring) if side == "left" else (outer.right - ring, outer.right + 100)
        cut = db.Region(db.Box(left, middle - um(length / 2), right, middle + um(length / 2)))
        for name in RING_LAYERS:
            found = shapes(layout, cell, name)
            kept = db.Region(found) - cut
            found.clear()
            found.insert(kept)
    return edit
