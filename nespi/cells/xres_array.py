"""nespi_xres_array: straight res_xhigh_po bars side by side, in series or parallel, inside a p tap ring."""

import dataclasses
import sys

import klayout.db as db

from .. import configs, drawing
from ..drawing import Drawing, box, cut_array, um
from ..grid import DBU, GRID
from ..rules import IMPLANT_DIFF, LICON, MCON, MCON_SPACE
from .mos import MET1_MCON, RING, RING_CUT_PITCH
from .xres_params import BODY, CELL, CONFIGS, DEFAULT, Params, check, unit_nets  # noqa: F401

# contact heads as the kit's rules want them (licon.1b, licon.1c), um
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
POLY_SLOT = 0.08
HEAD = SLOT_LENGTH + POLY_SLOT      # poly beyond the body
HEAD_INTO_BODY = 0.08               # li1 and met1 reach over the body's end, as the kit's contact does

# implants and markers around the bars, um
NPC_POLY = 0.095
PSDM_POLY = 0.11
URPM_POLY = 0.2                     # three bars at least, so urpm.1a's 1.27 um always holds

# array, um
GAP = 0.5                           # between bars
RING_GAP = 1.0                      # poly to the ring's inner edge


def _slots(left, right, low, high):
    """One row of licon slots across a head, centred, at least one."""
    count = max(1, int((right - left - um(2 * POLY_SLOT) + um(SLOT_SPACE)) // (um(SLOT) + um(SLOT_SPACE))))
    span = count * um(SLOT) + (count - 1) * um(SLOT_SPACE)
    start = GRID * ((left + right - span) // (2 * GRID))
    return [box(start + i * (um(SLOT) + um(SLOT_SPACE)), low, start + i * (um(SLOT) + um(SLOT_SPACE)) + um(SLOT), high)
            for i in range(count)]


def _ring(pen, inner):
    outer = inner.enlarged(um(RING), um(RING))
    ring = db.Region(outer) - db.Region(inner)
    pen.shapes("tap.drawing").insert(ring)
    pen.shapes("psdm.drawing").insert(ring.sized(um(IMPLANT_DIFF)))
    pen.shapes("li1.drawing").insert(ring)
    cuts = db.Region()
    for side in (box(inner.left, outer.bottom, inner.right, inner.bottom), box(inner.left, inner.top, inner.right, outer.top),
                 box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top)):
        cuts.insert(cut_array(side.left, side.bottom, side.right, side.top,
                              um(LICON), um(RING_CUT_PITCH - LICON), um(0.12)))
    pen.shapes("licon1.drawing").insert(cuts)
    pen.shapes("mcon.drawing").insert(cuts)
    return ring, box(outer.left, outer.bottom, outer.right, inner.bottom)


def draw(p=DEFAULT, layout=None):
    check(p)
    layout = layout or db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(CELL)
    pen = Drawing(layout, cell)
    width, length = um(p.w), um(p.l)
    pitch = width + um(GAP)
    nets = unit_nets(p)

    # bars and their contact heads
    regions = {name: db.Region() for name in ("poly", "polyres", "licon", "li", "mcon", "met1")}
    heads = []
    units = []
    for index, (top, bottom) in enumerate(nets):
        left = index * pitch
        regions["poly"].insert(box(left, -um(HEAD), left + width, length + um(HEAD)))
        regions["polyres"].insert(box(left, 0, left + width, length))
        for net, slot, low, high in ((top, length, length - um(HEAD_INTO_BODY), length + um(HEAD)),
                                     (bottom, -um(SLOT_LENGTH), -um(HEAD), um(HEAD_INTO_BODY))):
            regions["licon"].insert(_slots(left, left + width, slot, slot + um(SLOT_LENGTH)))
            head = box(left, low, left + width, high)
            regions["li"].insert(head)
            regions["met1"].insert(head)
            regions["mcon"].insert(cut_array(head.left, head.bottom, head.right, head.top,
                                             um(MCON), um(MCON_SPACE), um(MET1_MCON)))
            heads.append((net, head))
        units.append({"top": top, "bottom": bottom, "x": (left + width / 2) * DBU, "y": length / 2 * DBU,
                      "w": p.w, "l": p.l})

    # links: heads of one net side by side are joined on met1
    ports = {}
    for net in ("P", "N") + tuple(f"L{k}" for k in range(1, p.units)):
        for side in (0, 1):
            joined = [head for name, head in heads[side::2] if name == net]
            if joined:
                link = box(min(h.left for h in joined), joined[0].bottom, max(h.right for h in joined), joined[0].top)
                regions["met1"].insert(link)
                ports.setdefault(net, link)

    # tap ring, with the dummies' heads tied to it on met1
    bars = regions["poly"].bbox()
    inner = bars.enlarged(um(RING_GAP), um(RING_GAP))
    ring, ports[BODY] = _ring(pen, inner)
    regions["met1"].insert(ring)
    dummy_right = (p.dummies - 1) * pitch + width
    dummy_left = (len(nets) - p.dummies) * pitch
    for _, head in heads[:2]:
        regions["met1"].insert(box(inner.left, head.bottom, dummy_right, head.top))
        regions["met1"].insert(box(dummy_left, head.bottom, inner.right, head.top))

    # implants and markers over the bars
    pen.shapes("urpm").insert(bars.enlarged(um(URPM_POLY), um(URPM_POLY)))
    pen.shapes("psdm.drawing").insert(bars.enlarged(um(PSDM_POLY), um(PSDM_POLY)))
    pen.shapes("npc.drawing").insert(bars.enlarged(um(NPC_POLY), um(NPC_POLY)))

    for name, layer_name in (("poly", "poly.drawing"), ("polyres", "poly.res"), ("licon", "licon1.drawing"),
                             ("li", "li1.drawing"), ("mcon", "mcon.drawing"), ("met1", "met1.drawing")):
        pen.shapes(layer_name).insert(regions[name].merged())
    for net in ("P", "N", BODY):
        pen.port(net, "met1", ports[net])
    record = {"cell": CELL, "generator": "nespi.cells.xres_array", "params": dataclasses.asdict(p),
              "units": [units], "ring": BODY}
    return layout, cell, record


def write(path, p=DEFAULT):
    return drawing.write_drawn(draw, path, p)


def main(argv=None):
    def make(p, path, name):
        write(path, p)
        return f"wrote {path} ({CELL}, {name}: {p.units} x w {p.w:g} um, l {p.l:g} um, {p.connection})"
    return configs.main("python -m nespi.cells.xres_array", CONFIGS, make, argv, default="ptat")

if __name__ == "__main__":
    sys.exit(main())
