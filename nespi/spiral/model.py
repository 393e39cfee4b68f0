"""Lumped pi model of the spiral (inductor thesis, chapter 6) from its geometry and the kit's stack.

Series branch Ls + Rs(f) with Cp across it, and at each port Cox in series with
Rsub || Csub to VSS. Ls is the modified Wheeler formula of the coil article
(formula 1, table 1) plus the self inductance of the leads and the underpass
(inductor thesis eq. 6.1). Rs is eq. 6.20 with the effective skin depth
(t/w)^(1/3) delta of section 6.2.2. With the patterned shield, Rsub is the
shield's own resistance to its tie and Csub its capacitance to the substrate.
"""

import dataclasses
import functools
import math

import numpy as np

from ..stack import TNOM, kit_temperatures
from . import layout as spiral_layout

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
EPS_SI = 11.7
K1, K2 = 2.25, 3.55          # octagon, coil article table 1
F_MODEL = 0.85e9
# The inductor thesis holds eq. 6.20 and the pi model to measurements from 0.5 to
# 10 GHz (sections 5.1 and 6.2.2), so we state no range beyond that.
F_MAX = 10e9
# Far below this the shunt admittances vanish beside the series one and the Y
# matrix loses its precision (1 Hz reads 0.012 nH), so the range starts where
# the sizer reads the article's low-frequency inductance.
F_MIN = 1e6
DBU = spiral_layout.DBU
OCTAGON = 16 * math.tan(math.pi / 8)   # perimeter over apothem


@dataclasses.dataclass(frozen=True)
class Shield:
    rows: tuple         # (quadrant, low, high, start, end) of every strip, um across it and then outwards along it
    half_size: float    # um, centre to the frame's inner edge
    frame: float        # um, width of the li1 and met1 tie
    extent: float       # um2 of poly with its slots closed

    @property
    def strips(self):
        return len(self.rows)

    @functools.cached_property
    def table(self):
        """The rows as arrays, sorted by quadrant and then across."""
        rows = sorted(self.rows)
        names = ("low", "high", "start", "end")
        table = {name: np.array([row[index + 1] for row in rows], dtype=float) for index, name in enumerate(names)}
        table["quadrant"] = np.array([row[0] for row in rows])
        return table


@dataclasses.dataclass(frozen=True)
class Geometry:
    n: int
    w: float
    s: float
    r: float
    underpass_width: float
    underpass_length: float
    lead1: float        # met5 below the outer turn, P1 side
    lead2: float        # met5 below the outer turn, P2 side
    vias: int           # via4 cuts at each underpass end
    shield: Shield = None

    @property
    def inner(self):
        return self.r - self.n * self.w - (self.n - 1) * self.s

    def outer_edge(self, k):
        return self.r - k * (self.w + self.s)

    def turn_length(self, k):
        return OCTAGON * (self.outer_edge(k) - self.w / 2)

    @property
    def spiral_length(self):
        return sum(self.turn_length(k) for k in range(self.n))

    @classmethod
    def from_params(cls, p=spiral_layout.Params(), stack=None):
        """The geometry the generator draws for these parameters."""
        if stack:
            spiral_layout.check_params(p, stack)
        via = stack.via4 if stack else None
        size, space, margin = (via.size, via.space, max(via.enclosure_above, via.enclosure_below)) if via else (0.8, 0.8, 0.31)
        per_side = max(0, int((p.w - 2 * margin + space) // (size + space)))
        inner = p.r - p.n * p.w - (p.n - 1) * p.s
        below = p.margin + p.frame + p.lead
        return cls(
            n=p.n, w=p.w, s=p.s, r=p.r,
            underpass_width=p.w, underpass_length=p.r + p.s + p.w - inner,
            lead1=below, lead2=below - p.s, vias=per_side * per_side,
            shield=_drawn_shield(p.r, p.margin, p.frame, p.strip, p.slot) if p.shield else None,
        )

    @classmethod
    def from_measurement(cls, measured):
        """The geometry measured in a GDS by nespi.spiral.measure."""
        try:
            shield = measured["shield"]
            underpass = measured["underpass"]
            leads = measured["leads"]
            up = measured["rays"]["up"]
            n = _whole(measured["n"], "n")
            widths = _numbers(up["widths"], "rays.up.widths", n)
            spacings = _numbers(up["spacings"], "rays.up.spacings", n - 1)
            rows = None
            if shield["present"]:
                rows = tuple(sorted((str(row[0]), *_numbers(row[1:], "shield.rows", 4)) for row in shield["rows"]))
                if not rows:
                    raise ValueError("'shield.rows' is empty although the shield is present")
            return cls(
                n=n, w=float(np.mean(widths)),
                s=float(np.mean(spacings)) if spacings else 0.0,
                r=_number(measured["r"], "r"),
                underpass_width=_number(underpass["width"], "underpass.width"),
                underpass_length=_number(underpass["length"], "underpass.length"),
                lead1=_number(leads["P1"]["length"], "leads.P1.length"),
                lead2=_number(leads["P2"]["length"], "leads.P2.length"),
                vias=_whole(min(underpass["via4"].values()), "underpass.via4", least=0),
                shield=Shield(rows, _number(shield["half_size"], "shield.half_size"),
                              _number(shield["frame"]["width"], "shield.frame.width"),
                              _number(shield["extent_um2"], "shield.extent_um2")) if rows else None,
            )
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise ValueError(f"measurement lacks or garbles {error}") from None


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"'{name}' is {value!r}, not a number")
    return float(value)


def _whole(value, name, least=1):
    if _number(value, name) != int(value) or value < least:
        raise ValueError(f"'{name}' is {value!r}, not a whole number of at least {least}")
    return int(value)


def _numbers(values, name, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ValueError(f"'{name}' must hold {count} numbers, not {values!r:.60}")
    return [_number(value, name) for value in values]


@functools.lru_cache(maxsize=256)
def _drawn_shield(r, margin, frame, strip, slot):
    """The shield the generator draws around a coil of outer apothem r, read as the
    measurement reads it. Turns and width do not change it, so a search over them
    draws it once."""
    import klayout.db as db

    from .measure import strip_row

    p = spiral_layout.Params(r=r, margin=margin, frame=frame, strip=strip, slot=slot)
    half = spiral_layout.to_dbu(p.r + p.margin, "r")
    frame_out = half + spiral_layout.to_dbu(p.frame, "frame")
    strips = spiral_layout.shield_strips(p, half, frame_out)
    rows = tuple(sorted(tuple(strip_row(quadrant, box, (0, 0), DBU)) for quadrant, box in strips))
    poly = db.Region([box for _, box in strips])
    extent = round(spiral_layout.shield_extent(poly, spiral_layout.to_dbu(p.slot, "slot")).area() * DBU * DBU, 6)
    return Shield(rows, half * DBU, p.frame, extent)


def _octagon_x(apothem, y):
    """Extent of an octagon of this apothem at heights y (right half)."""
    y = np.abs(y)
    flat = apothem * math.tan(math.pi / 8)
    return np.where(y <= flat, apothem, np.maximum(0.0, apothem * math.sqrt(2) - y))


def _branch(f, cox, r, c):
    """Cox in series with R parallel C, as an admittance."""
    w = 2 * math.pi * f
    return 1 / (1 / (1j * w * cox) + r / (1 + 1j * w * r * c))


def check_frequency(f, name="freq"):
    """Refuse a frequency outside the model's range, F_MIN to F_MAX."""
    if isinstance(f, bool) or not isinstance(f, (int, float)) or not math.isfinite(f) or not F_MIN <= f <= F_MAX:
        raise ValueError(f"{name} = {f!r} Hz is outside the model's range, {F_MIN / 1e6:g} MHz "
                         f"to {F_MAX / 1e9:g} GHz")
    return float(f)


def check_temperature(temp, name="temp"):
    """Refuse a temperature outside the range that the kit's corners span."""
    low, high = kit_temperatures()
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp) \
            or not low <= temp <= high:
        raise ValueError(f"{name} = {temp!r} C is outside the kit's model range, {low:g} to {high:g} C")
    return float(temp)


@dataclasses.dataclass(frozen=True)
class Piece:
    """A straight run of one metal, written as the kit's resistor device."""
    name: str
    metal: str
    width: float
    length: float


def greenhouse_self(length, width, thickness):
    """Self inductance of a straight bar in H (inductor thesis eq. 6.1, lengths in um)."""
    if length <= 0:
        return 0.0
    wt = width + thickness
    return 0.2e-9 * length * 1e-3 * (math.log(2 * length / wt) + 0.50049 + wt / (3 * length))


def wheeler(n, d_out, d_in):
    """Modified Wheeler inductance of an octagon in H (coil article formula 1), diameters in um."""
    d_avg = (d_out + d_in) / 2
    fill = (d_out - d_in) / (d_out + d_in)
    return K1 * MU0 * n * n * d_avg * 1e-6 / (1 + K2 * fill)


def series_inductance(g, stack):
    """Formula 1 for the turns and eq. 6.1 for the leads and the underpass, H each."""
    t5, t4 = stack.met5.thickness, stack.met4.thickness
    leads = (greenhouse_self(g.lead1, g.w, t5) + greenhouse_self(g.lead2, g.underpass_width, t5)
             + greenhouse_self(g.underpass_length, g.underpass_width, t4))
    return wheeler(g.n, 2 * g.r, 2 * g.inner), leads


def skin_factor(f, thickness, width, resistivity):
    """Rs/Rdc of a bar (inductor thesis eq. 6.20 with delta_1D = (t/w)^(1/3) delta)."""
    if f <= 0:
        return 1.0
    delta = math.sqrt(resistivity / (math.pi * f * MU0)) * 1e6
    x = thickness / ((thickness / width) ** (1 / 3) * delta)
    if x < 1e-3:
        return 1.0
    return x / 2 * (math.sinh(x) + math.sin(x)) / (math.cosh(x) - math.cos(x))


def _fringe_kept(space, height):
    """Share of an edge's fringe left when a neighbour of the same layer faces it."""
    return 2 / math.pi * math.atan(space / height)


class PiModel:
    def __init__(self, geometry, stack, frequency=F_MODEL):
        self.geometry, self.stack = geometry, stack
        self.frequency = check_frequency(frequency)
        g, st = geometry, stack
        if g.inner <= 0:
            raise ValueError(f"n = {g.n} turns leave no hollow at r = {g.r} um")

        # series inductance
        self.l_wheeler, self.l_leads = series_inductance(g, st)
        self.ls = self.l_wheeler + self.l_leads

        # series resistance pieces
        self.pieces = [
            Piece("spiral", "met5", g.w, g.spiral_length),
            Piece("lead1", "met5", g.w, g.lead1),
            Piece("lead2", "met5", g.underpass_width, g.lead2),
            Piece("underpass", "met4", g.underpass_width, g.underpass_length),
        ]
        self.r_via = 2 * st.via4.resistance / max(g.vias, 1)
        self.r_skin = sum(self.piece_resistance(p, TNOM) * (self.piece_skin(p, frequency, TNOM) - 1)
                          for p in self.pieces)

        # capacitance
        self.cover = self.shield_cover() if g.shield else 0.0
        self.cox1, self.cox2, self.coxb1, self.coxb2 = self._cox()
        self.cp_underpass, self.cp_turns = self._cp()
        self.cp = self.cp_underpass + self.cp_turns
        self.rsub1, self.rsub2, self.csub1, self.csub2 = self._substrate()
        self.rbare1, self.rbare2, self.cbare1, self.cbare2 = self._bare()

    # resistance

    def metal(self, name):
        return getattr(self.stack, name)

    def piece_resistance(self, piece, temp):
        metal = self.metal(piece.metal)
        return metal.sheet(temp) * piece.length / (piece.width - 2 * metal.dw)

    def piece_skin(self, piece, f, temp):
        metal = self.metal(piece.metal)
        resistivity = metal.sheet(temp) * metal.thickness * 1e-6
        return skin_factor(f, metal.thickness, piece.width, resistivity)

    def r_dc(self, temp=TNOM):
        return sum(self.piece_resistance(p, temp) for p in self.pieces) + self.r_via

    def rs(self, f, temp=TNOM):
        return sum(self.piece_resistance(p, temp) * self.piece_skin(p, f, temp) for p in self.pieces) + self.r_via

    # capacitance

    def _cox(self):
        """Cox to the shield at each port, and to the bare substrate beside it (leads
        and any part of the coil that no strip shields)."""
        g, st = self.geometry, self.stack
        free = OCTAGON * (g.r + g.inner)
        facing = sum(OCTAGON * (g.outer_edge(k) - g.w + g.outer_edge(k + 1)) for k in range(g.n - 1))

        def coil(area_cap, fringe_cap, height):
            return g.spiral_length * g.w * area_cap + (free + facing * _fringe_kept(g.s, height)) * fringe_cap

        lead1 = g.lead1 * g.w * st.met5_area_sub + 2 * g.lead1 * st.met5_fringe_sub
        lead2 = g.lead2 * g.underpass_width * st.met5_area_sub + 2 * g.lead2 * st.met5_fringe_sub
        bare = coil(st.met5_area_sub, st.met5_fringe_sub, st.met5_bottom)
        if not g.shield:
            underpass = g.underpass_length * (g.underpass_width * st.met5_area_sub + 2 * st.met5_fringe_sub)
            return (bare / 2 + lead1) * 1e-18, (bare / 2 + lead2 + underpass) * 1e-18, 0.0, 0.0

        cover = self.cover
        shielded = cover * coil(st.met5_area_poly, st.met5_fringe_poly, st.met5_bottom - st.poly_top)
        bare *= 1 - cover
        underpass = g.underpass_length * (g.underpass_width * st.met4_area_poly + 2 * st.met4_fringe_poly)
        return (shielded / 2 * 1e-18, (shielded / 2 + underpass) * 1e-18,
                (bare / 2 + lead1) * 1e-18, (bare / 2 + lead2) * 1e-18)

    def _bare(self):
        """Substrate under what the shield leaves bare, at each port (eq. 6.38 and 6.39)."""
        g, st = self.geometry, self.stack
        if not g.shield:
            return None, None, 0.0, 0.0
        coil = (1 - self.cover) * g.spiral_length * g.w / 2
        depth = st.substrate_depth * 1e-6
        found = []
        for area in (coil + g.lead1 * g.w, coil + g.lead2 * g.underpass_width):
            area *= 1e-12
            found.append((st.substrate_resistivity * depth / area, EPS0 * EPS_SI * area / depth))
        (r1, c1), (r2, c2) = found
        return r1, r2, c1, c2

    def _cp(self):
        """Underpass crossings and turn-to-turn gaps, each weighted by the square of
        its share of the port voltage, so that it stores the energy it really does."""
        g, st = self.geometry, self.stack
        crossing = (g.w * g.underpass_width * st.met5_area_met4 + 2 * g.underpass_width * st.met5_fringe_met4
                    + 2 * g.w * st.met4_fringe_met5)
        total = g.spiral_length

        # The underpass sits at the inner end, and it crosses turn k near that
        # turn's end, so the turns inside k carry the voltage across the crossing.
        inside = [sum(g.turn_length(j) for j in range(k + 1, g.n)) / total for k in range(g.n - 1)]
        underpass = crossing * sum(share ** 2 for share in inside)

        # Adjacent turns differ by one turn's share of the voltage.
        side = st.met5_sidewall / (g.s + st.met5_sidewall_offset)
        turns = sum(side * OCTAGON * (g.outer_edge(k) - g.w - g.s / 2) * (g.turn_length(k) / total) ** 2
                    for k in range(g.n - 1))
        return underpass * 1e-18, turns * 1e-18

    # substrate or shield

    def _rows_under_coil(self):
        """Each strip's span under the coil's annulus, x_in and x_out in um outwards along it."""
        g = self.geometry
        rows = g.shield.table
        centre = (rows["low"] + rows["high"]) / 2
        x_out = np.minimum(_octagon_x(g.r, centre), g.shield.half_size)
        x_in = np.maximum(_octagon_x(g.inner, centre), rows["start"])
        return x_in, x_out

    def shield_cover(self):
        """Share of the coil's annulus that the drawn poly shields.

        A slot narrower than the oxide between met5 and poly lets almost no field
        through to the silicon, so each strip is taken to cover half of any such
        slot beside it, and the slot at the quadrant's diagonal too.
        """
        g, st = self.geometry, self.stack
        height = st.met5_bottom - st.poly_top
        rows = g.shield.table
        low, high, start = rows["low"], rows["high"], rows["start"]
        x_in, x_out = self._rows_under_coil()

        # neighbours in the same quadrant, the rows being sorted by quadrant and then across
        same = rows["quadrant"][1:] == rows["quadrant"][:-1]
        below = np.where(np.r_[False, same], low - np.r_[np.inf, high[:-1]], np.inf)
        above = np.where(np.r_[same, False], np.r_[low[1:], np.inf] - high, np.inf)
        width = high - low + np.where(below <= height, below / 2, 0.0) + np.where(above <= height, above / 2, 0.0)

        diagonal = np.maximum(np.abs(low), np.abs(high))
        x_in = np.where(start - diagonal <= height,
                        np.maximum(_octagon_x(g.inner, (low + high) / 2), diagonal), x_in)
        covered = float(np.sum(np.where(x_out > x_in, (x_out - x_in) * width, 0.0)))
        annulus = OCTAGON / 2 * (g.r ** 2 - g.inner ** 2)
        return min(1.0, covered / annulus)

    def _substrate(self):
        g, st = self.geometry, self.stack
        self.r_strips = self.r_frame = None
        if not g.shield:
            area = (g.spiral_length * g.w + (g.lead1 + g.lead2) * g.w) * 1e-12
            depth = st.substrate_depth * 1e-6
            r_total = st.substrate_resistivity * depth / area
            c_total = EPS0 * EPS_SI * area / depth
            return 2 * r_total, 2 * r_total, c_total / 2, c_total / 2

        # Each strip carries the current that the coil above it couples in, so it
        # counts with the square of its covered area, spread evenly along it.
        shield = g.shield
        rows = shield.table
        width, length = rows["high"] - rows["low"], rows["end"] - rows["start"]
        strip_area = float(np.sum(length * width))
        strip_edge = float(np.sum(2 * length + 2 * width))
        x_in, x_out = self._rows_under_coil()
        under = x_out > x_in
        near, far = shield.half_size - x_out[under], shield.half_size - x_in[under]
        weight = (x_out[under] - x_in[under]) * width[under]
        weights = float(np.sum(weight))
        powers = float(np.sum(weight * weight * st.poly_rsh / width[under] * (near + (far - near) / 3)))
        if not weights:
            raise ValueError("no shield strip lies under the coil")
        r_strips = powers / weights ** 2

        # li1 and met1 frame, fed along its length, tied at the bottom centre and open at the top
        per_um = 1 / (shield.frame / st.met1_rsh + shield.frame / st.li_rsh)
        path = 4 * (shield.half_size + shield.frame / 2)
        r_frame = per_um * path / 6

        # The poly's own capacitance reaches VSS only through the silicon below
        # it, so it is taken in series with that (eq. 6.39); alone it would
        # bypass the shield's resistance with an ideal ground.
        self.r_strips, self.r_frame = r_strips, r_frame
        r_total = r_strips + r_frame
        c_poly = (strip_area * st.poly_area_sub + strip_edge * st.poly_fringe_sub) * 1e-18
        c_silicon = EPS0 * EPS_SI * shield.extent * 1e-12 / (st.substrate_depth * 1e-6)
        c_total = 1 / (1 / c_poly + 1 / c_silicon)
        return 2 * r_total, 2 * r_total, c_total / 2, c_total / 2

    # network

    def y_matrix(self, f, temp=TNOM, rs=None):
        """Admittance matrix of the two-port, both ports referred to VSS."""
        w = 2 * math.pi * f
        rs = self.rs(f, temp) if rs is None else rs
        series = 1 / (rs + 1j * w * self.ls) + 1j * w * self.cp

        y1, y2 = self.shunt(1, f), self.shunt(2, f)
        return np.array([[series + y1, -series], [-series, series + y2]])

    def shunt(self, port, f):
        """Admittance from a port to VSS: Cox into the shield, and Cox into the bare substrate."""
        return _branch(f, *(getattr(self, f"{name}{port}") for name in ("cox", "rsub", "csub"))) \
            + self.bare_shunt(port, f)

    def bare_shunt(self, port, f):
        """The leads' and the unshielded coil's branch into the bare substrate, or 0."""
        if not getattr(self, f"coxb{port}"):
            return 0.0
        return _branch(f, *(getattr(self, f"{name}{port}") for name in ("coxb", "rbare", "cbare")))

    def network(self, frequencies, temp=TNOM, rs_at_model_frequency=False):
        """scikit-rf two-port over these frequencies."""
        import skrf

        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        rs = self.rs(self.frequency, temp) if rs_at_model_frequency else None
        z = np.array([np.linalg.inv(self.y_matrix(f, temp, rs)) for f in frequencies])
        return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), z=z, z0=50)

    def figures(self, f=F_MODEL, temp=TNOM):
        """L (H) and Q, differential and single-ended, from Z as the de-embedding lab takes them."""
        check_frequency(f)
        check_temperature(temp)
        net = self.network([f], temp)
        w = 2 * math.pi * f

        # port 2 grounded: S1 = S11 - S21 S12 / (1 + S22)
        s = net.s[0]
        s1 = s[0, 0] - s[1, 0] * s[0, 1] / (1 + s[1, 1])
        z_se = net.z0[0, 0] * (1 + s1) / (1 - s1)
        z = net.z[0]
        z_diff = z[0, 0] + z[1, 1] - z[0, 1] - z[1, 0]
        return {
            "l_diff": z_diff.imag / w, "q_diff": z_diff.imag / z_diff.real,
            "l_se": z_se.imag / w, "q_se": z_se.imag / z_se.real,
            "z_diff": z_diff, "z_se": z_se,
        }

    def elements(self, temp=TNOM):
        return {
            "Ls_nH": self.ls * 1e9,
            "Ls_wheeler_nH": self.l_wheeler * 1e9,
            "Ls_leads_nH": self.l_leads * 1e9,
            "Rdc_ohm": self.r_dc(temp),
            "Rs_ohm": self.rs(self.frequency, temp),
            "Cp_fF": self.cp * 1e15,
            "Cox1_fF": self.cox1 * 1e15,
            "Cox2_fF": self.cox2 * 1e15,
            "Rsub1_ohm": self.rsub1,
            "Rsub2_ohm": self.rsub2,
            "Csub1_fF": self.csub1 * 1e15,
            "Csub2_fF": self.csub2 * 1e15,
            "Coxb1_fF": self.coxb1 * 1e15,
            "Coxb2_fF": self.coxb2 * 1e15,
        }
