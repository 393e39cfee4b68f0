"""Parameters of nespi_bias, shared by its layout and netlist generators; no klayout here."""

import dataclasses

from . import pnp_array_params, xres_params
from .devices import check_size, mos, whole
from .mim_array_params import MimParams
from .mim_array_params import check as check_mim
from .params import BODY, RowUnit, interdigitate

CELL = "nespi_bias"
PORTS = ["VDD", "VSS", "IOUT"]
NETS = ["PG", "EA", "RB", "EB", "NG", "LD", "TAIL", "SU"]



@dataclasses.dataclass(frozen=True)
class BiasParams:
    ratio: int = 1              # output leg units over one core leg
    pmos_w: float = 2.0         # um, bank and OTA load units
    pmos_l: float = 4.0
    load_units: int = 2         # per side of the OTA load mirror, ABBA
    pair_w: float = 10.0        # um, OTA input units
    pair_l: float = 2.0
    pair_units: int = 4         # per side, ABBA over BAAB
    nmos_w: float = 2.0         # um, tail mirror and start-up units
    nmos_l: float = 4.0
    tail_diode: int = 3         # NG diode units against one tail unit
    dummies: int = 1            # at each end of every row
    pnp: str = "default"        # configuration of nespi_pnp_array
    xres: str = "ptat"          # configuration of nespi_xres_array
    mim: MimParams = MimParams(name="nespi_mim_comp", unit=22.2, rows=1, columns=1, units=1, ring=False)


DEFAULT = BiasParams()
CONFIGS = {"default": DEFAULT}


def check(p):
    for device, w, l in (("pfet_01v8", p.pmos_w, p.pmos_l), ("nfet_01v8", p.pair_w, p.pair_l),
                         ("nfet_01v8", p.nmos_w, p.nmos_l)):
        check_size(mos(device), w, l)
    whole("ratio", p.ratio, 1)
    whole("load_units", p.load_units, 1)
    whole("pair_units", p.pair_units, 2)
    if p.pair_units % 2:
        raise ValueError(f"pair_units = {p.pair_units} per side must be even for a common centroid")
    whole("tail_diode", p.tail_diode, 1)
    whole("dummies", p.dummies, 1)
    if p.pnp not in pnp_array_params.CONFIGS:
        raise ValueError(f"pnp = {p.pnp!r} is not a configuration of {pnp_array_params.CELL}; use one of "
                         f"{', '.join(sorted(pnp_array_params.CONFIGS))}")
    if p.xres not in xres_params.CONFIGS:
        raise ValueError(f"xres = {p.xres!r} is not a configuration of {xres_params.CELL}; use one of "
                         f"{', '.join(sorted(xres_params.CONFIGS))}")
    check_mim(p.mim)
    return p


def _row(name, device, w, l, units, dummies):
    body = BODY[mos(device).polarity]
    dummy = RowUnit(name, device, w, l, body, body, body, body)
    return [dummy] * dummies + [RowUnit(name, device, w, l, *unit, body) for unit in units] + [dummy] * dummies


def devices(p=DEFAULT):
    """Every MOS unit by named row, each a list of drawn rows from the bottom, dummies included.

    The core legs (EA, RB), the output leg (IOUT) and the tail reference (NG)
    share one interdigitated row of the bank. The start-up switch sits in the
    OTA load row and the start-up pull-downs in the tail row, so every row
    holds one device size.
    """
    check(p)
    pmos, nmos = "pfet_01v8", "nfet_01v8"

    # PMOS bank, gates on PG
    legs = interdigitate({"EA": 1, "RB": 1, "IOUT": p.ratio, "NG": 1})
    bank = [(drain, "PG", "VDD") for drain in legs]

    # OTA load mirror and the start-up switch
    side = {"A": ("LD", "LD", "VDD"), "B": ("PG", "LD", "VDD")}
    load = [side[letter] for letter in ("ABBA" * p.load_units)[: 2 * p.load_units]] + [("SU", "EA", "PG")]

    # OTA input pair: side A senses EA and drives PG, side B senses RB into the load diode
    side = {"A": ("PG", "EA", "TAIL"), "B": ("LD", "RB", "TAIL")}
    first = ("ABBA" * p.pair_units)[: p.pair_units]
    pair = [[side[letter] for letter in row] for row in (first, first.translate(str.maketrans("AB", "BA")))]

    # tail mirror from NG, then the start-up pull-downs. With no current the switch
    # passes PG to SU and the SU unit pulls PG down; once the core runs, the NG unit
    # holds SU low and PG - EA stays under the switch's threshold.
    half = p.tail_diode // 2
    tail = ([("NG", "NG", "VSS")] * half + [("TAIL", "NG", "VSS")] + [("NG", "NG", "VSS")] * (p.tail_diode - half)
            + [("SU", "NG", "VSS"), ("PG", "SU", "VSS")])

    return {
        "pbank": [_row("pbank", pmos, p.pmos_w, p.pmos_l, bank, p.dummies)],
        "ota_load": [_row("ota_load", pmos, p.pmos_w, p.pmos_l, load, p.dummies)],
        "ota_pair": [_row("ota_pair", nmos, p.pair_w, p.pair_l, units, p.dummies) for units in pair],
        "tail": [_row("tail", nmos, p.nmos_w, p.nmos_l, tail, p.dummies)],
    }


def passives(p=DEFAULT):
    """(cell, parameters, {port: net}) of the pnp array, the PTAT resistor and the compensation MiM."""
    check(p)
    return {
        "pnp": (pnp_array_params.CELL, pnp_array_params.CONFIGS[p.pnp],
                {"E1": "EA", "E8": "EB", "B": "VSS", "VSS": "VSS"}),
        "xres": (xres_params.CELL, xres_params.CONFIGS[p.xres], {"P": "RB", "N": "EB", "VSS": "VSS"}),
        "mim": (p.mim.name, p.mim, {"TOP": "PG", "BOT": "VDD"}),
    }
