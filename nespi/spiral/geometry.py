"""Octagonal spiral outline on the 5 nm grid, in integer database units (1 nm).

Every conductor edge is a line n.p = c with n one of the eight integer normals
(1, 0), (1, 1), ... and c an integer. Consecutive segments always meet an
orthogonal edge against a diagonal one or two orthogonal edges, so all vertices
are integer and on the grid when the constants are.
"""

import dataclasses
import math

from ..grid import DBU, GRID, snap, to_dbu  # noqa: F401

DIRECTIONS = {
    "E": (1, 0), "NE": (1, 1), "N": (0, 1), "NW": (-1, 1),
    "W": (-1, 0), "SW": (-1, -1), "S": (0, -1), "SE": (1, -1),
}
RING = ("E", "NE", "N", "NW", "W", "SW", "S", "SE")


def diagonal(value_dbu):
    """Constant of a 45 degree line at perpendicular distance value, on the grid."""
    return snap(value_dbu * math.sqrt(2))


@dataclasses.dataclass(frozen=True)
class Segment:
    direction: str
    left: int   # constant of the left edge, n.p = left with n the left normal
    right: int  # constant of the right edge, left > right

    @property
    def normal(self):
        dx, dy = DIRECTIONS[self.direction]
        return (-dy, dx)


def _meet(n1, c1, n2, c2):
    det = n1[0] * n2[1] - n1[1] * n2[0]
    if det == 0:
        raise ValueError("parallel edges cannot meet")
    x_num = c1 * n2[1] - c2 * n1[1]
    y_num = n1[0] * c2 - n2[0] * c1
    if x_num % det or y_num % det:
        raise ValueError("edges meet off the database grid")
    return (x_num // det, y_num // det)


def outline(segments, start_cap, end_cap):
    """Polygon of a band polyline. Caps are the constants of the end lines across
    the first and last segments, along their directions."""
    first, last = segments[0], segments[-1]
    d0, d1 = DIRECTIONS[first.direction], DIRECTIONS[last.direction]
    left = [_meet(d0, start_cap, first.normal, first.left)]
    right = [_meet(d0, start_cap, first.normal, first.right)]
    for a, b in zip(segments, segments[1:]):
        left.append(_meet(a.normal, a.left, b.normal, b.left))
        right.append(_meet(a.normal, a.right, b.normal, b.right))
    left.append(_meet(d1, end_cap, last.normal, last.left))
    right.append(_meet(d1, end_cap, last.normal, last.right))
    return left + right[::-1], left, right


@dataclasses.dataclass(frozen=True)
class Rings:
    """Edge constants of each turn, outermost first."""
    outer: tuple        # orthogonal apothem of the outer edge
    inner: tuple
    outer_diag: tuple   # x + y constant of the outer diagonal edge
    inner_diag: tuple
    width_diag: int
    space_diag: int


def rings(n, w, s, r):
    width_diag, space_diag = diagonal(w), diagonal(s)
    outer, inner, outer_diag, inner_diag = [], [], [], []
    o, od = r, diagonal(r)
    for _ in range(n):
        outer.append(o)
        inner.append(o - w)
        outer_diag.append(od)
        inner_diag.append(od - width_diag)
        o, od = o - w - s, od - width_diag - space_diag
    return Rings(tuple(outer), tuple(inner), tuple(outer_diag), tuple(inner_diag), width_diag, space_diag)


def ring_segments(ring, k):
    o, i, od, idg = ring.outer[k], ring.inner[k], ring.outer_diag[k], ring.inner_diag[k]
    return [Segment(d, -idg, -od) if len(d) == 2 else Segment(d, -i, -o) for d in RING]


@dataclasses.dataclass(frozen=True)
class Turns:
    polygon: list       # outline vertices of the met5 conductor
    lead_x: int         # left edge of the P1 lead
    end_x: int          # right edge of the inner end, where the underpass starts
    inner_top: int      # y of the inner end's upper edge
    inner_bottom: int
    ring: Rings
    jogs: tuple         # x - y constant of each jog's lower right edge


def turns(n, w, s, r, pad, lead_bottom):
    """Spiral from a P1 lead rising at the bottom, counter-clockwise, stepping in
    by one pitch on a 45 degree jog in the bottom flat of every turn. The inner
    end stops in the bottom flat, pad long, where the underpass via sits."""
    ring = rings(n, w, s, r)
    wd, sd = ring.width_diag, ring.space_diag

    # Jogs advance left by wd + sd per turn; centre the lead and the inner pad.
    span = (ring.inner[0] - ring.outer[-1]) - n * sd - (n - 1) * wd
    lead_x = snap((pad - w - span) / 2)

    start = lead_x + ring.inner[0]
    jogs, starts = [], [start]
    for _ in range(n - 1):
        jogs.append(start - sd)
        start = start - sd - wd
        starts.append(start)
    end_x = starts[-1] - sd - ring.outer[-1]

    segments = [Segment("N", -lead_x, -(lead_x + w))]
    for k in range(n):
        body = ring_segments(ring, k)
        segments += body + [body[0]]
        if k < n - 1:
            segments.append(Segment("NE", -jogs[k] + wd, -jogs[k]))
    polygon, left, right = outline(segments, lead_bottom, end_x)
    _check_turns(n, w, s, r, pad, segments, left, right, end_x)
    return Turns(polygon, lead_x, end_x, -ring.inner[-1], -ring.outer[-1], ring, tuple(jogs))


def _check_turns(n, w, s, r, pad, segments, left, right, end_x):
    """Every bottom-flat piece must run forward on both edges, and the inner end
    must hold the via pad; otherwise the turns do not fit inside r."""
    problem = None
    for index, segment in enumerate(segments):
        if segment.direction != "E":
            continue
        for chain in (left, right):
            a, b = chain[index], chain[index + 1]
            if b[0] <= a[0]:
                problem = "a bottom-flat piece runs backwards"
    last_bend = max(left[-2][0], right[-2][0])
    if end_x - pad < last_bend:
        problem = "the inner turn's flat is too short for the via pad"
    if problem:
        raise ValueError(f"n = {n} turns do not fit in r = {r * DBU:g} um at w = {w * DBU:g} um, "
                         f"s = {s * DBU:g} um: {problem}")
