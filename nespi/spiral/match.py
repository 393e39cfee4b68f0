"""Match search of the wake-up front end: coil, capacitance at DET and series MiM sized together.

RFIN drives DET through the series MiM, the coil runs from DET to VB, and VB
sits on a bypass MiM to VSS. The tank at DET is the coil's loss in parallel
with its net susceptance, so the input matches when Rp = Z0 (1 + (Rp B)^2),
and every capacitance at DET moves B: the coil's own Cox and Cp, the detector,
the series MiM's bottom plate and the trim MiM. The search centres the
trim and series MiM on the worst |S11| over the MiM, metal and temperature
corners rather than matching one of them exactly.
"""

import dataclasses
import itertools
import math
import tomllib
from pathlib import Path

import numpy as np

from ..grid import to_dbu
from ..stack import read_mim, read_stack
from . import layout, sizer
from .model import F_MODEL, check_frequency

TEMPERATURES = (-40.0, 27.0, 85.0)
CORNERS = ("nom", "high", "low")
Z0 = 50.0

# met5 probe pad at RFIN, um; the GSG structures are not drawn yet
PAD = 60.0

LIMITS = Path(__file__).resolve().parents[2] / "signoff/wakeup.limits.toml"
# dB over the specification's match_gain, for the wiring and pad that the block adds
GAIN_MARGIN = 1.0
# Largest capacitance an option takes, far past any capacitor of the block.
# Much larger values overflow the response.
MAX_CAPACITANCE = 100e-12

# search grid of the coil; r steps with the search's shield
TURNS = range(3, 13)
WIDTHS = np.arange(4.0, 16.5, 1.0)
R_STEP = sizer.SHIELD_STEP


@dataclasses.dataclass(frozen=True)
class Circuit:
    """Everything around the coil that the match sees."""
    # extracted nespi_detector at tt, Im(Y)/omega at DET from benches/tb_det_cap.sp
    c_gate: float = 119.3e-15   # F, detector at DET
    c_bypass: float = 10e-12    # F, MiM from VB to VSS
    c_pad: float = None         # F at RFIN; None takes a PAD um met5 pad over substrate
    frequency: float = F_MODEL

    def pad(self, stack):
        if self.c_pad is not None:
            return self.c_pad
        return (PAD * PAD * stack.met5_area_sub + 4 * PAD * stack.met5_fringe_sub) * 1e-18


@dataclasses.dataclass(frozen=True)
class Point:
    mim: str
    temp: float
    metal: str

    @property
    def name(self):
        return f"MiM {self.mim}, metal {self.metal}, {self.temp:g} C"


POINTS = tuple(Point(mim, temp, metal) for mim, temp, metal in itertools.product(CORNERS, TEMPERATURES, CORNERS))


@dataclasses.dataclass(frozen=True)
class Match:
    params: layout.Params
    c_trim: float       # F at the nominal MiM corner
    c_series: float     # F at the nominal MiM corner
    s11_db: tuple       # at each point of POINTS
    gain_db: tuple

    @property
    def worst_s11(self):
        return max(self.s11_db)

    @property
    def worst_gain(self):
        return min(self.gain_db)


class Kit:
    """The kit's stacks and MiMs at every corner the points name."""

    def __init__(self, pdk_root=None, pdk=None):
        self.stacks = {corner: read_stack(pdk_root, pdk, corner) for corner in CORNERS}
        self.mims = {corner: read_mim(pdk_root, pdk, corner) for corner in CORNERS}

    @property
    def stack(self):
        return self.stacks["nom"]

    def side(self, capacitance):
        """um side of a square MiM of this capacitance at nom (arrays too), 0 for none."""
        return np.maximum(self.mims["nom"].side_for(np.maximum(capacitance, 0.0)), 0.0)

    def mim(self, capacitance, corner):
        """A square MiM sized for this capacitance at nom, at a corner."""
        return np.where(np.asarray(capacitance) > 0, self.mims[corner].capacitance(self.side(capacitance)), 0.0)

    def bottom_plate(self, capacitance):
        """met3 bottom plate of a square MiM to the substrate, F."""
        side = self.side(capacitance)
        return (side * side * self.stack.met3_area_sub + 4 * side * self.stack.met3_fringe_sub) * 1e-18


def coil_admittances(params, kit, circuit, points=POINTS, exact=False):
    """Admittance into DET of the coil with VB on its bypass MiM, at every point."""
    w = 2 * math.pi * circuit.frequency
    models = {corner: sizer.model_of(params, kit.stacks[corner], circuit.frequency, exact) for corner in CORNERS}
    found = []
    for point in points:
        y = models[point.metal].y_matrix(circuit.frequency, point.temp)
        y22 = y[1, 1] + 1j * w * kit.mim(circuit.c_bypass, point.mim)
        found.append(y[0, 0] - y[0, 1] * y[1, 0] / y22)
    return np.array(found)


def response(y_coil, c_trim, c_series, kit, circuit, points=POINTS):
    """|S11| and gain in dB at every point, for arrays of trim and series MiM (broadcast)."""
    w = 2 * math.pi * circuit.frequency
    c_trim = np.asarray(c_trim, dtype=float)[..., None]
    c_series = np.asarray(c_series, dtype=float)[..., None]

    # MiMs at each point's corner, taken through their plate sides
    trim = np.stack([kit.mim(c_trim, point.mim) for point in points], axis=-1)[..., 0, :]
    series = np.stack([kit.mim(c_series, point.mim) for point in points], axis=-1)[..., 0, :]

    y_det = y_coil + 1j * w * (circuit.c_gate + trim + kit.bottom_plate(c_series))
    z_det = 1 / y_det
    z_branch = z_det + 1 / (1j * w * series)
    z_in = 1 / (1j * w * circuit.pad(kit.stack) + 1 / z_branch)
    s11 = (z_in - Z0) / (z_in + Z0)
    gain = 2 * np.abs(z_in / (z_in + Z0)) * np.abs(z_det / z_branch)
    return 20 * np.log10(np.abs(s11)), 20 * np.log10(gain)


def nominal(y_coil, kit, circuit, c_fixed):
    """Trim and series MiM that match at one admittance, exactly unless that takes a
    negative trim, or None where the coil's parallel resistance is below the
    source's or DET is left too little inductive for a series MiM."""
    w = 2 * math.pi * circuit.frequency
    target = 1 / (1 / Z0 - 1j * w * circuit.pad(kit.stack))
    g = y_coil.real
    if g <= 0 or g / target.real - g * g <= 0:
        return None

    # Where the coil and c_fixed already hold more than the exact match wants,
    # we take no trim and the series MiM that best matches there. The corners
    # often centre such a coil with a positive trim all the same.
    b = -math.sqrt(g / target.real - g * g)
    c_trim = max((b - y_coil.imag) / w - c_fixed, 0.0)
    b = y_coil.imag + w * (c_fixed + c_trim)
    x_det = -b / (g * g + b * b)
    if x_det <= target.imag:
        return None
    return c_trim, 1 / (w * (x_det - target.imag))


def start(y_coil, kit, circuit):
    """nominal() at the typical point, with the series MiM's own bottom plate at DET."""
    typical = POINTS.index(Point("nom", 27.0, "nom"))
    c_fixed = circuit.c_gate
    for _ in range(3):
        found = nominal(y_coil[typical], kit, circuit, c_fixed)
        if found is None:
            return None
        c_fixed = circuit.c_gate + kit.bottom_plate(found[1])
    return found


def centre(params, kit, circuit, gain_floor, y_coil=None):
    """Trim and series MiM with the least worst |S11| whose worst gain holds the
    floor, searched on grids about the match at the nominal point."""
    y_coil = coil_admittances(params, kit, circuit) if y_coil is None else y_coil
    first = start(y_coil, kit, circuit)
    if first is None:
        return None

    c_trim, c_series = first
    span_trim, span_series = max(0.4 * c_trim, 0.1e-12), 0.4 * c_series
    best = None

    # The best worst |S11| lies on a narrow ridge in trim and series, so the
    # spans shrink by only four a round to let the pick walk along it.
    for _ in range(5):
        trims = np.linspace(max(0.0, c_trim - span_trim), c_trim + span_trim, 33)
        serieses = np.linspace(c_series - span_series, c_series + span_series, 33)
        grid_trim, grid_series = np.meshgrid(trims, serieses, indexing="ij")
        s11, gain = response(y_coil, grid_trim, grid_series, kit, circuit)
        worst_s11, worst_gain = s11.max(axis=-1), gain.min(axis=-1)
        worst_s11 = np.where(worst_gain >= gain_floor, worst_s11, np.inf)
        index = np.unravel_index(np.argmin(worst_s11), worst_s11.shape)
        if not np.isfinite(worst_s11[index]):
            return best
        c_trim, c_series = float(grid_trim[index]), float(grid_series[index])
        best = Match(params, c_trim, c_series, tuple(s11[index]), tuple(gain[index]))
        span_trim, span_series = span_trim / 4, span_series / 4
    return best


def loosest(params, kit, circuit, y_coil):
    """The least worst |S11| of a coil with no gain floor: centre() where the
    nominal match exists, else the best of a wide grid of trims and series MiMs."""
    found = centre(params, kit, circuit, -math.inf, y_coil)
    if found is not None:
        return found
    trims = np.concatenate(([0.0], np.geomspace(1e-15, 10e-12, 64)))
    serieses = np.geomspace(10e-15, 100e-12, 97)
    grid_trim, grid_series = np.meshgrid(trims, serieses, indexing="ij")
    s11, gain = response(y_coil, grid_trim, grid_series, kit, circuit)
    index = np.unravel_index(np.nanargmin(s11.max(axis=-1)), grid_trim.shape)
    return Match(params, float(grid_trim[index]), float(grid_series[index]), tuple(s11[index]), tuple(gain[index]))


def centre_coil(params, kit, circuit, gain_floor):
    """centre() on one coil with its exact model, and the admittances it used.
    A coil that no centring holds to the gain floor is refused with the best
    worst |S11| reached without the floor."""
    y_coil = coil_admittances(params, kit, circuit, exact=True)
    found = centre(params, kit, circuit, gain_floor, y_coil)
    if found is not None:
        return found, y_coil
    loose = loosest(params, kit, circuit, y_coil)
    coil = f"coil n {params.n}, w {params.w:g} um, s {params.s:g} um, r {params.r:g} um"
    raise ValueError(f"{coil}: no centring of the trim and series MiM holds the {gain_floor:g} dB gain floor "
                     f"at every point (without the floor the best worst |S11| is {loose.worst_s11:.2f} dB, "
                     f"at {loose.worst_gain:.2f} dB of worst gain)")


def holds(y_coil, c_trim, c_series, kit, circuit, s11_limit, gain_floor):
    """True when fixed MiMs keep the |S11| limit and the gain floor at every point."""
    s11, gain = response(y_coil, c_trim, c_series, kit, circuit)
    return bool(s11.max() <= s11_limit and gain.min() >= gain_floor)


def gate_span(y_coil, c_trim, c_series, kit, circuit, s11_limit, gain_floor, step=0.1e-15, resolution=0.001e-15):
    """Least and greatest gate about circuit.c_gate over which fixed MiMs hold the
    |S11| limit and the gain floor, or None when circuit.c_gate itself misses them.
    Each side is walked in steps of step to its first miss, then bisected."""
    def good(gate):
        return holds(y_coil, c_trim, c_series, kit, dataclasses.replace(circuit, c_gate=gate), s11_limit, gain_floor)

    centre_gate = circuit.c_gate
    if not good(centre_gate):
        return None

    # The walk stops at no gate and at twice the given one, and an edge that
    # lies past either is refused rather than reported as that bound.
    edges = []
    for bound in (0.0, 2 * centre_gate):
        direction = 1.0 if bound > centre_gate else -1.0
        inside = centre_gate
        while True:
            outside = inside + direction * step
            if direction * (outside - bound) > 0:
                raise ValueError(f"the match still holds at a gate of {inside * 1e15:.2f} fF, "
                                 f"past which the span is not searched")
            if not good(outside):
                break
            inside = outside
        while abs(outside - inside) > resolution:
            middle = (inside + outside) / 2
            inside, outside = (middle, outside) if good(middle) else (inside, middle)
        edges.append(inside)
    return edges[0], edges[1]


def search(kit, circuit, gain_floor, area_bound, s=2.0, turns=TURNS, widths=WIDTHS):
    """Every coil of the grid inside the area bound that matches, least worst |S11| first."""
    found = []
    for n in turns:
        for w in widths:
            w = float(w)
            low, high = sizer.radius_range(n, w, s, area_bound)
            first = R_STEP * math.ceil(low / R_STEP)
            for r in np.arange(first, high + 1e-9, R_STEP):
                params = layout.Params(n=n, w=w, s=s, r=float(r))
                if not sizer.drawable(params, kit.stack):
                    continue
                match = centre(params, kit, circuit, gain_floor)
                if match is not None:
                    found.append(match)
    found.sort(key=lambda match: match.worst_s11)
    return found


def best(kit, circuit, s11_limit, gain_floor, area_bound, **grid):
    """The coil and MiMs with the least worst |S11|, or None when no coil of the grid
    meets the |S11| limit at every point with the gain floor held."""
    found = search(kit, circuit, gain_floor, area_bound, **grid)
    if not found or found[0].worst_s11 > s11_limit:
        return None, found
    pick = found[0]
    y_coil = coil_admittances(pick.params, kit, circuit, exact=True)
    return centre(pick.params, kit, circuit, gain_floor, y_coil), found


def read_limits(path=LIMITS):
    """The s11 maximum and match_gain minimum of a specification, dB."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        limits = {"s11 max": rows["s11"]["max"], "match_gain min": rows["match_gain"]["min"]}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path}: cannot read the s11 and match_gain rows ({error})") from None
    for name, value in limits.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {value!r} is not a finite number of dB")
    return float(limits["s11 max"]), float(limits["match_gain min"])


def check_value(value, name, unit, least=0.0, open_below=False, most=math.inf):
    """Refuse an option that is not finite or lies outside its range, naming both."""
    try:
        outside = isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < least or (open_below and value == least) or value > most
    except OverflowError:
        outside = True
    if outside:
        limit = f"above {least:g} {unit}" if open_below else f"at least {least:g} {unit}"
        if math.isfinite(most):
            limit += f" and at most {most:g} {unit}"
        raise ValueError(f"{name} must be finite and {limit}, not {value!r}")
    return float(value)


def check_spacing(s, stack):
    """Refuse a spacing under met5's minimum or off the 5 nm grid."""
    check_value(s, "--s", "um", stack.met5.min_space)
    to_dbu(s, "--s")
    return float(s)


def circuit_of(gate, bypass, pad, frequency):
    """The Circuit of the command line's options (fF, pF, fF or None, Hz), each checked."""
    check_frequency(frequency, "--freq")
    most = MAX_CAPACITANCE * 1e15
    return Circuit(c_gate=check_value(gate, "--gate", "fF", most=most) * 1e-15,
                   c_bypass=check_value(bypass, "--bypass", "pF", open_below=True, most=most / 1e3) * 1e-12,
                   c_pad=None if pad is None else check_value(pad, "--pad", "fF", most=most) * 1e-15,
                   frequency=float(frequency))


def report(match):
    p = match.params
    lines = [f"coil n {p.n}, w {p.w:g} um, s {p.s:g} um, r {p.r:g} um, cell {layout.cell_area(p):.0f} um2",
             f"trim MiM {match.c_trim * 1e15:.1f} fF, series MiM {match.c_series * 1e15:.1f} fF (at nom)",
             f"worst |S11| {match.worst_s11:.2f} dB, worst gain {match.worst_gain:.2f} dB",
             f"{'point':34s} {'|S11| dB':>9s} {'gain dB':>8s}"]
    for point, s11, gain in zip(POINTS, match.s11_db, match.gain_db):
        lines.append(f"{point.name:34s} {s11:9.2f} {gain:8.2f}")
    return lines


# kit library sections by (metal, MiM) corner
SECTIONS = {("nom", "nom"): "tt", ("high", "high"): "hh", ("high", "low"): "hl",
            ("low", "high"): "lh", ("low", "low"): "ll"}


def deck(match, point, kit, circuit):
    """ngspice deck of the L-match at one point, with the kit's MiM device for the
    trim, series and bypass capacitors and the coil's own extraction."""
    from .ngspice import kit_library

    section = SECTIONS.get((point.metal, point.mim))
    if section is None:
        raise ValueError(f"the kit has no library section for metal {point.metal} with MiM {point.mim}")
    side = {name: float(kit.side(value)) for name, value in
            (("trim", match.c_trim), ("series", match.c_series), ("bypass", circuit.c_bypass))}
    return f"""* L-match of the wake-up front end, {point.name}
.lib {kit_library()} {section}
.include inductor.spice
.include nespi_spiral.spice
.temp {point.temp:g}
vsource source 0 dc 0 ac 1
rsource source rfin {Z0:g}
cpad rfin 0 {circuit.pad(kit.stack):.6g}
xseries det rfin sky130_fd_pr__cap_mim_m3_1 w={side['series']:.4f} l={side['series']:.4f}
cbottom det 0 {kit.bottom_plate(match.c_series):.6g}
xtrim det 0 sky130_fd_pr__cap_mim_m3_1 w={side['trim']:.4f} l={side['trim']:.4f}
cgate det 0 {circuit.c_gate:.6g}
xcoil det vb 0 nespi_spiral
xbypass vb 0 sky130_fd_pr__cap_mim_m3_1 w={side['bypass']:.4f} l={side['bypass']:.4f}
.control
set num_threads=1
ac lin 1 {circuit.frequency:g} {circuit.frequency:g}
let s11_db = db(2 * v(rfin) - 1)
let gain_db = db(2 * v(det))
print s11_db gain_db
.endc
.end
"""


def simulate(match, point, kit, circuit, folder):
    """|S11| and gain in dB of the L-match at one point, from ngspice."""
    from pathlib import Path

    from . import netlist, ngspice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = sizer.model_of(match.params, kit.stacks[point.metal], circuit.frequency, exact=True)
    (folder / "inductor.spice").write_text(netlist.model_subckt(model, "nespi.spiral.match"))
    (folder / "nespi_spiral.spice").write_text(netlist.extracted(model, "nespi.spiral.match"))
    values = ngspice.read_values(ngspice.run(deck(match, point, kit, circuit), folder), ["s11_db", "gain_db"])
    return values["s11_db"], values["gain_db"]
