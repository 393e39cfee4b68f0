"""nespi_spiral: octagonal met5 spiral, met4 underpass, patterned poly shield on VSS."""

import dataclasses
import math

import klayout.db as db

from .. import drawing
from ..drawing import Drawing, box as _box, cut_array as _cut_array, um as _um
from ..stack import read_stack
from . import geometry
from .geometry import DBU, GRID, to_dbu

CELL = "nespi_spiral"

# shield contacts and tie, um
LICON = 0.17
LICON_SPACE = 0.17
LICON_POLY = 0.12
MCON = 0.17
MCON_PITCH = 0.5
TAP_LICON = 0.2
PSDM_TAP = 0.125

QUADRANTS = ("right", "left", "top", "bottom")

# No cell of the block can exceed the block's own area limit.
MAX_CELL_AREA = 200000.0    # um2


@dataclasses.dataclass(frozen=True)
class Params:
    n: int = 10
    w: float = 6.0
    s: float = 2.0
    r: float = 140.0
    shield: bool = True
    strip: float = 1.5
    slot: float = 0.5
    margin: float = 5.0      # shield beyond the outer turn
    frame: float = 5.0       # width of the shield's li1 and met1 tie
    lead: float = 20.0       # ports below the frame


def check_params(p, stack):
    """Refuse geometry that breaks a rule, naming the parameter and the rule."""
    met5 = stack.met5
    if not isinstance(p.n, int) or isinstance(p.n, bool):
        raise ValueError(f"n = {p.n!r} must be a whole number of turns")
    for name in ("n", "w", "s", "r", "strip", "slot", "margin", "frame", "lead"):
        value = getattr(p, name)
        if not isinstance(value, (int, float)) or isinstance(value, float) and not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"{name} = {value!r} must be a positive number")

    # A length far past the largest cell overflows the database units, so the
    # area and the side are held before anything goes onto the grid.
    side = math.sqrt(MAX_CELL_AREA)
    for name in ("w", "s", "strip", "slot", "margin", "frame", "lead"):
        if getattr(p, name) > side:
            raise ValueError(f"{name} = {getattr(p, name):g} um is more than the largest cell's side of {side:.0f} um")
    area = cell_area(p)
    if area > MAX_CELL_AREA:
        raise ValueError(f"r = {p.r:g} um makes a cell of {area:.6g} um2, more than the largest cell of "
                         f"{MAX_CELL_AREA:g} um2, so r can be at most {largest_r(p):.6g} um")
    if p.n > (p.r + p.s) / (p.w + p.s):
        raise ValueError(f"n = {p.n} turns of w = {p.w:g} um and s = {p.s:g} um cannot fit inside r = {p.r:g} um")
    if p.w < met5.min_width:
        raise ValueError(f"w = {p.w} um is under met5's minimum width of {met5.min_width} um")
    if p.s < met5.min_space:
        raise ValueError(f"s = {p.s} um is under met5's minimum spacing of {met5.min_space} um")
    if _um(p.strip) < 2 * _um(LICON_POLY) + _um(LICON):
        raise ValueError(f"strip = {p.strip} um cannot hold a poly contact ({2 * LICON_POLY + LICON:.2f} um)")
    if p.slot < 0.21:
        raise ValueError(f"slot = {p.slot} um is under poly's minimum spacing of 0.21 um")
    if round(p.slot / DBU) % (2 * GRID):
        raise ValueError(f"slot = {p.slot} um must be a multiple of 0.01 um, so the slot centres on the grid")
    if p.frame < 2.0:
        raise ValueError(f"frame = {p.frame} um is too narrow for the shield's contact rows (2 um)")
    for name in ("w", "s", "r", "strip", "slot", "margin", "frame", "lead"):
        to_dbu(getattr(p, name), name)
    pitch = p.w + p.s
    if p.n * pitch - p.s >= p.r:
        raise ValueError(f"n = {p.n} turns of w = {p.w} um and s = {p.s} um need r over "
                         f"{p.n * pitch - p.s:g} um, more than r = {p.r} um allows")
    w = to_dbu(p.w, "w")
    geometry.turns(p.n, w, to_dbu(p.s, "s"), to_dbu(p.r, "r"), w, _frame_of(p).port_y)


def cell_area(p):
    """um2 of the cell's bounding box: the frame's square and the leads below it."""
    side = 2 * (p.r + p.margin + p.frame)
    return side * (side + p.lead)


def largest_r(p, area=MAX_CELL_AREA):
    """Largest r on the grid whose cell stays within area, the other parameters held."""
    side = (-p.lead + math.sqrt(p.lead ** 2 + 4 * area)) / 2
    return math.floor((side / 2 - p.margin - p.frame) / (GRID * DBU)) * GRID * DBU


def _via4_array(box, stack):
    via = stack.via4
    size, space = _um(via.size), _um(via.space)
    margin = _um(max(via.enclosure_above, via.enclosure_below))
    return db.Region(_cut_array(box.left, box.bottom, box.right, box.top, size, space, margin))


def _strips(half, frame_out, strip, slot, gap):
    """Right-quadrant strips as (y_low, y_high, x_start, x_end); y = 0 is a slot centre."""
    pitch = strip + slot
    rows = []
    y = slot // 2
    while y + strip <= half - pitch:
        for low, high in ((y, y + strip), (-y - strip, -y)):
            start = max(abs(low), abs(high)) + gap
            rows.append((low, high, start, frame_out - 200))
        y += pitch
    return sorted(rows)


def _quadrant_boxes(rows, quadrant):
    boxes = []
    for low, high, start, end in rows:
        if quadrant == "right":
            boxes.append(_box(start, low, end, high))
        elif quadrant == "left":
            boxes.append(_box(-end, low, -start, high))
        elif quadrant == "top":
            boxes.append(_box(low, start, high, end))
        else:
            boxes.append(_box(low, -end, high, -start))
    return boxes


def _licons(box, along_x, band_low, band_high):
    """Poly contacts of one strip end, inside the frame band."""
    size, space, edge = _um(LICON), _um(LICON_SPACE), _um(LICON_POLY)
    if along_x:
        return _cut_array(band_low, box.bottom, band_high, box.top, size, space, edge)
    return _cut_array(box.left, band_low, box.right, band_high, size, space, edge)


def shield_strips(p, half, frame_out):
    """Poly strips as (quadrant, box) in dbu about the spiral's centre."""
    rows = _strips(half, frame_out, _um(p.strip), _um(p.slot), gap=_um(p.slot))
    return [(quadrant, box) for quadrant in QUADRANTS for box in _quadrant_boxes(rows, quadrant)]


def shield_extent(poly, slot):
    """Region the strips cover once slots up to slot dbu wide are closed."""
    grow = slot // 2 + 1
    return poly.merged().sized(grow).sized(-grow)


def _draw_shield(draw, strips, half, frame_out, gap_half):
    poly = db.Region()
    contacts = db.Region()
    band_low = half + _um(0.6)
    band_high = band_low + _um(1.2)
    for quadrant, box in strips:
        poly.insert(box)
        along_x = quadrant in ("right", "left")
        sign = 1 if quadrant in ("right", "top") else -1
        low, high = sorted((sign * band_low, sign * band_high))
        for cut in _licons(box, along_x, low, high):
            contacts.insert(cut)
    draw.shapes("poly.drawing").insert(poly)
    draw.shapes("licon1.drawing").insert(contacts)
    npc = _frame_region(half + _um(0.2), frame_out - _um(0.2), gap_half)
    draw.shapes("npc.drawing").insert(npc)
    return poly


def _frame_region(inner, outer, gap_half):
    """Square ring between two half-sizes, cut at the top centre so it closes no loop."""
    ring = db.Region(_box(-outer, -outer, outer, outer)) - db.Region(_box(-inner, -inner, inner, inner))
    return ring - db.Region(_box(-gap_half, 0, gap_half, outer + GRID))


def _frame_cuts(inner, outer, gap_half, size, pitch, margin):
    """Two rows of mcons along the middle of each frame bar, off the corners and the gap."""
    cuts = db.Region()
    middle = (inner + outer) // 2
    rows = (GRID * ((middle - pitch // 2 - size // 2) // GRID), GRID * ((middle + pitch // 2 - size // 2) // GRID))
    start = GRID * ((-inner + margin) // GRID)
    for along in range(start, inner - margin - size, pitch):
        for row in rows:
            if not (along + size < -gap_half - margin or along > gap_half + margin):
                top = []
            else:
                top = [db.Box(along, row, along + size, row + size)]
            for box in top + [db.Box(along, -row - size, along + size, -row),
                              db.Box(row, along, row + size, along + size),
                              db.Box(-row - size, along, -row, along + size)]:
                cuts.insert(box)
    return cuts


def _draw_tie(draw, p, half, frame_out, port_y, gap_half):
    """li1 and met1 frame, the VSS stub down to the port and its substrate tap."""
    inner = half
    li = _frame_region(inner, frame_out, gap_half)
    met1 = _frame_region(inner, frame_out, gap_half)
    stub_half = _um(4.0)
    stub = db.Region(_box(-stub_half, port_y, stub_half, -frame_out))
    draw.shapes("met1.drawing").insert((met1 + stub).merged())

    size, pitch, margin = _um(MCON), _um(MCON_PITCH), _um(0.3)
    draw.shapes("mcon.drawing").insert(_frame_cuts(inner, frame_out, gap_half, size, pitch, margin))

    # substrate tap under the stub, away from the npc band
    tap = _box(-stub_half + _um(0.5), port_y + _um(4.0), stub_half - _um(0.5), -frame_out - _um(2.0))
    draw.shapes("tap.drawing").insert(tap)
    draw.shapes("psdm.drawing").insert(tap.enlarged(_um(PSDM_TAP), _um(PSDM_TAP)))
    tap_li = tap.enlarged(-_um(0.05), -_um(0.05))
    draw.shapes("li1.drawing").insert(li + db.Region(tap_li))
    draw.shapes("licon1.drawing").insert(db.Region(_cut_array(
        tap.left, tap.bottom, tap.right, tap.top, _um(LICON), _um(LICON_SPACE) * 2, _um(TAP_LICON))))
    draw.shapes("mcon.drawing").insert(db.Region(_cut_array(
        tap_li.left, tap_li.bottom, tap_li.right, tap_li.top, size, _um(0.3), _um(0.2))))
    draw.port("VSS", "met1", _box(-stub_half, port_y, stub_half, port_y + _um(2.0)))


@dataclasses.dataclass(frozen=True)
class Frame:
    """Extents of the cell in dbu about the spiral's centre."""
    half: int        # shield and the frame's inner edge
    frame_out: int
    port_y: int
    gap_half: int


def _frame_of(p):
    half = to_dbu(p.r, "r") + to_dbu(p.margin, "margin")
    frame_out = half + to_dbu(p.frame, "frame")
    return Frame(half, frame_out, -frame_out - to_dbu(p.lead, "lead"), to_dbu(p.slot, "slot") // 2)


def _conductors(p, stack):
    n, w, s, r = p.n, to_dbu(p.w, "w"), to_dbu(p.s, "s"), to_dbu(p.r, "r")
    port_y = _frame_of(p).port_y
    pad = w
    coil = geometry.turns(n, w, s, r, pad, port_y)
    met5 = db.Region(db.Polygon([db.Point(x, y) for x, y in coil.polygon]))

    # underpass from the inner end down past the outer turn, then up to the P2 lead
    left, right = coil.end_x - pad, coil.end_x
    top_pad = _box(left, coil.inner_bottom, right, coil.inner_top)
    exit_top = -r - s
    exit_pad = _box(left, exit_top - pad, right, exit_top)
    met4 = db.Region(_box(left, exit_pad.bottom, right, top_pad.top))
    via4 = _via4_array(top_pad, stack) + _via4_array(exit_pad, stack)
    met5.insert(_box(left, port_y, right, exit_top))
    ports = {"P1": _box(coil.lead_x, port_y, coil.lead_x + w, port_y + _um(2.0)),
             "P2": _box(left, port_y, right, port_y + _um(2.0))}
    return {"met5": met5, "via4": via4, "met4": met4}, ports, coil, met4.bbox()


def conductors(p, stack=None):
    """met5, via4 and met4 of the spiral as drawn for p, in dbu about its centre."""
    stack = stack or read_stack()
    check_params(p, stack)
    return _conductors(p, stack)[0]


def draw(p=Params(), stack=None, layout=None):
    """The spiral as a klayout.db cell; returns (layout, cell, record)."""
    stack = stack or read_stack()
    check_params(p, stack)
    layout = layout or db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(CELL)
    pen = Drawing(layout, cell)
    extents = _frame_of(p)

    metals, ports, coil, underpass = _conductors(p, stack)
    for name, region in metals.items():
        pen.shapes(f"{name}.drawing").insert(region)
    for name, box in ports.items():
        pen.port(name, "met5", box)

    poly = db.Region()
    strips = shield_strips(p, extents.half, extents.frame_out) if p.shield else []
    if p.shield:
        poly = _draw_shield(pen, strips, extents.half, extents.frame_out, extents.gap_half)
    _draw_tie(pen, p, extents.half, extents.frame_out, extents.port_y, extents.gap_half)

    counts = {quadrant: 0 for quadrant in QUADRANTS}
    for quadrant, _ in strips:
        counts[quadrant] += 1
    record = {
        "cell": CELL,
        "generator": "nespi.spiral.layout",
        "params": dataclasses.asdict(p),
        "n": p.n, "w": p.w, "s": p.s, "r": p.r,
        "shield": {"present": p.shield, "strip": p.strip, "slot": p.slot,
                   "half_size": extents.half * DBU, "frame": p.frame,
                   "strips": sum(counts.values()), "quadrant_strips": counts,
                   "extent_um2": round(shield_extent(poly, _um(p.slot)).area() * DBU * DBU, 6)},
        "underpass": {"width": underpass.width() * DBU, "length": underpass.height() * DBU},
        "leads": {"p1_x": coil.lead_x * DBU, "p2_x": underpass.left * DBU, "port_y": extents.port_y * DBU},
    }
    return layout, cell, record


def write(path, p=Params(), stack=None):
    """Write the GDS and, beside it, the generator's inputs as JSON."""
    layout, _, record = draw(p, stack)
    return drawing.write(path, layout, record)


if __name__ == "__main__":
    write("build/gds/nespi_spiral.gds")
