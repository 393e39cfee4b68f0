"""Common-centroid figures of a transistor pair (nespi_ccpair), read from its GDS alone."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from .. import gds
from ..stack import StackError
from . import extracted
from .params import PAIR_CELL as CELL

SIDE_A = "GA"
SIDE_B = "GB"
LIMIT = 0.005            # um, the SKY130 manufacturing grid
AREA_TOLERANCE = 0.001   # relative, A against B
# Centroids are float quotients, so we allow 1e-9 um of rounding to let an
# error of exactly the limit pass.
SLACK = 1e-9

CONDUCTORS = ("poly", "diff", "li1", "met1", "met2", "met3")
CUTS = ("licon1", "mcon", "via", "via2")
# diff meets poly only through licon1, never directly, so a gate does not
# join its own source and drain
STACK = (("poly", "licon1"), ("diff", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))
LABEL_LAYERS = ("met1.label", "met1.pin")
AXES = ("x", "y")


class CentroidError(ValueError):
    """The pair cannot be measured or does not meet the limits."""


class MeasureError(CentroidError):
    pass


class CheckFailure(CentroidError):
    def __init__(self, failures):
        super().__init__("\n".join(failures))
        self.failures = list(failures)


@dataclasses.dataclass(frozen=True)
class Side:
    net: str
    gates: int
    area: float   # um2
    x: float      # um
    y: float      # um


@dataclasses.dataclass(frozen=True)
class Centroid:
    cell: str
    a: Side
    b: Side
    error_x: float       # um, |xA - xB|
    error_y: float       # um, |yA - yB|
    worst_axis: str
    worst_error: float   # um
    dummies: int

    @property
    def area_ratio(self):
        return self.a.area / self.b.area

    def figures(self):
        return {
            "gates_a": self.a.gates,
            "gates_b": self.b.gates,
            "dummies": self.dummies,
            "area_a_um2": self.a.area,
            "area_b_um2": self.b.area,
            "area_ratio": self.area_ratio,
            "a_x_um": self.a.x,
            "a_y_um": self.a.y,
            "b_x_um": self.b.x,
            "b_y_um": self.b.y,
            "centroid_x_um": self.error_x,
            "centroid_y_um": self.error_y,
            "centroid_error_um": self.worst_error,
        }


def show(value):
    """A figure as printed: whole numbers bare, others to six places without trailing zeros."""
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# reading

def load(path, cell_name=None):
    layout = gds.read(path, MeasureError)
    if cell_name is None:
        return layout, gds.cell(layout, path, CELL, MeasureError)
    if not layout.has_cell(cell_name):
        raise MeasureError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


_index = gds.index


def _labels(layout, cell):
    return gds.texts(layout, cell, LABEL_LAYERS)


# connectivity

def _side_poly(l2n, regions, labels, name, path, cell):
    """Poly of every net that a label of this name lands on."""
    points = labels.get(name)
    if not points:
        raise MeasureError(f"{path}: no {name} label on met1.label or met1.pin in cell {cell.name}")
    nets = {}
    for point in points:
        net = l2n.probe_net(regions["met1"], point)
        if net is not None:
            nets[net.cluster_id] = net
    if not nets:
        where = ", ".join(f"({point.x * cell.layout().dbu:g}, {point.y * cell.layout().dbu:g})"
                          for point in points)
        raise MeasureError(f"{path}: the {name} label at {where} um is not on met1.drawing")
    poly, diff = db.Region(), db.Region()
    for net in nets.values():
        poly += l2n.shapes_of_net(net, regions["poly"], True)
        diff += l2n.shapes_of_net(net, regions["diff"], True)
    if poly.is_empty() and not diff.is_empty():
        raise MeasureError(f"{path}: {name} is not a gate net in cell {cell.name} (its net reaches diff and no "
                           f"poly, so it is a source or drain); give the gate nets of the two sides, "
                           f"{SIDE_A} and {SIDE_B} by default")
    return set(nets), poly


# geometry

def _moments(region):
    """Count, twice the area and the first moments times six, all in whole dbu."""
    count, area2, mx, my = 0, 0, 0, 0
    for polygon in region.each_merged():
        count += 1
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            a, x, y = 0, 0, 0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                a += cross
                x += (p.x + q.x) * cross
                y += (p.y + q.y) * cross
            # KLayout orders hull and holes in opposite senses, but we set the
            # sign ourselves so a hole always subtracts.
            sign = (1 if a > 0 else -1) * (1 if number == 0 else -1)
            area2 += sign * a
            mx += sign * x
            my += sign * y
    return count, area2, mx, my


def _side(gates, poly, name, path, cell, dbu):
    count, area2, mx, my = _moments(gates & poly)
    if count == 0 or area2 <= 0:
        raise MeasureError(f"{path}: no gates on net {name} in cell {cell.name}")
    return Side(net=name, gates=count, area=area2 / 2 * dbu * dbu,
                x=mx / (3 * area2) * dbu, y=my / (3 * area2) * dbu)


# measurement

def measure(gds_path, cell=None, a=SIDE_A, b=SIDE_B):
    path = Path(gds_path)
    if a == b:
        raise MeasureError(f"both sides are named {a}")
    try:
        layout, top = load(path, cell)
        labels = _labels(layout, top)

        # Labels are read first, so that flattening does not lift the
        # subcells' own texts into the pair's top cell.
        top.flatten(True)
        l2n, regions = gds.connectivity(layout, top, CONDUCTORS, CUTS, STACK)
        poly_index, diff_index = _index(layout, "poly.drawing"), _index(layout, "diff.drawing")
    except StackError as error:
        raise MeasureError(f"{path}: {error}") from None
    if poly_index is None or diff_index is None:
        raise MeasureError(f"{path}: no poly or no diff in cell {top.name}, so no gates")

    poly = db.Region(top.begin_shapes_rec(poly_index))
    diff = db.Region(top.begin_shapes_rec(diff_index))
    gates = (poly & diff).merged()

    nets_a, poly_a = _side_poly(l2n, regions, labels, a, path, top)
    nets_b, poly_b = _side_poly(l2n, regions, labels, b, path, top)
    if nets_a & nets_b:
        raise MeasureError(f"{path}: {a} and {b} are one net in cell {top.name}")

    dbu = layout.dbu
    side_a = _side(gates, poly_a, a, path, top, dbu)
    side_b = _side(gates, poly_b, b, path, top, dbu)
    dummies = (gates - poly_a - poly_b).merged().count()

    errors = {"x": abs(side_a.x - side_b.x), "y": abs(side_a.y - side_b.y)}
    worst = max(AXES, key=errors.get)
    return Centroid(cell=top.name, a=side_a, b=side_b, error_x=errors["x"], error_y=errors["y"],
                    worst_axis=worst, worst_error=errors[worst], dummies=dummies)


# check

def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check(result, limit=LIMIT, area_tolerance=AREA_TOLERANCE):
    """Raise CheckFailure unless the worst axis and the area ratio are within their limits."""
    if not isinstance(result, Centroid):
        raise CentroidError(f"nothing to check ({result!r} is not a centroid measurement)")
    if not (_finite(limit) and limit >= 0 and _finite(area_tolerance) and area_tolerance >= 0):
        raise CentroidError(f"limits {limit!r} um and {area_tolerance!r} must be finite and not negative")
    figures = (result.a.area, result.b.area, result.a.x, result.a.y, result.b.x, result.b.y,
               result.error_x, result.error_y, result.worst_error)
    if not all(_finite(value) for value in figures) or min(result.a.area, result.b.area) <= 0:
        raise CentroidError(f"cell {result.cell}: the measurement holds a missing or non-finite figure")

    failures = []
    if result.worst_error > limit + SLACK:
        failures.append(f"{result.worst_axis}: the {result.a.net} centroid is {show(result.worst_error)} um "
                        f"from the {result.b.net} centroid, past the {limit:g} um limit")
    ratio = result.area_ratio
    if abs(ratio - 1) > area_tolerance + SLACK:
        failures.append(f"area: {result.a.net} gates cover {show(result.a.area)} um2 and {result.b.net} gates "
                        f"{show(result.b.area)} um2, a ratio of {show(ratio)}, past the "
                        f"{100 * area_tolerance:g} % limit")
    if failures:
        raise CheckFailure(failures)
    return result


def netlist_gates(path, nets):
    """Transistor count and gate area (um2) on each gate net of an extracted SPICE netlist."""
    found = {net: [0, 0.0] for net in nets}
    for device in extracted.transistors(path, MeasureError):
        if device.gate in found:
            found[device.gate][0] += 1
            found[device.gate][1] += device.w * device.l
    return {net: tuple(value) for net, value in found.items()}


def against_netlist(result, path):
    """Raise unless the GDS's gate counts and areas equal the extracted netlist's."""
    sides = netlist_gates(path, (result.a.net, result.b.net))
    for side in (result.a, result.b):
        count, area = sides[side.net]
        if count != side.gates or abs(area - side.area) > 1e-6 * max(area, 1.0):
            raise MeasureError(f"{side.net}: the GDS holds {side.gates} gates of {show(side.area)} um2, "
                               f"the netlist {path} {count} of {show(area)} um2")
    return sides


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nespi.cells.centroid",
        description="Measure the gate centroids of a common-centroid pair from its GDS and hold them "
                    "to a limit. centroid_x_um and centroid_y_um are |xA - xB| and |yA - yB|, "
                    "centroid_error_um is the worse of the two.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help=f"cell to measure (default: {CELL}, else the only top cell)")
    parser.add_argument("--a", default=SIDE_A, help=f"gate net of side A (default: {SIDE_A})")
    parser.add_argument("--b", default=SIDE_B, help=f"gate net of side B (default: {SIDE_B})")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"worst axis error, um (default: {LIMIT:g})")
    parser.add_argument("--netlist", help="extracted netlist whose gate counts and areas must equal the GDS's")
    parser.add_argument("--measure-only", action="store_true",
                        help="print the figures and leave the judgement to the sign-off rows")
    args = parser.parse_args(argv)

    try:
        result = measure(args.gds, args.cell, args.a, args.b)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    for name, value in result.figures().items():
        print(f"{name} = {show(value)}")
    if args.netlist:
        try:
            against_netlist(result, args.netlist)
        except CentroidError as error:
            print(f"centroid: {error}", file=sys.stderr)
            return 2
    if args.measure_only:
        return 0

    try:
        check(result, args.limit)
    except CheckFailure as failure:
        for line in failure.failures:
            print(f"centroid: {line}", file=sys.stderr)
        return 1
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    print(f"centroid: pass, {result.cell} has {result.a.gates} {args.a} and {result.b.gates} {args.b} gates "
          f"within {args.limit:g} um ({result.dummies} dummies)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
