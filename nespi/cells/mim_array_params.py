"""Parameters of the MiM array, shared by its layout and netlist generators (no klayout here)."""

import dataclasses
import functools
import math
import re

from ..grid import to_dbu
from ..stack import StackError, kit_dir, read_mim
from .devices import kit_defaults, whole

DEVICES = ("cap_mim_m3_1",)
PORTS = ["TOP", "BOT"]


@dataclasses.dataclass(frozen=True)
class MimParams:
    name: str = "nespi_mim_array"
    device: str = "cap_mim_m3_1"
    unit: float = 12.71         # um, side of a square unit's capm
    rows: int = 2
    columns: int = 2
    units: int = 4              # wired in parallel, row by row from the lower left
    ring: bool = True           # a ring of dummy units, both plates on BOT


# The series MiM of the match (1323.8 fF at nom) and the 10 pF bypass on VB,
# which matches nothing and so has no ring.
DEFAULT = MimParams()
CONFIGS = {"default": DEFAULT,
           "bypass": MimParams(name="nespi_mim_bypass", unit=23.42, rows=3, columns=3, units=9, ring=False)}


@dataclasses.dataclass(frozen=True)
class Mim:
    name: str
    wmin: float         # um
    wmax: float         # um

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


@functools.lru_cache(maxsize=None)
def mim(name, pdk_root=None, pdk=None):
    """The kit's MiM by name, its side limits from the kit's Magic device defaults."""
    if name not in DEVICES:
        raise ValueError(f"device = {name!r} is not a MiM the array draws; use {', '.join(DEVICES)}")
    values = kit_defaults(name, ("wmin", "wmax", "lmin", "lmax"), pdk_root, pdk)
    # the units are square, so the tighter of the two sides holds
    return Mim(name, max(values["wmin"], values["lmin"]), min(values["wmax"], values["lmax"]))


def check(p):
    device = mim(p.device)
    if not isinstance(p.unit, (int, float)) or isinstance(p.unit, bool) or not 0 < p.unit < math.inf:
        raise ValueError(f"unit = {p.unit!r} must be a positive, finite number of um")
    if p.unit < device.wmin:
        raise ValueError(f"unit = {p.unit:g} um is under the kit's minimum side of {device.wmin:g} um for {device.name}")
    if p.unit > device.wmax:
        raise ValueError(f"unit = {p.unit:g} um is over the kit's maximum side of {device.wmax:g} um for {device.name}")
    to_dbu(p.unit, "unit")
    whole("rows", p.rows, 1)
    whole("columns", p.columns, 1)
    whole("units", p.units, 1)
    if p.units > p.rows * p.columns:
        raise ValueError(f"units = {p.units} do not fit {p.rows} rows of {p.columns} columns "
                         f"(at most {p.rows * p.columns})")
    if not isinstance(p.ring, bool):
        raise ValueError(f"ring = {p.ring!r} must be true or false")
    if not isinstance(p.name, str) or not re.fullmatch(r"[A-Za-z_]\w*", p.name):
        raise ValueError(f"name = {p.name!r} must be a cell name of letters, digits and underscores")
    return device


def placement(p):
    """Rows from the bottom, each a list of 'TOP' (a used unit) or 'dummy', ring included."""
    inner = [["TOP" if row * p.columns + column < p.units else "dummy" for column in range(p.columns)]
             for row in range(p.rows)]
    if not p.ring:
        return inner
    edge = ["dummy"] * (p.columns + 2)
    return [edge] + [["dummy"] + row + ["dummy"] for row in inner] + [edge]


def area(p):
    """um2 of capm wired between TOP and BOT."""
    return p.units * p.unit ** 2


def perimeter(p):
    """um of capm edge wired between TOP and BOT."""
    return p.units * 4 * p.unit


# the legacy camimc and cpmimc, which signoff includes with each MiM corner
RESCAP = {"nom": "res_typical__cap_typical__lin.spice", "high": "res_high__cap_high__lin.spice",
          "low": "res_low__cap_low__lin.spice"}
MODEL_FORM = (r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", r"lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}",
              r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\b")


def kit_terms(corner="nom", pdk_root=None, pdk=None):
    """The kit's cap_mim_m3_1 at a MiM corner (nom, high, low), in F/um2, um and F/um.

    area_cap and dw are what the continuous model simulates, area_cap (w + dw) (l + dw).
    camimc and cpmimc are the kit's area and perimeter terms of the same device,
    which no model in the kit's combined library uses.
    """
    if corner not in RESCAP:
        raise StackError(f"MiM corner {corner!r} is not one of {', '.join(RESCAP)}")
    kit = kit_dir(pdk_root, pdk) / "libs.tech/combined"
    models = kit / "continuous/models_capacitors.spice"
    try:
        text = models.read_text()
    except OSError as error:
        raise StackError(f"{models}: cannot read the kit's capacitor models ({error.strerror})") from None
    body = re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise StackError(f"{models}: no subcircuit sky130_fd_pr__cap_mim_m3_1")
    for form in MODEL_FORM:
        if not re.search(form, body.group(0).replace(" ", "")):
            raise StackError(f"{models}: sky130_fd_pr__cap_mim_m3_1 is no longer area_cap (w + dw) (l + dw)")
    mim_corner = read_mim(pdk_root, pdk, corner)

    legacy = kit / "rescap" / RESCAP[corner]
    try:
        text = legacy.read_text()
    except OSError as error:
        raise StackError(f"{legacy}: cannot read the kit's MiM corner ({error.strerror})") from None
    values = {}
    for name in ("camimc", "cpmimc"):
        found = re.findall(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)\s*(?:;.*)?$", text, re.M)
        if len(found) != 1:
            raise StackError(f"{legacy}: {len(found)} readable lines for {name}, expected one")
        values[name] = float(found[0])
    return {"area_cap": mim_corner.area_cap, "dw": mim_corner.dw, **values}


def wiring(text, first, second):
    """F of the capacitors that an extracted netlist puts between two nets, in either order."""
    if not re.search(r"^\.subckt\s", text, re.M | re.I):
        raise ValueError("the extracted netlist holds no subcircuit")
    nets = set()
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"extracted capacitor cannot be read: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"extracted capacitor cannot be read: {line!r}") from None
        nets.update(fields[1:3])
        if {fields[1], fields[2]} == {first, second}:
            total += value
    for net in (first, second):
        if net not in nets:
            raise ValueError(f"net {net} has no wiring capacitance in the extracted netlist")
    return total
