"""Parameters of nespi_pnp_array, shared by its layout and netlist generators."""

import dataclasses
import functools
import itertools
import math
import re

from ..stack import StackError
from .devices import magic_tech, whole

CELL = "nespi_pnp_array"
DEVICES = ("pnp_05v5",)
PORTS = ["E1", "E8", "B", "VSS"]


@dataclasses.dataclass(frozen=True)
class Params:
    device: str = "pnp_05v5"
    emitter: float = 3.40       # um, side of the square emitter
    rows: int = 3
    columns: int = 3
    centre: int = 1             # units joined as E1, around the array's middle


DEFAULT = Params()
# The 0.68 um model's nf of 1.028 puts its dVbe about 4 % over U_T ln 8, so
# the PTAT array takes the 3.40 um emitter, whose nf is 1.0009.
CONFIGS = {"default": DEFAULT, "small": Params(emitter=0.68)}


@functools.lru_cache(maxsize=None)
def kit_emitters(pdk_root=None, pdk=None):
    """Emitter sides that the kit's Magic extraction names, each with its window on the emitter area (um2)."""
    path, text = magic_tech(pdk_root, pdk)
    found = {}
    pattern = (r"device\s+msubcircuit\s+sky130_fd_pr__pnp_05v5_W(\d+)p(\d+)L\1p\2\s+pnp\s+\S+[\s\\]+\S+"
               r"\s+a1>([\d.]+)\s+a1<([\d.]+)")
    for whole, fraction, low, high in re.findall(pattern, text):
        found[float(f"{whole}.{fraction}")] = (float(low), float(high))
    if not found:
        raise StackError(f"{path}: no fixed-size sky130_fd_pr__pnp_05v5 devices in the extraction rules")
    return found


def model(p):
    side = f"{p.emitter:.2f}".replace(".", "p")
    return f"sky130_fd_pr__{p.device}_W{side}L{side}"


def check(p):
    if p.device not in DEVICES:
        raise ValueError(f"device = {p.device!r} is not a bipolar the array draws; use one of {', '.join(DEVICES)}")
    sizes = kit_emitters()
    if not isinstance(p.emitter, (int, float)) or isinstance(p.emitter, bool) or \
            not any(abs(p.emitter - side) < 1e-9 for side in sizes):
        raise ValueError(f"emitter = {p.emitter!r} um is not a {p.device} that the kit offers; use one of "
                         f"{', '.join(f'{side:.2f}' for side in sorted(sizes))} um")
    whole("rows", p.rows, 1)
    whole("columns", p.columns, 1)
    whole("centre", p.centre, 1)
    units = p.rows * p.columns
    if p.centre > units - 1:
        raise ValueError(f"centre = {p.centre} leaves no unit for E8 in a {p.rows} x {p.columns} array; "
                         f"at most {units - 1}")
    if p.centre % 2 and not (p.rows % 2 and p.columns % 2):
        raise ValueError(f"centre = {p.centre} cannot be centred in a {p.rows} x {p.columns} array, which has no "
                         "middle unit; use an even count")
    return model(p)


def emitters(p):
    """E1 or E8 for each unit, row by row from the bottom.

    The centre units are the middle unit, when the count is odd, and then
    pairs that mirror each other through the middle, nearest first, so both
    devices have their centroid on the array's middle.
    """
    check(p)
    middle_row, middle_column = (p.rows - 1) / 2, (p.columns - 1) / 2

    def distance(place):
        row, column = place[0] - middle_row, place[1] - middle_column
        return row * row + column * column, math.atan2(row, column) % math.pi, place

    centre = set()
    for place in sorted(itertools.product(range(p.rows), range(p.columns)), key=distance):
        mirror = (p.rows - 1 - place[0], p.columns - 1 - place[1])
        if len(centre) == p.centre or place in centre:
            continue
        if mirror == place:
            if p.centre % 2:
                centre.add(place)
        elif p.centre - len(centre) >= 2:
            centre |= {place, mirror}
    return [["E1" if (row, column) in centre else "E8" for column in range(p.columns)] for row in range(p.rows)]
