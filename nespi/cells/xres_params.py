"""Parameters of nespi_xres_array, shared by its layout and netlist generators; no klayout here."""

import dataclasses
import functools
import math
import re

from ..grid import to_dbu
from ..stack import StackError, kit_dir
from .devices import kit_defaults, magic_tech, whole

CELL = "nespi_xres_array"
DEVICE = "sky130_fd_pr__res_xhigh_po"
BODY = "VSS"
PORTS = ["P", "N", BODY]
CONNECTIONS = ("series", "parallel")


@dataclasses.dataclass(frozen=True)
class Params:
    w: float = 0.35             # um, one of the kit's fixed widths
    l: float = 18.33            # um, one unit between its contact heads
    units: int = 4
    connection: str = "series"
    dummies: int = 1            # at each end, both heads on VSS


# The PTAT resistor reads 539.95 kohm at tt in ngspice on the kit's model. The
# first-cut 0.35 x 94.5 um was Rs * L / W on drawn sizes; the model gives 697 kohm there.
DEFAULT = Params()
CONFIGS = {"ptat": DEFAULT,
           "load": Params(l=38.16, units=16)}     # a detector load, 4.50 Mohm


@functools.lru_cache(maxsize=None)
def widths(pdk_root=None, pdk=None):
    """{width in um: subcircuit} of every res_xhigh_po size in the kit's model file."""
    path = kit_dir(pdk_root, pdk) / "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise StackError(f"{path}: cannot read the kit's resistor models ({error.strerror})") from None
    found = {}
    for whole, fraction in re.findall(rf"^\.subckt\s+{DEVICE}_(\d+)p(\d+)\s", text, re.M | re.I):
        found[float(f"{whole}.{fraction}")] = f"{DEVICE}_{whole}p{fraction}"
    if not found:
        raise StackError(f"{path}: no {DEVICE}_* subcircuits")
    return dict(sorted(found.items()))


def lmin(model, pdk_root=None, pdk=None):
    """Shortest unit, um: the kit's Magic device default, or Magic's width rule on the body it extracts.

    Magic takes the body as the bar less 0.08 um of contact at each end and
    holds it to the uhrpoly width rule, so the kit's own lmin of 0.5 um fails
    its full DRC.
    """
    lmin = kit_defaults(model.removeprefix("sky130_fd_pr__"), ("lmin",), pdk_root, pdk)["lmin"]
    tech, rules = magic_tech(pdk_root, pdk)
    width = re.search(r"^\s*width\s+uhrpoly\s+(\d+)", rules, re.M)
    overlap = re.search(rf"^\s*device\s+rsubcircuit\s+{re.escape(model)}\s+uhrpoly\b(?:[^\n]|\\\n)*?l=l\+([0-9.]+)", rules, re.M)
    if not width or not overlap:
        raise StackError(f"{tech}: no uhrpoly width rule or no {model} device line with l=l+OVERLAP")
    return max(lmin, round(int(width.group(1)) / 1000 + float(overlap.group(1)), 3))


def check(p, pdk_root=None, pdk=None):
    """Refuse what the kit cannot build; returns the kit's subcircuit for the width."""
    offered = widths(pdk_root, pdk)
    if p.w not in offered:
        raise ValueError(f"w = {p.w!r} um is not a width of {DEVICE}; the kit offers "
                         f"{', '.join(f'{width:g}' for width in offered)} um")
    model = offered[p.w]
    if not isinstance(p.l, (int, float)) or isinstance(p.l, bool) or not 0 < p.l < math.inf:
        raise ValueError(f"l = {p.l!r} must be a positive, finite number of um")
    shortest = lmin(model, pdk_root, pdk)
    if p.l < shortest:
        raise ValueError(f"l = {p.l:g} um is under the minimum of {shortest:g} um for {model}")
    to_dbu(p.l, "l")
    whole("units", p.units, 1)
    whole("dummies", p.dummies, 1)
    if p.connection not in CONNECTIONS:
        raise ValueError(f"connection = {p.connection!r} must be one of {', '.join(CONNECTIONS)}")
    return model


def unit_nets(p):
    """(top, bottom) net of every drawn unit from left to right, dummies included.

    In series, unit k runs from node k to node k + 1 and the links alternate,
    bottom after even units and top after odd ones, so P is the top of the first
    unit and N the free head of the last.
    """
    dummy = [(BODY, BODY)] * p.dummies
    if p.connection == "parallel":
        return dummy + [("P", "N")] * p.units + dummy
    nodes = ["P"] + [f"L{index}" for index in range(1, p.units)] + ["N"]
    units = [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(p.units)]
    return dummy + units + dummy
