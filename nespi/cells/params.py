"""Parameters of the transistor primitives, shared by their layout and netlist generators."""

import dataclasses
import math
import typing

from ..grid import to_dbu
from .devices import check_size, mos, whole

MIRROR_CELLS = {"n": "nespi_nmirror", "p": "nespi_pmirror"}
PAIR_CELL = "nespi_ccpair"
BODY = {"n": "VSS", "p": "VDD"}
PATTERNS = ("abba", "2d")


@dataclasses.dataclass(frozen=True)
class Unit:
    gate: str
    drain: str
    source: str

    def dummy(self, body):
        return self.gate == self.drain == self.source == body


class RowUnit(typing.NamedTuple):
    """One MOS unit of an assembled cell's named row, with its size and nets."""
    row: str
    device: str
    w: float            # um
    l: float            # um
    drain: str
    gate: str
    source: str
    body: str

    def dummy(self):
        return self.drain == self.gate == self.source == self.body


@dataclasses.dataclass(frozen=True)
class MirrorParams:
    device: str = "nfet_01v8"
    w: float = 2.0              # um, one unit finger
    l: float = 4.0              # um
    ratio: tuple = (1, 4)       # output legs over the reference
    fingers: int = 1            # unit fingers of the reference
    dummies: int = 1            # at each end
    long_channel: bool = True


@dataclasses.dataclass(frozen=True)
class PairParams:
    device: str = "nfet_01v8"
    w: float = 2.5              # um, one unit
    l: float = 2.5              # um
    units: int = 4              # per side
    pattern: str = "2d"         # "abba": one row; "2d": ABBA over BAAB
    dummies: int = 1            # at each end of every row
    long_channel: bool = True


DEFAULTS = {"nespi_nmirror": MirrorParams(), "nespi_pmirror": MirrorParams(device="pfet_01v8"),
            PAIR_CELL: PairParams()}


def _device(p):
    device = mos(p.device)
    check_size(device, p.w, p.l, p.long_channel)
    to_dbu(p.w, "w")
    to_dbu(p.l, "l")
    return device


def check_mirror(p):
    device = _device(p)
    if p.fingers == 0:
        raise ValueError("fingers = 0: the reference needs at least 1 unit finger")
    whole("fingers", p.fingers, 1)
    whole("dummies", p.dummies, 1)
    if not isinstance(p.ratio, tuple) or not p.ratio:
        raise ValueError(f"ratio = {p.ratio!r} must be a tuple of at least one output leg")
    for leg, ratio in enumerate(p.ratio, 1):
        if not isinstance(ratio, (int, float)) or isinstance(ratio, bool) or not 0 < ratio < math.inf:
            raise ValueError(f"ratio of OUT{leg} = {ratio!r} must be a positive, finite number")
        units = ratio * p.fingers
        if abs(units - round(units)) > 1e-9:
            raise ValueError(f"ratio of OUT{leg} = {ratio:g} gives {units:g} unit fingers with fingers = "
                             f"{p.fingers}; every leg must be a whole number of units")
    return device


def check_pair(p):
    device = _device(p)
    whole("units", p.units, 2)
    if p.units % 2:
        raise ValueError(f"units = {p.units} per side must be even for a common centroid")
    whole("dummies", p.dummies, 1)
    if p.pattern not in PATTERNS:
        raise ValueError(f"pattern = {p.pattern!r} must be one of {', '.join(PATTERNS)}")
    return device


def mirror_legs(p):
    """Units of each drain net, reference first."""
    legs = {"IREF": p.fingers}
    for leg, ratio in enumerate(p.ratio, 1):
        legs[f"OUT{leg}"] = round(ratio * p.fingers)
    return legs


def interdigitate(counts):
    """Net names along a row, each net's centroid as near the row's centre as its count allows.

    Odd counts put one unit each on the most central places. The rest go out in
    mirror-image pairs from the centre, each pair to the net furthest behind its
    share, so large legs do not bunch up.
    """
    total = sum(counts.values())
    order = sorted(range(total), key=lambda place: (abs(2 * place - (total - 1)), place))
    row = [None] * total
    free = list(order)
    for net, count in counts.items():
        if count % 2:
            row[free.pop(0)] = net
    pairs = sorted(((place, total - 1 - place) for place in free if place < total - 1 - place),
                   key=lambda pair: pair[1] - pair[0])
    share = {net: count // 2 for net, count in counts.items()}
    placed = dict.fromkeys(counts, 0)
    for step, (first, second) in enumerate(pairs, 1):
        behind = {net: share[net] * step / len(pairs) - placed[net] for net in counts if placed[net] < share[net]}
        net = max(behind, key=lambda name: (behind[name], -list(counts).index(name)))
        row[first] = row[second] = net
        placed[net] += 1
    if None in row:
        raise ValueError(f"cannot place {counts} in mirror-image pairs")
    return row


def mirror_rows(p):
    """One row of units: dummies, the interdigitated legs, dummies."""
    body = BODY[mos(p.device).polarity]
    dummy = Unit(body, body, body)
    legs = [Unit("IREF", net, body) for net in interdigitate(mirror_legs(p))]
    return [[dummy] * p.dummies + legs + [dummy] * p.dummies]


def pair_sides(p):
    """Side letters per row: ABBA repeated, or ABBA over its complement."""
    if p.pattern == "abba":
        return [("ABBA" * (p.units // 2))[: 2 * p.units]]
    first = ("ABBA" * p.units)[: p.units]
    return [first, first.translate(str.maketrans("AB", "BA"))]


def pair_rows(p):
    body = BODY[mos(p.device).polarity]
    dummy = Unit(body, body, body)
    unit = {"A": Unit("GA", "DA", "S"), "B": Unit("GB", "DB", "S")}
    return [[dummy] * p.dummies + [unit[side] for side in row] + [dummy] * p.dummies for row in pair_sides(p)]


def mirror_ports(p):
    body = BODY[mos(p.device).polarity]
    return list(mirror_legs(p)) + [body]


def pair_ports(p):
    return ["DA", "DB", "GA", "GB", "S", BODY[mos(p.device).polarity]]


def gate_area(p):
    """um2 of gate on each side of a pair."""
    return p.units * p.w * p.l
