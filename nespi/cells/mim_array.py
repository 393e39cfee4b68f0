"""nespi_mim_array: square cap_mim_m3_1 units in parallel on one met3 bottom plate."""

import dataclasses
import sys

import klayout.db as db

from .. import configs, drawing
from ..drawing import Drawing, box, cut_array, um
from ..grid import DBU
from ..rules import VIA3, VIA3_SPACE
from .mim_array_params import CONFIGS, DEFAULT, MimParams, check, placement  # noqa: F401

# capm, via3 and met4 layout, um
GAP = 1.2                   # capm to capm; capm.2a asks 0.84, the rest holds the dummies' ties
MARGIN = 0.8                # met3 plate beyond the outer capm (capm.3 asks 0.14)
CAPM_VIA3 = 0.2             # capm.4 asks 0.14
STRAP = 0.5                 # met4 across the middle of every unit, one row of via3 under it
STRAP_END = 0.1             # strap end inside the capm edge
TIE_SPACE = 0.5             # capm edge to a dummy's via3 on the plate (capm.5 asks 0.14)
TIE_MET4 = 0.065            # m4 around that via3

# Magic counts met4 over capm as met4 over met3, although the top plate shields
# it, so a met4 sheet over every unit would add about 5 % of false wiring
# capacitance between TOP and BOT. A single strap per unit keeps that near 1 %.


def draw(p=DEFAULT, layout=None):
    check(p)
    layout = layout or db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(p.name)
    pen = Drawing(layout, cell)
    grid = placement(p)
    side, pitch, half = um(p.unit), um(p.unit + GAP), um(STRAP) // 2

    capm, via3, met4 = db.Region(), db.Region(), db.Region()
    straps, units = {}, []
    for row, roles in enumerate(grid):
        for column, role in enumerate(roles):
            x, y = column * pitch, row * pitch
            centre_x, centre_y = x + side // 2, y + side // 2
            capm.insert(box(x, y, x + side, y + side))
            strap = box(x + um(STRAP_END), centre_y - half, x + side - um(STRAP_END), centre_y + half)
            met4.insert(strap)
            for cut in cut_array(x + um(CAPM_VIA3), centre_y - um(VIA3), x + side - um(CAPM_VIA3), centre_y + um(VIA3),
                                 um(VIA3), um(VIA3_SPACE), 0):
                via3.insert(cut)
            units.append({"role": role, "row": row, "column": column,
                          "x": centre_x * DBU, "y": centre_y * DBU, "side": p.unit})
            if role == "TOP":
                straps[row, column] = strap
                continue

            # a dummy's top plate goes down to the met3 plate below it, which is BOT
            tie_low = y - um(TIE_SPACE + VIA3)
            tie = box(centre_x - um(VIA3) // 2, tie_low, centre_x + um(VIA3) // 2, tie_low + um(VIA3))
            via3.insert(tie)
            met4.insert(box(centre_x - half, tie.bottom - um(TIE_MET4), centre_x + half, centre_y))

    # Used units fill rows from the lower left, so the straps run on along each
    # row and the rows meet in the first column.
    first = min(column for _, column in straps)
    for (row, column), strap in straps.items():
        right = straps.get((row, column + 1))
        if right:
            met4.insert(box(strap.right, strap.bottom, right.left, strap.top))
        above = straps.get((row + 1, column))
        if column == first and above:
            middle = strap.center().x
            met4.insert(box(middle - half, strap.top, middle + half, above.bottom))

    outer = capm.bbox()
    plate = outer.enlarged(um(MARGIN), um(MARGIN))
    pen.shapes("met3.drawing").insert(plate)
    pen.shapes("capm.drawing").insert(capm)
    pen.shapes("via3.drawing").insert(via3)
    pen.shapes("met4.drawing").insert(met4.merged())

    pen.port("TOP", "met4", straps[min(straps)])
    pen.port("BOT", "met3", box(plate.left, outer.bottom, outer.left, outer.top))

    record = {"cell": p.name, "generator": "nespi.cells.mim_array", "params": dataclasses.asdict(p),
              "units": units, "ring": "BOT" if p.ring else None, "pitch": p.unit + GAP}
    return layout, cell, record


def write(path, p=DEFAULT):
    return drawing.write_drawn(draw, path, p)


def main(argv=None):
    def make(p, path, name):
        record = write(path, p)
        ring = " in a dummy ring" if p.ring else ""
        return f"wrote {path} ({record['cell']}, {p.units} units of {p.unit:g} um, {p.rows} x {p.columns}{ring})"
    return configs.main("python -m nespi.cells.mim_array", CONFIGS, make, argv)

if __name__ == "__main__":
    sys.exit(main())
