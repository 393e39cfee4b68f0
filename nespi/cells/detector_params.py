"""Parameters of nespi_detector, shared by its layout and netlist generators; no klayout here."""

import dataclasses

from . import mim_array_params, xres_params
from .devices import check_size, mos, whole
from .mim_array_params import MimParams
from .mim_array_params import check as check_mim
from .params import BODY, RowUnit
from .xres_params import Params as XresParams

CELL = "nespi_detector"
PORTS = ["VDD", "VSS", "DET", "VB", "IBIAS", "OUTP", "OUTN"]
NETS = ["DP", "DN"]



@dataclasses.dataclass(frozen=True)
class DetectorParams:
    w: float = 2.5              # um, one unit of MN1, MN2 and MN0
    l: float = 2.5
    units: int = 4              # per side of the pair, ABBA over BAAB
    diode_units: int = 4        # MN0
    dummies: int = 1            # at each end of every row
    load: XresParams = xres_params.CONFIGS["load"]
    filter: XresParams = xres_params.CONFIGS["ptat"]
    link: XresParams = XresParams(l=2.0, units=1)
    capacitor: MimParams = MimParams(name="nespi_mim_filter", unit=25.35, rows=1, columns=1, units=1, ring=False)
    bypass: MimParams = mim_array_params.CONFIGS["bypass"]


DEFAULT = DetectorParams()
CONFIGS = {"default": DEFAULT}

# Each resistor configuration is drawn and netlisted under a name of its own,
# because every configuration of nespi_xres_array would otherwise share one cell name.
RESISTOR_CELLS = {"load": "nespi_xres_load", "filter": xres_params.CELL, "link": "nespi_xres_link"}


def check(p):
    check_size(mos("nfet_01v8"), p.w, p.l)
    whole("units", p.units, 2)
    if p.units % 2:
        raise ValueError(f"units = {p.units} per side must be even for a common centroid")
    whole("diode_units", p.diode_units, 1)
    whole("dummies", p.dummies, 1)
    for name in RESISTOR_CELLS:
        resistor = getattr(p, name)
        if not isinstance(resistor, XresParams):
            raise ValueError(f"{name} = {resistor!r} must be {xres_params.CELL} parameters")
        xres_params.check(resistor)
    for name in ("capacitor", "bypass"):
        capacitor = getattr(p, name)
        if not isinstance(capacitor, MimParams):
            raise ValueError(f"{name} = {capacitor!r} must be MiM array parameters")
        check_mim(capacitor)
    if p.capacitor.name == p.bypass.name and p.capacitor != p.bypass:
        raise ValueError(f"the filter MiM and the bypass are both named {p.capacitor.name} with different sizes")
    return p


def _row(name, w, l, units, dummies):
    device = "nfet_01v8"
    body = BODY[mos(device).polarity]
    dummy = RowUnit(name, device, w, l, body, body, body, body)
    return [dummy] * dummies + [RowUnit(name, device, w, l, *unit, body) for unit in units] + [dummy] * dummies


def devices(p=DEFAULT):
    """Every MOS unit by named row, each a list of drawn rows from the bottom, dummies included.

    MN1 (side A, gate DET, drain DP) and MN2 (side B, gate VB, drain DN) are
    drawn as the pair primitive draws its 2-D centroid, ABBA over BAAB. MN0,
    the diode on IBIAS, has a row of its own of the same unit size.
    """
    check(p)
    side = {"A": ("DP", "DET", "VSS"), "B": ("DN", "VB", "VSS")}
    first = ("ABBA" * p.units)[: p.units]
    pair = [[side[letter] for letter in row] for row in (first, first.translate(str.maketrans("AB", "BA")))]
    diode = [("IBIAS", "IBIAS", "VSS")] * p.diode_units
    return {
        "pair": [_row("pair", p.w, p.l, units, p.dummies) for units in pair],
        "diode": [_row("diode", p.w, p.l, diode, p.dummies)],
    }


def generator(params):
    """Module under nespi.cells and nespi.netlists that draws or netlists a passive."""
    return "xres_array" if isinstance(params, XresParams) else "mim_array"


def passives(p=DEFAULT):
    """(cell, parameters, {port: net}) of every resistor and MiM array.

    The link joins MN0's diode on IBIAS to VB, so that the two ports stay two
    nets; it carries no DC current.
    """
    check(p)
    load, section, link = (RESISTOR_CELLS[name] for name in ("load", "filter", "link"))
    return {
        "load_p": (load, p.load, {"P": "VDD", "N": "DP", "VSS": "VSS"}),
        "load_n": (load, p.load, {"P": "VDD", "N": "DN", "VSS": "VSS"}),
        "filter_p": (section, p.filter, {"P": "DP", "N": "OUTP", "VSS": "VSS"}),
        "filter_n": (section, p.filter, {"P": "DN", "N": "OUTN", "VSS": "VSS"}),
        "capacitor_p": (p.capacitor.name, p.capacitor, {"TOP": "OUTP", "BOT": "VSS"}),
        "capacitor_n": (p.capacitor.name, p.capacitor, {"TOP": "OUTN", "BOT": "VSS"}),
        "bypass": (p.bypass.name, p.bypass, {"TOP": "VB", "BOT": "VSS"}),
        "link": (link, p.link, {"P": "IBIAS", "N": "VB", "VSS": "VSS"}),
    }
