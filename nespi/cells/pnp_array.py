"""nespi_pnp_array: vertical pnp_05v5 units in a common-centroid array inside a substrate guard ring."""

import dataclasses
import sys

import klayout.db as db

from .. import configs, drawing
from ..drawing import Drawing, box, cut_array, um
from ..grid import DBU
from ..rules import DIFF_LICON, IMPLANT_DIFF, LICON, MCON, MCON_SPACE, VIA1, VIA2
from .pnp_array_params import CELL, CONFIGS, DEFAULT, PORTS, Params, check, emitters, kit_emitters  # noqa: F401

# kit rules, um
LICON_PITCH = 0.51
TAP_LICON = 0.12            # licon.7
NWELL_TAP = 0.18            # difftap.10

# layout of a unit, um
EMITTER_TAP = 0.4           # emitter to the base ring
TAP = 0.41                  # base ring, collector mesh and guard ring
WELL_GAP = 0.43             # nwell to the collector mesh, so that nwells sit 1.27 apart (nwell.2a)
PAD = 0.5                   # emitter met1 reaches this far from the unit's middle
BASE_PAD = 0.9
TRACK = 0.3                 # met2
TRACK_OFFSET = 0.3          # E8 above the unit's middle, E1 below
BUS = 0.5                   # met3
BUS_GAP = 0.6
BUS_PITCH = 0.9


def geometry(p):
    """Half sides of the emitter, base ring, nwell and mesh hole, and the unit pitch, in dbu."""
    emitter = um(p.emitter) // 2
    inner = emitter + um(EMITTER_TAP)
    outer = inner + um(TAP)
    well = outer + um(NWELL_TAP)
    hole = well + um(WELL_GAP)
    return emitter, inner, outer, well, hole, 2 * hole + um(TAP)


def draw(p=DEFAULT, layout=None):
    device = check(p)
    nets = emitters(p)
    layout = layout or db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(CELL)
    pen = Drawing(layout, cell)
    emitter, inner, outer, well, hole, pitch = geometry(p)
    regions = {name: db.Region() for name in ("diff", "tap", "nwell", "psdm", "nsdm", "licon", "li", "mcon", "met1",
                                              "via1", "met2", "via2", "met3")}

    def licons(area, margin=TAP_LICON):
        return cut_array(area.left, area.bottom, area.right, area.top, um(LICON), um(LICON_PITCH - LICON), um(margin))

    def mcons(area):
        return cut_array(area.left, area.bottom, area.right, area.top, um(MCON), um(MCON_SPACE), um(0.06))

    def cut(x, y, size):
        half = um(size) // 2
        return box(x - half, y - half, x - half + um(size), y - half + um(size))

    def square(x, y, half):
        return box(x - half, y - half, x + half, y + half)

    def middle(row, column):
        return um(TAP) + hole + column * pitch, um(TAP) + hole + row * pitch

    # units: emitter, base ring in its own nwell
    width, height = p.columns * pitch + um(TAP), p.rows * pitch + um(TAP)
    base_y = inner + um(TAP) // 2
    tracks = {"E1": [], "E8": [], "B": []}
    units = []
    for row, row_nets in enumerate(nets):
        units.append([])
        for column, net in enumerate(row_nets):
            x, y = middle(row, column)
            area = square(x, y, emitter)
            regions["diff"].insert(area)
            regions["psdm"].insert(square(x, y, inner - um(IMPLANT_DIFF)))
            regions["li"].insert(area)
            regions["licon"].insert(licons(area, DIFF_LICON))
            regions["mcon"].insert(mcons(area))
            regions["met1"].insert(area)
            regions["met1"].insert(box(x - emitter, y - um(PAD), x + emitter, y + um(PAD)))
            track_y = y + (um(TRACK_OFFSET) if net == "E8" else -um(TRACK_OFFSET))
            regions["via1"].insert(cut(x, track_y, VIA1))

            ring = db.Region(square(x, y, outer)) - db.Region(square(x, y, inner))
            regions["tap"].insert(ring)
            regions["li"].insert(ring)
            regions["nsdm"].insert(db.Region(square(x, y, outer + um(IMPLANT_DIFF)))
                                   - db.Region(square(x, y, inner - um(IMPLANT_DIFF))))
            regions["nwell"].insert(square(x, y, well))
            for side in (box(x - outer, y + inner, x + outer, y + outer),
                         box(x - outer, y - outer, x + outer, y - inner),
                         box(x - outer, y - inner, x - inner, y + inner),
                         box(x + inner, y - inner, x + outer, y + inner)):
                regions["licon"].insert(licons(side))
            pad = box(x - um(BASE_PAD) // 2, y + inner, x + um(BASE_PAD) // 2, y + outer)
            regions["mcon"].insert(mcons(pad))
            regions["met1"].insert(pad)
            regions["via1"].insert(cut(x, y + base_y, VIA1))
            if column == 0:
                tracks["E8"].append(y + um(TRACK_OFFSET))
                tracks["E1"].append(y - um(TRACK_OFFSET))
                tracks["B"].append(y + base_y)
            units[-1].append({"emitter": net, "x": x * DBU, "y": y * DBU, "side": 2 * emitter * DBU})

    # collector mesh between the units, its outer ring carrying met1
    mesh = db.Region(box(0, 0, width, height))
    for row in range(p.rows):
        for column in range(p.columns):
            mesh -= db.Region(square(*middle(row, column), hole))
    regions["tap"].insert(mesh)
    regions["li"].insert(mesh)
    regions["psdm"].insert(mesh.sized(um(IMPLANT_DIFF)))
    for row in range(p.rows + 1):
        strip = box(0, row * pitch, width, row * pitch + um(TAP))
        regions["licon"].insert(licons(strip))
        if row in (0, p.rows):
            regions["mcon"].insert(licons(strip))
    for column in range(p.columns + 1):
        for row in range(p.rows):
            strip = box(column * pitch, row * pitch + um(TAP), column * pitch + um(TAP), (row + 1) * pitch)
            regions["licon"].insert(licons(strip))
            if column in (0, p.columns):
                regions["mcon"].insert(licons(strip))
    ring = db.Region(box(0, 0, width, height)) - db.Region(box(um(TAP), um(TAP), width - um(TAP), height - um(TAP)))
    regions["met1"].insert(ring)

    # met2 tracks along each row to a met3 bus per net on the right
    ports = {"VSS": box(0, 0, width, um(TAP))}
    for index, net in enumerate(("B", "E8", "E1")):
        left = width + um(BUS_GAP) + index * um(BUS_PITCH)
        bus = box(left, min(tracks[net]) - um(BUS) // 2, left + um(BUS), max(tracks[net]) + um(BUS) // 2)
        regions["met3"].insert(bus)
        for track_y in tracks[net]:
            regions["met2"].insert(box(0, track_y - um(TRACK) // 2, bus.right, track_y + um(TRACK) // 2))
            regions["via2"].insert(cut(bus.center().x, track_y, VIA2))
        ports[net] = bus

    for name, layer_name in (("diff", "diff"), ("tap", "tap"), ("nwell", "nwell"), ("psdm", "psdm"), ("nsdm", "nsdm"),
                             ("licon", "licon1"), ("li", "li1"), ("mcon", "mcon"), ("met1", "met1"), ("via1", "via"),
                             ("met2", "met2"), ("via2", "via2"), ("met3", "met3")):
        pen.shapes(f"{layer_name}.drawing").insert(regions[name].merged())
    pen.shapes("pnp.drawing").insert(box(0, 0, width, height))
    for net in PORTS:
        pen.port(net, "met1" if net == "VSS" else "met3", ports[net])

    record = {"cell": CELL, "generator": "nespi.cells.pnp_array", "params": dataclasses.asdict(p), "device": device,
              "units": units, "base": "B", "ring": "VSS", "centre": "E1"}
    return layout, cell, record


def write(path, p=DEFAULT):
    return drawing.write_drawn(draw, path, p)


def main(argv=None):
    def make(p, path, name):
        record = write(path, p)
        return f"wrote {path} ({CELL}, {record['device']}, {p.rows} x {p.columns}, {p.centre} in the centre)"
    return configs.main("python -m nespi.cells.pnp_array", CONFIGS, make, argv)

if __name__ == "__main__":
    sys.exit(main())
