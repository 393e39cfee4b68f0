"""Greenhouse sum of a drawn nespi_spiral, from the segments in its GDS.

Method of "Modeling and applications of integrated inductors in silicon
technologies (doctoral thesis)", section 6.2.1, eq. 6.1 to 6.9, with inclined
pairs added for the octagon's 45 and 135 degree runs.
"""

import argparse
import dataclasses
import math
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import klayout.db as db

from ..layers import layer
from ..outputs import given
from ..stack import StackError, read_stack
from . import layout as spiral_layout
from .measure import load, measure
from .model import Geometry, PiModel, greenhouse_self

MU0_4PI = 1e-7      # H/m
UM = 1e-6
TOLERANCE = 5.0     # percent
PORT_METALS = ("met5.label", "met5.pin")

# Pairs within about 0.8 degrees of parallel are summed as parallel bars,
# because Grover's inclined form loses its digits as the angle closes.
PARALLEL = 1e-4     # 1 - |cos|
PERPENDICULAR = 1e-9


class GreenhouseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Segment:
    """A straight run of conductor, um, with the current flowing from start to end."""
    name: str
    metal: str
    start: tuple
    end: tuple
    width: float
    thickness: float

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        length = self.length
        return tuple((b - a) / length for a, b in zip(self.start, self.end))


# formulas

def gmd(offset, height, width1, width2):
    """Geometric mean distance of two flat strips side by side, um.

    This is eq. 6.8 summed in closed form, widened to strips of unequal width
    in planes height apart, so that met4 under met5 takes the same form. Like
    eq. 6.8 it leaves the thickness out.
    """
    def primitive(u):
        square = u * u + height * height
        value = -0.75 * u * u
        if square > 0:
            value += 0.25 * (u * u - height * height) * math.log(square)
        if height > 0:
            value += height * u * math.atan(u / height)
        return value

    half_sum, half_difference = (width1 + width2) / 2, (width2 - width1) / 2
    log_gmd = (primitive(offset + half_sum) - primitive(offset + half_difference)
               - primitive(offset - half_difference) + primitive(offset - half_sum)) / (width1 * width2)
    return math.exp(log_gmd)


def aligned_mutual(length, distance):
    """Mutual inductance in H of two parallel bars of one length side by side (eq. 6.3 and 6.4)."""
    length = abs(length)
    if length == 0:
        return 0.0
    ratio = length / distance
    k = math.asinh(ratio) - math.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio
    return 2 * MU0_4PI * length * UM * k


def parallel_mutual(first, second, distance):
    """Mutual inductance in H of two parallel bars, unsigned, whatever their overlap (eq. 6.9).

    The four terms are taken between the bars' ends along their common axis,
    so that one expression covers unequal, offset and disjoint bars.
    """
    axis = first.direction
    along = [sum((point[i] - first.start[i]) * axis[i] for i in range(3)) for point in (second.start, second.end)]
    low, high = min(along), max(along)
    ends = (0.0, first.length)
    return 0.5 * (aligned_mutual(high - ends[0], distance) - aligned_mutual(high - ends[1], distance)
                  - aligned_mutual(low - ends[0], distance) + aligned_mutual(low - ends[1], distance))


def _weighted_atanh(weight, value, scale):
    # A zero weight meets an infinite atanh where two filaments touch end to end.
    if abs(weight) <= 1e-9 * scale:
        return 0.0
    return weight * math.atanh(min(value, 1 - 1e-15))


def inclined_mutual(first, second):
    """Mutual inductance in H of two straight filaments at an angle, signed by their currents.

    We use Grover's closed form for two straight filaments in any relative
    position (Inductance Calculations), which reduces to his one-plane formula
    when the filaments share a plane. The filaments are the centrelines, with
    no GMD.
    """
    u, v = first.direction, second.direction
    cosine = sum(a * b for a, b in zip(u, v))
    if abs(cosine) < PERPENDICULAR:
        return 0.0
    sine2 = 1 - cosine * cosine
    sine = math.sqrt(sine2)
    l, m = first.length, second.length
    scale = l + m

    # feet of the common perpendicular and the distance between them
    gap = [a - b for a, b in zip(first.start, second.start)]
    along_u = sum(a * b for a, b in zip(u, gap))
    along_v = sum(a * b for a, b in zip(v, gap))
    mu = -(cosine * along_v - along_u) / sine2
    nu = -(along_v - cosine * along_u) / sine2
    normal = (u[1] * v[2] - u[2] * v[1], u[2] * v[0] - u[0] * v[2], u[0] * v[1] - u[1] * v[0])
    d = abs(sum(a * b for a, b in zip(gap, normal))) / sine

    def distance(a, b):
        return math.sqrt(max(0.0, a * a + b * b - 2 * a * b * cosine + d * d))

    r1, r2 = distance(mu + l, nu + m), distance(mu + l, nu)
    r3, r4 = distance(mu, nu), distance(mu, nu + m)
    terms = 2 * (_weighted_atanh(mu + l, m / (r1 + r2), scale) + _weighted_atanh(nu + m, l / (r1 + r4), scale)
                 - _weighted_atanh(mu, m / (r3 + r4), scale) - _weighted_atanh(nu, l / (r2 + r3), scale))
    if d > 1e-9 * scale:
        def angle(a, b, r):
            return math.atan((d * d * cosine + a * b * sine2) / (d * r * sine))

        omega = angle(mu + l, nu + m, r1) - angle(mu + l, nu, r2) + angle(mu, nu, r3) - angle(mu, nu + m, r4)
        terms -= omega * d / sine
    return MU0_4PI * UM * cosine * terms


def mutual(first, second):
    """Mutual inductance in H of two segments, positive when their currents run the same way."""
    u, v = first.direction, second.direction
    cosine = sum(a * b for a, b in zip(u, v))
    if 1 - abs(cosine) > PARALLEL:
        return inclined_mutual(first, second)

    # Both strips lie flat, so the width runs across the axis in the plane.
    gap = [b - a for a, b in zip(first.start, second.start)]
    across = (-u[1], u[0], 0.0)
    offset = sum(a * b for a, b in zip(gap, across))
    height = abs(gap[2])
    distance = gmd(offset, height, first.width, second.width)
    return math.copysign(parallel_mutual(first, second, distance), cosine)


def self_inductance(segment):
    """Self inductance in H of one segment (eq. 6.1)."""
    return greenhouse_self(segment.length, segment.width, segment.thickness)


def total(found):
    """Sum of every self and mutual term, each pair taken in both orders (eq. 6.6)."""
    result = sum(self_inductance(segment) for segment in found)
    for index, first in enumerate(found):
        for second in found[index + 1:]:
            result += 2 * mutual(first, second)
    return result


# reading the GDS

def _region(layout, cell, name):
    index = layout.find_layer(*layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _ports(layout, cell):
    found = {}
    for name in PORT_METALS:
        index = layout.find_layer(*layer(name))
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.setdefault(text.string, []).append(text.position())
    return found


def _holding(polygons, points):
    return [polygon for polygon in polygons if any(polygon.inside(point) for point in points)]


def _one_polygon(met5, ports, name, path):
    points = ports.get(name)
    if not points:
        raise GreenhouseError(f"{path}: no {name} label on met5, so no current path to follow")
    found = _holding(list(met5.each()), points)
    if len(found) != 1:
        raise GreenhouseError(f"{path}: the {name} label sits on {len(found)} met5 shapes, not one")
    return found[0]


def _band(polygon, port, path):
    """Centreline joins and widths of a constant-width band, in dbu, from the cap nearest port.

    The band's outline runs out along one edge and back along the other, so
    vertex j after the P1 cap faces vertex j before it, and the centreline
    passes through the middle of each such pair.
    """
    hull = [(point.x, point.y) for point in polygon.each_point_hull()]
    count = len(hull)
    if count < 6 or count % 2:
        raise GreenhouseError(f"{path}: the met5 shape under P1 has {count} corners, so it is no spiral band")

    def middle(index):
        a, b = hull[index % count], hull[(index + 1) % count]
        return ((a[0] + b[0]) / 2, (a[1] + b[1]) / 2)

    cap = min(range(count), key=lambda index: math.dist(middle(index), (port.x, port.y)))
    pieces = count // 2 - 1
    joins, widths = [], []
    for j in range(pieces + 1):
        left, right = hull[(cap + 1 + j) % count], hull[(cap - j) % count]
        joins.append(((left[0] + right[0]) / 2, (left[1] + right[1]) / 2))
    for j in range(pieces):
        left = (hull[(cap + 1 + j) % count], hull[(cap + 2 + j) % count])
        right = (hull[(cap - j) % count], hull[(cap - j - 1) % count])
        widths.append(_strip_width(left, right, path))
    return joins, widths


def _strip_width(left, right, path):
    (ax, ay), (bx, by) = left
    (cx, cy), (dx, dy) = right
    length, other = math.hypot(bx - ax, by - ay), math.hypot(dx - cx, dy - cy)
    cross = (bx - ax) * (dy - cy) - (by - ay) * (dx - cx)
    dot = (bx - ax) * (dx - cx) + (by - ay) * (dy - cy)
    if not length or not other or abs(cross) > 1e-6 * length * other or dot <= 0:
        raise GreenhouseError(f"{path}: the met5 band's edges near ({ax}, {ay}) dbu do not run side by side, "
                              f"so the band cannot be cut into straight segments")
    return abs((bx - ax) * (cy - ay) - (by - ay) * (cx - ax)) / length


def _centre(region):
    box = region.bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def _project(point, start, end):
    """Share of the way from start to end at which point's foot falls."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    return ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / (dx * dx + dy * dy)


def _strap_axis(polygon, path, what):
    if not polygon.is_box():
        raise GreenhouseError(f"{path}: the {what} is not a plain rectangle, so it is not one straight run")
    box = polygon.bbox()
    if box.height() >= box.width():
        x = (box.left + box.right) / 2
        return (x, box.bottom), (x, box.top), box.width()
    y = (box.bottom + box.top) / 2
    return (box.left, y), (box.right, y), box.height()


def segments(gds_path, stack=None):
    """Centreline segments of the drawn spiral in um, in order along the current from P1 to P2."""
    path = Path(gds_path)
    stack = stack or read_stack()
    layout, cell = load(path)
    dbu = layout.dbu
    try:
        met5 = _region(layout, cell, "met5.drawing")
        met4 = _region(layout, cell, "met4.drawing")
        via4 = _region(layout, cell, "via4.drawing")
        ports = _ports(layout, cell)
    except StackError as error:
        raise GreenhouseError(f"{path}: {error}") from None
    if met5.is_empty():
        raise GreenhouseError(f"{path}: no met5 in cell {cell.name}, so no spiral")

    band = _one_polygon(met5, ports, "P1", path)
    lead = _one_polygon(met5, ports, "P2", path)
    if band == lead:
        raise GreenhouseError(f"{path}: P1 and P2 sit on one met5 shape, so the coil is shorted")

    # Current leaves met5 at the middle of each via4 group. The via4 stacks
    # themselves are under 1 um tall and are left out of the sum.
    band_cuts = via4.interacting(db.Region(band))
    lead_cuts = via4.interacting(db.Region(lead))
    straps = [polygon for polygon in met4.each()
              if not band_cuts.interacting(db.Region(polygon)).is_empty()
              and not lead_cuts.interacting(db.Region(polygon)).is_empty()]
    if len(straps) != 1:
        raise GreenhouseError(f"{path}: {len(straps)} met4 straps join the band's inner end to the P2 lead "
                              f"through via4, not one underpass")
    entry = _centre(band_cuts.interacting(db.Region(straps[0])))
    outlet = _centre(lead_cuts.interacting(db.Region(straps[0])))

    # met5 band from P1 to the underpass
    joins, widths = _band(band, ports["P1"][0], path)
    share = _project(entry, joins[-2], joins[-1])
    if not 0 < share <= 1:
        raise GreenhouseError(f"{path}: the underpass vias are not on the band's last run")
    joins[-1] = tuple(a + share * (b - a) for a, b in zip(joins[-2], joins[-1]))

    t5, t4 = stack.met5.thickness, stack.met4.thickness
    z5, z4 = stack.met5_bottom + t5 / 2, stack.met4_bottom + t4 / 2

    def point(xy, z):
        return (xy[0] * dbu, xy[1] * dbu, z)

    found = [Segment(f"band {index}", "met5", point(a, z5), point(b, z5), width * dbu, t5)
             for index, (a, b, width) in enumerate(zip(joins, joins[1:], widths))]

    # met4 underpass, then the P2 lead out to its far end
    _, _, strap_width = _strap_axis(straps[0], path, "met4 underpass")
    found.append(Segment("underpass", "met4", point(entry, z4), point(outlet, z4), strap_width * dbu, t4))
    low, high, lead_width = _strap_axis(lead, path, "P2 lead")
    share = _project(outlet, low, high)
    start = tuple(a + share * (b - a) for a, b in zip(low, high))
    end = high if share < 0.5 else low
    found.append(Segment("lead P2", "met5", point(start, z5), point(end, z5), lead_width * dbu, t5))
    return [segment for segment in found if segment.length > 0]


def inductance(gds_path, stack=None):
    """Greenhouse sum in H of the spiral drawn in gds_path."""
    return total(segments(gds_path, stack))


# comparison

def error_pct(value, reference):
    return 100 * (value / reference - 1)


def meets(error, tolerance=TOLERANCE):
    return abs(error) <= tolerance


CASE_FIELDS = {"name": str, "n": int, "w": float, "s": float, "r": float, "shield": bool}
MISS_FIELDS = {"name": str, "error_pct": float}
KINDS = {str: "text", int: "a whole number", float: "a number", bool: "true or false"}


def _field(entry, name, kind, where):
    if name not in entry:
        raise GreenhouseError(f"{where} has no '{name}'")
    value = entry[name]
    if kind is float:
        good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    elif kind is int:
        good = isinstance(value, int) and not isinstance(value, bool)
    else:
        good = isinstance(value, kind)
    if not good:
        raise GreenhouseError(f"{where}: '{name}' is {value!r}, not {KINDS[kind]}")
    return float(value) if kind is float else value


def _entries(table, key, fields, required, path):
    entries = table.get(key)
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise GreenhouseError(f"{path}: '{key}' must be a list of tables")
    found = {}
    for index, entry in enumerate(entries):
        where = f"{path}: {key} {index + 1}"
        unknown = sorted(set(entry) - set(fields))
        if unknown:
            raise GreenhouseError(f"{where} has unknown fields {', '.join(unknown)}")
        values = {name: _field(entry, name, fields[name], where) for name in required}
        for name in set(entry) - set(required):
            values[name] = _field(entry, name, fields[name], where)
        if values["name"] in found:
            raise GreenhouseError(f"{where}: '{values['name']}' is listed twice")
        found[values["name"]] = values
    return found


def read_cases(path):
    """Cases, tolerance and listed misses of a cases file, refused with the file named if garbled."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise GreenhouseError(f"{path}: cannot read the cases file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise GreenhouseError(f"{path}: not TOML ({error})") from None

    tolerance = _field(table, "tolerance_pct", float, str(path))
    cases = _entries(table, "case", CASE_FIELDS, ("name", "n", "w", "s", "r"), path)
    misses = _entries(table, "miss", MISS_FIELDS, tuple(MISS_FIELDS), path) if "miss" in table else {}
    if not cases:
        raise GreenhouseError(f"{path}: no cases")
    for name, miss in misses.items():
        if name not in cases:
            raise GreenhouseError(f"{path}: the listed miss '{name}' is no case")
        if meets(miss["error_pct"], tolerance):
            raise GreenhouseError(f"{path}: the listed miss '{name}' is recorded at {miss['error_pct']:g} %, "
                                  f"within the {tolerance:g} % tolerance")
    params = {name: spiral_layout.Params(n=case["n"], w=case["w"], s=case["s"], r=case["r"], shield=case.get("shield", True))
              for name, case in cases.items()}
    return params, tolerance, {name: miss["error_pct"] for name, miss in misses.items()}


def model_ls(gds_path, stack):
    """The pi model's Ls in H for the geometry measured in gds_path."""
    return PiModel(Geometry.from_measurement(measure(gds_path)), stack).ls


def table(rows, tolerance=TOLERANCE):
    """Lines of the comparison table; rows are (name, params, ls, greenhouse, listed) with H."""
    lines = [f"{'case':16s} {'n':>3s} {'w':>6s} {'s':>5s} {'r':>7s} {'Ls nH':>8s} {'GH nH':>8s} {'error %':>8s}"]
    for name, p, ls, reference, listed in rows:
        error = error_pct(ls, reference)
        note = " listed miss" if listed else ("" if meets(error, tolerance) else " MISS")
        lines.append(f"{name:16s} {p.n:3d} {p.w:6g} {p.s:5g} {p.r:7g} {ls * 1e9:8.3f} {reference * 1e9:8.3f} "
                     f"{error:+8.2f}{note}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nespi spiral greenhouse",
                                     description="Greenhouse sum of spiral GDS files, or of a cases file's coils "
                                                 "against the model's Ls.")
    parser.add_argument("gds", nargs="*", type=given, help="spiral GDS files")
    parser.add_argument("--cases", type=given, help="TOML cases file; each case is drawn into a temporary folder")
    parser.add_argument("--corner", default="nom", help="metal corner: nom, high or low")
    args = parser.parse_args(argv)
    if not args.gds and not args.cases:
        parser.error("give a GDS or --cases")
    try:
        stack = read_stack(corner=args.corner)
        for gds in args.gds:
            start = time.perf_counter()
            found = segments(gds, stack)
            value = total(found)
            print(f"{gds}: {value * 1e9:.4f} nH from {len(found)} segments "
                  f"({time.perf_counter() - start:.2f} s), model Ls {model_ls(gds, stack) * 1e9:.4f} nH")
        if args.cases:
            params, tolerance, misses = read_cases(args.cases)
            rows = []
            with tempfile.TemporaryDirectory() as folder:
                for name, p in params.items():
                    gds = Path(folder, f"{name}.gds")
                    spiral_layout.write(gds, p, stack)
                    rows.append((name, p, model_ls(gds, stack), inductance(gds, stack), name in misses))
            print("\n".join(table(rows, tolerance)))
    except (ValueError, OSError) as error:
        print(f"greenhouse: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
