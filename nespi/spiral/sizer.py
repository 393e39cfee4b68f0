"""Coil sizer: the geometry with the best Q for a target L at a frequency (inductor thesis, section 6.5)."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from ..grid import to_dbu
from . import layout
from .model import TNOM, Geometry, PiModel, _drawn_shield, check_frequency, series_inductance, wheeler

# search grid; the thesis fixes the spacing and steps n, w and r
TURNS = range(2, 15)
WIDTHS = np.arange(2.0, 30.5, 1.0)
SHIELD_STEP = 5.0       # um of r between the shields drawn for the search
L_TOLERANCE = 0.005     # relative, between the found coil's L and the target
LOW_FREQUENCY = 1e6     # Hz, where the article's inductance is read

# coil article, figure 8
ARTICLE = {"n": 3, "w": 10.0, "s": 2.0, "l": 2.5e-9, "d_out": 209.5}
ARTICLE_TOLERANCE = 0.5   # um of outer diameter


@dataclasses.dataclass(frozen=True)
class Coil:
    params: layout.Params
    l: float            # H, Im(Z)/omega at the frequency
    q: float
    area: float         # um2, cell bounding box

    @property
    def d_out(self):
        return 2 * self.params.r


class SizeError(ValueError):
    pass


def _positive(value, name, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizeError(f"{name} = {value!r} must be a positive number of {unit}")
    return float(value)


def check_spacing(s, stack):
    """Refuse a spacing that is not a number, under met5's minimum or off the 5 nm grid."""
    if isinstance(s, bool) or not isinstance(s, (int, float)) or not math.isfinite(s):
        raise SizeError(f"s = {s!r} must be a finite number of um")
    if s < stack.met5.min_space:
        raise SizeError(f"s = {s:g} um is under met5's minimum spacing of {stack.met5.min_space:g} um")
    to_dbu(s, "s")
    return float(s)


def _on_grid(value):
    step = layout.GRID * layout.DBU
    return round(round(value / step) * step, 6)


def _ls(n, w, s, r, stack):
    """Series inductance of the drawn coil, H, as the model takes it."""
    return sum(series_inductance(Geometry.from_params(layout.Params(n=n, w=w, s=s, r=r, shield=False)), stack))


def radius_range(n, w, s, area_bound):
    """Smallest and largest r that hold n turns and fit the area bound, um."""
    low = n * (w + s) - s + 1.0
    return low, layout.largest_r(layout.Params(n=n, w=w, s=s, r=low), area_bound)


def model_of(params, stack, frequency, exact=False):
    """Pi model of a candidate. The search takes the shield drawn at r rounded up
    to SHIELD_STEP, which changes Q by well under 0.1 %, so it draws only a few."""
    if exact or not params.shield:
        return PiModel(Geometry.from_params(params, stack), stack, frequency=frequency)
    geometry = Geometry.from_params(dataclasses.replace(params, shield=False), stack)
    r = SHIELD_STEP * math.ceil(params.r / SHIELD_STEP)
    shield = _drawn_shield(r, params.margin, params.frame, params.strip, params.slot)
    return PiModel(dataclasses.replace(geometry, shield=shield), stack, frequency=frequency)


def impedance(model, frequency, port, temp=TNOM):
    """Z of the coil at one frequency, differential or with P2 on ground."""
    y = model.y_matrix(frequency, temp)
    if port == "se":
        return 1 / y[0, 0]
    z = np.linalg.inv(y)
    return z[0, 0] + z[1, 1] - z[0, 1] - z[1, 0]


def drawable(params, stack):
    try:
        layout.check_params(params, stack)
    except ValueError:
        return False
    return True


def evaluate(params, stack, frequency, port, exact=False):
    model = model_of(params, stack, frequency, exact)
    z = impedance(model, frequency, port)
    return Coil(params, z.imag / (2 * math.pi * frequency), z.imag / z.real, layout.cell_area(params))


def radius_for(target, n, w, s, stack, frequency, port="diff", area_bound=layout.MAX_CELL_AREA, shield=True):
    """r on the grid that gives the target L at the frequency, or None where none does."""
    low, high = radius_range(n, w, s, area_bound)
    if high <= low or _ls(n, w, s, high, stack) < target * 0.5:
        return None

    # Ls alone first, then correct for the capacitance's share of L at the frequency
    goal = target
    r = None
    for _ in range(4):
        if not _ls(n, w, s, low, stack) < goal < _ls(n, w, s, high, stack):
            return None
        r = _on_grid(brentq(lambda radius: _ls(n, w, s, radius, stack) - goal, low, high, xtol=1e-4))
        if frequency <= LOW_FREQUENCY:
            return r
        params = layout.Params(n=n, w=w, s=s, r=r, shield=shield)
        if not drawable(params, stack):
            return None
        coil = evaluate(params, stack, frequency, port)
        if coil.l <= 0:
            return None
        if abs(coil.l / target - 1) < L_TOLERANCE / 4:
            return r
        goal *= target / coil.l
    return r


def size(target, frequency, area_bound, stack, s=2.0, port="diff", shield=True):
    """Every coil in the grid that reaches the target, best Q first."""
    target = _positive(target, "target L", "henries")
    check_frequency(frequency, "frequency")
    area_bound = _positive(area_bound, "area bound", "um2")
    if area_bound > layout.MAX_CELL_AREA:
        raise SizeError(f"area bound = {area_bound:g} um2 is above the largest cell of {layout.MAX_CELL_AREA:g} um2")
    if port not in ("diff", "se"):
        raise SizeError(f"port = {port!r} must be diff or se")
    s = check_spacing(s, stack)

    found, largest = [], (0.0, None)
    for n in TURNS:
        for w in WIDTHS:
            w = float(w)
            if w < stack.met5.min_width:
                continue
            low, high = radius_range(n, w, s, area_bound)
            if high <= low:
                continue
            reach = _ls(n, w, s, high, stack)
            if reach > largest[0]:
                largest = (reach, (n, w, high))
            r = radius_for(target, n, w, s, stack, frequency, port, area_bound, shield)
            params = layout.Params(n=n, w=w, s=s, r=r, shield=shield) if r is not None else None
            if params is None or not drawable(params, stack):
                continue
            coil = evaluate(params, stack, frequency, port)
            if abs(coil.l / target - 1) <= L_TOLERANCE and coil.q > 0:
                found.append(coil)

    if not found:
        reach, where = largest
        detail = f" ({where[0]} turns of {where[1]:g} um at r {where[2]:g} um)" if where else ""
        raise SizeError(f"target L = {target * 1e9:.4g} nH is out of reach inside an area bound of "
                        f"{area_bound:g} um2: the largest series L there is {reach * 1e9:.4g} nH{detail}")
    best = best_of(found)
    found.remove(best)
    found.sort(key=lambda coil: coil.q, reverse=True)
    return [evaluate(best.params, stack, frequency, port, exact=True)] + found


def best_of(coils):
    return max(coils, key=lambda coil: coil.q)


def article_case(stack):
    """The coil article's example recomputed: outer diameter across the flats for
    2.5 nH at low frequency, by the model and by formula 1 alone."""
    n, w, s, target = ARTICLE["n"], ARTICLE["w"], ARTICLE["s"], ARTICLE["l"]
    r = radius_for(target, n, w, s, stack, LOW_FREQUENCY, area_bound=layout.MAX_CELL_AREA, shield=False)
    if r is None:
        raise SizeError("the coil article's example has no solution in the sizer's range")
    band = 2 * (n * w + (n - 1) * s)
    flats = brentq(lambda d: wheeler(n, d, d - band) - target, band + 1, 1000)
    corner = 1 / math.cos(math.pi / 8)
    corners = brentq(lambda d: wheeler(n, d, d - band * corner) - target, band * corner + 1, 1000)
    d_out = 2 * r
    return {
        "d_out": d_out, "expected": ARTICLE["d_out"], "error": d_out - ARTICLE["d_out"],
        "gates": article_gates(d_out),
        "formula_flats": flats, "formula_corners": corners,
    }


def article_gates(d_out):
    """Whether an outer diameter lands within the tolerance of the article's."""
    return abs(d_out - ARTICLE["d_out"]) <= ARTICLE_TOLERANCE


def article_report(case):
    lines = [f"coil article, N 3, w 10 um, s 2 um, 2.5 nH: sizer {case['d_out']:.2f} um across the flats "
             f"against {case['expected']:g} um ({case['error']:+.2f} um)"]
    if case["gates"]:
        lines.append(f"within {ARTICLE_TOLERANCE:g} um, so the case gates")
    else:
        lines.append(
            f"compared case, not gating: formula 1 alone gives {case['formula_flats']:.2f} um with the diameters "
            f"across the flats, as the model reads them, and {case['formula_corners']:.2f} um across the corners. "
            f"The sizer adds the leads and underpass, which shrink the coil further")
    return lines
