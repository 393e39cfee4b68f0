"""Figures of a drawn nespi_spiral read back from its GDS, for nespi.spiral.check."""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from .. import configs, gds, outputs
from ..stack import StackError
from .layout import shield_extent

CELL = "nespi_spiral"

# down is left out because the jogs and both leads sit in the bottom flat
RAYS = {
    "up": (0, 1), "left": (-1, 0), "right": (1, 0),
    "up_left": (-1, 1), "up_right": (1, 1), "down_left": (-1, -1), "down_right": (1, -1),
}
ORTHOGONAL = ("up", "left", "right")
DIAGONAL = ("up_left", "up_right", "down_left", "down_right")

CONDUCTORS = ("tap", "diff", "poly", "li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("licon1", "mcon", "via", "via2", "via3", "via4")
STACK = (
    ("tap", "licon1"), ("diff", "licon1"), ("poly", "licon1"), ("licon1", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
    ("met4", "via4"), ("via4", "met5"),
)
PORTS = {"P1": "met5", "P2": "met5", "VSS": "met1"}
LABEL_METALS = ("met5", "met4", "met1", "li1", "poly")
DIGITS = 6


class MeasureError(ValueError):
    pass


def _um(value, dbu):
    return round(value * dbu, DIGITS)


# reading

def load(path):
    layout = gds.read(path, MeasureError)
    return layout, gds.cell(layout, path, CELL, MeasureError)


_index = gds.index


def _region(layout, cell, name):
    index = _index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell):
    """Top-cell texts on each metal's label layer as {text: [(metal, point)]}."""
    found = {}
    for metal in LABEL_METALS:
        index = _index(layout, f"{metal}.label")
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append((metal, text.trans.disp))
    return found


# rays

def _centre(met5, path):
    box = met5.bbox()
    flats = [edge for polygon in met5.each() for edge in polygon.each_edge()
             if edge.p1.x == edge.p2.x == box.left]
    if not flats:
        raise MeasureError(f"{path}: met5 has no vertical edge at its left extreme, so no outer flat to centre on")
    flat = max(flats, key=lambda edge: edge.length())
    return (box.left + box.right) / 2, (flat.p1.y + flat.p2.y) / 2


def _crossings(polygons, centre, direction):
    """Distances along the ray at which it passes a polygon edge, in dbu.

    We intersect in floating point because KLayout's Edges snap crossings to
    whole dbu, which would eat most of the 45 degree tolerance.
    """
    cx, cy = centre
    dx, dy = direction
    norm = math.hypot(dx, dy)
    found = []
    for polygon in polygons:
        for edge in polygon.each_edge():
            px, py, qx, qy = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
            side_p = dx * (py - cy) - dy * (px - cx)
            side_q = dx * (qy - cy) - dy * (qx - cx)
            # Half-open test, so a ray through a vertex counts it once and an
            # edge lying on the ray not at all.
            if (side_p > 0) == (side_q > 0):
                continue
            u = side_p / (side_p - side_q)
            x, y = px + u * (qx - px), py + u * (qy - py)
            t = ((x - cx) * dx + (y - cy) * dy) / norm
            if t > 0:
                found.append(t)
    found.sort()
    if len(found) % 2:
        found.insert(0, 0.0)
    return found


def _ray(polygons, centre, direction, dbu):
    hits = _crossings(polygons, centre, direction)
    pairs = list(zip(hits[0::2], hits[1::2]))
    widths = [_um(b - a, dbu) for a, b in pairs]
    spacings = [_um(pairs[k + 1][0] - pairs[k][1], dbu) for k in range(len(pairs) - 1)]
    return {
        "direction": list(direction),
        "n": len(pairs),
        "outer": _um(hits[-1], dbu) if hits else None,
        "widths": widths,
        "spacings": spacings,
    }


def _spiral(met5, path, dbu):
    centre = _centre(met5, path)
    polygons = list(met5.each())
    rays = {name: _ray(polygons, centre, direction, dbu) for name, direction in RAYS.items()}
    if not any(ray["n"] for ray in rays.values()):
        raise MeasureError(f"{path}: met5 gives no turns on any ray from ({centre[0] * dbu:g}, "
                           f"{centre[1] * dbu:g}) um, so no spiral")
    return centre, rays


# shield

def _quadrant(box, centre):
    dx = box.center().x - centre[0]
    dy = box.center().y - centre[1]
    if abs(dx) >= abs(dy):
        return "right" if dx > 0 else "left"
    return "top" if dy > 0 else "bottom"


def strip_row(quadrant, box, centre, dbu):
    """A strip as [quadrant, low, high, start, end] in um: across it, then along it outwards."""
    cx, cy = centre
    spans = {
        "right": (box.bottom - cy, box.top - cy, box.left - cx, box.right - cx),
        "left": (box.bottom - cy, box.top - cy, cx - box.right, cx - box.left),
        "top": (box.left - cx, box.right - cx, box.bottom - cy, box.top - cy),
        "bottom": (box.left - cx, box.right - cx, cy - box.top, cy - box.bottom),
    }[quadrant]
    return [quadrant] + [_um(value, dbu) for value in spans]


def _slots(boxes, horizontal):
    """Gaps between neighbouring strips that run side by side."""
    if horizontal:
        spans = sorted((b.bottom, b.top, b.left, b.right) for b in boxes)
    else:
        spans = sorted((b.left, b.right, b.bottom, b.top) for b in boxes)
    gaps = []
    for (low, high, start, end), (low2, _, start2, end2) in zip(spans, spans[1:]):
        if min(end, end2) > max(start, start2):
            gaps.append(low2 - high)
    return gaps


def _frame(layout, cell, centre, dbu):
    frame = (_region(layout, cell, "li1.drawing") + _region(layout, cell, "met1.drawing")).merged()
    point = db.DPoint(*centre)
    loop = False
    for polygon in frame.each():
        for hole in range(polygon.holes()):
            if db.DPolygon([db.DPoint(p.x, p.y) for p in polygon.each_point_hole(hole)]).inside(point):
                loop = True
    polygons = list(frame.each())
    inner, widths = {}, []
    for name, direction in (("left", (-1, 0)), ("right", (1, 0)), ("down", (0, -1))):
        hits = _crossings(polygons, centre, direction)
        inner[name] = _um(hits[0], dbu) if hits and hits[0] > 0 else None
        if len(hits) >= 2 and hits[0] > 0:
            widths.append(hits[1] - hits[0])
    return {"closed_loop": loop, "inner": inner, "width": _um(min(widths), dbu) if widths else None}


def _shield(layout, cell, centre, dbu):
    poly = _region(layout, cell, "poly.drawing").merged()
    quadrants = {name: [] for name in ("left", "right", "top", "bottom")}
    irregular = 0
    for polygon in poly.each():
        if not polygon.is_box():
            irregular += 1
        box = polygon.bbox()
        quadrants[_quadrant(box, centre)].append(box)

    widths, slots, orientation = [], [], {}
    for name, boxes in quadrants.items():
        horizontal = [b for b in boxes if b.width() > b.height()]
        vertical = [b for b in boxes if b.width() <= b.height()]
        if horizontal and vertical:
            orientation[name] = "mixed"
        elif boxes:
            orientation[name] = "horizontal" if horizontal else "vertical"
        else:
            orientation[name] = None
        widths += [min(b.width(), b.height()) for b in boxes]
        slots += _slots(horizontal, True) + _slots(vertical, False)

    frame = _frame(layout, cell, centre, dbu)
    sides = [value for value in frame["inner"].values() if value is not None]
    extent = poly.bbox()
    count = sum(len(boxes) for boxes in quadrants.values())
    closed = shield_extent(poly, min(slots)) if slots else poly
    return {
        "present": count > 0,
        "strips": count,
        "quadrant_strips": {name: len(boxes) for name, boxes in quadrants.items()},
        "extent_um2": round(closed.area() * dbu * dbu, DIGITS),
        "extent_edge_um": _um(closed.perimeter(), dbu),
        "rows": [strip_row(name, box, centre, dbu) for name, boxes in quadrants.items() for box in sorted(boxes)],
        "irregular": irregular,
        "strip_min": _um(min(widths), dbu) if widths else None,
        "strip_max": _um(max(widths), dbu) if widths else None,
        "slot_min": _um(min(slots), dbu) if slots else None,
        "slot_max": _um(max(slots), dbu) if slots else None,
        "orientation": orientation,
        "half_size": min(sides) if sides else None,
        "poly_half_size": _um(max(abs(extent.left - centre[0]), abs(extent.right - centre[0]),
                                  abs(extent.bottom - centre[1]), abs(extent.top - centre[1])), dbu)
        if count else None,
        "frame": frame,
    }


# underpass and leads

def _underpass(layout, cell, dbu):
    met4 = _region(layout, cell, "met4.drawing").merged()
    if met4.is_empty():
        return {"present": False, "width": None, "length": None, "via4": {"top": 0, "bottom": 0}}
    strap = max(met4.each(), key=lambda polygon: polygon.area())
    box = strap.bbox()
    cuts = _region(layout, cell, "via4.drawing").interacting(db.Region(strap))
    ends = {"top": 0, "bottom": 0}
    vertical = box.height() >= box.width()
    for cut in cuts.each():
        middle = cut.bbox().center()
        if vertical:
            ends["top" if middle.y > box.center().y else "bottom"] += 1
        else:
            ends["top" if middle.x > box.center().x else "bottom"] += 1
    return {
        "present": True,
        "width": _um(min(box.width(), box.height()), dbu),
        "length": _um(max(box.width(), box.height()), dbu),
        "via4": ends,
    }


def _leads(met5, centre, r, labels, dbu):
    """met5 below the outer turn's bottom edge, named by the port label on it."""
    leads = {"P1": None, "P2": None}
    if r is None:
        return leads
    box = met5.bbox()
    edge = math.floor(centre[1] - r / dbu)
    below = list((met5 & db.Region(db.Box(box.left, box.bottom, box.right, edge))).each())
    for name in leads:
        points = [point for metal, point in labels.get(name, []) if metal == "met5"]
        for polygon in below:
            if any(polygon.inside(point) for point in points):
                lead = polygon.bbox()
                leads[name] = {"length": _um(lead.height(), dbu), "width": _um(lead.width(), dbu),
                               "x": _um(lead.left - centre[0], dbu)}
    return leads


# connectivity

def _nets(layout, cell, labels, coil_point):
    l2n, regions = gds.connectivity(layout, cell, CONDUCTORS, CUTS, STACK)

    circuit = l2n.netlist().circuit_by_name(cell.name)
    shield_ids = set()
    for net in circuit.each_net() if circuit else []:
        if not l2n.shapes_of_net(net, regions["poly"], True).is_empty():
            shield_ids.add(net.cluster_id)

    def holds(net):
        return [name for name in CONDUCTORS + CUTS
                if not l2n.shapes_of_net(net, regions[name], True).is_empty()]

    spiral = l2n.probe_net(regions["met5"], coil_point) if coil_point else None
    spiral_id = spiral.cluster_id if spiral else None

    ports = {}
    for name, metal in PORTS.items():
        spots = labels.get(name, [])
        if not spots:
            ports[name] = None
            continue
        found, point = next(((m, p) for m, p in spots if m == metal), spots[0])
        net = l2n.probe_net(regions[found], point)
        entry = {"layer": found, "at": [_um(point.x, layout.dbu), _um(point.y, layout.dbu)],
                 "net": None, "holds": [], "spiral": False, "shield": False, "strips": 0}
        if net is not None:
            entry.update({
                "net": net.cluster_id,
                "holds": holds(net),
                "spiral": net.cluster_id == spiral_id,
                "shield": net.cluster_id in shield_ids,
                "strips": l2n.shapes_of_net(net, regions["poly"], True).merged().count(),
            })
        ports[name] = entry

    vss = ports["VSS"]
    tie = {vss["net"]} if vss and vss["net"] is not None else set()
    nets = {
        "spiral": spiral_id,
        "shield": sorted(shield_ids),
        "distinct": spiral_id is not None and spiral_id not in shield_ids | tie,
        "strips_off_vss": regions["poly"].merged().count() - (vss["strips"] if vss else 0),
    }
    return ports, nets


# measurement

def measure(gds_path):
    path = Path(gds_path)
    layout, cell = load(path)
    dbu = layout.dbu
    try:
        met5 = _region(layout, cell, "met5.drawing").merged()
    except StackError as error:
        raise MeasureError(f"{path}: {error}") from None
    if met5.is_empty():
        raise MeasureError(f"{path}: no met5 in cell {cell.name}, so no spiral")

    centre, rays = _spiral(met5, path, dbu)
    labels = _labels(layout, cell)
    up = rays["up"]
    r = up["outer"]

    coil_point = None
    if up["n"]:
        t = (r - up["widths"][-1] / 2) / dbu
        coil_point = db.Point(round(centre[0]), round(centre[1] + t))

    ports, nets = _nets(layout, cell, labels, coil_point)
    return {
        "file": str(path),
        "cell": cell.name,
        "dbu": dbu,
        "centre": [_um(centre[0], dbu), _um(centre[1], dbu)],
        "n": up["n"],
        "r": r,
        "r_left": rays["left"]["outer"],
        "r_right": rays["right"]["outer"],
        "rays": rays,
        "shield": _shield(layout, cell, centre, dbu),
        "underpass": _underpass(layout, cell, dbu),
        "leads": _leads(met5, centre, r, labels, dbu),
        "ports": ports,
        "nets": nets,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.spiral.measure",
                                     description="Measure a nespi_spiral GDS and write the figures as JSON.")
    parser.add_argument("gds", type=outputs.given)
    parser.add_argument("-o", "--output", type=outputs.given, help="JSON file to write (default: standard output)")
    parser.add_argument(outputs.INTO_BUILD, action="store_true",
                        help="allow an output inside the project's build/, as make does")
    args = parser.parse_args(argv)
    try:
        if args.output is not None:
            outputs.check(args.output, "-o", into_build=args.into_build)
        result = measure(args.gds)
    except (MeasureError, StackError, outputs.OutputError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    text = json.dumps(result, indent=2) + "\n"
    if args.output is None:
        sys.stdout.write(text)
        return 0
    try:
        with outputs.together([args.output]) as (staged,):
            staged.write_text(text)
    except OSError as error:
        print(f"measure: {configs.describe(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
