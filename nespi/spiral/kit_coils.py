"""The kit's fixed coils in ngspice against our model at the same turns and size."""

import argparse
import dataclasses
import math
import re
import sys
import tempfile
from pathlib import Path

from .. import outputs
from ..stack import StackError, kit_dir, read_stack
from . import ngspice
from .layout import Params
from .model import Geometry, PiModel, check_frequency

F_LOW = 10e6
FILE_PATTERN = "sky130_fd_pr__ind_*.model.spice"
NAME = re.compile(r"sky130_fd_pr__ind_(\d+)_(\d+)$")
PORTS = ("a", "b", "ct", "sub")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
METALS = ("met1", "met2", "met3", "met4", "met5")

# The kit's LVS deck tells its coils apart by the hollow's width across the
# flats, to within 1 um of the number in the name, so we match drawn cells the same way.
DIAMETER_TOLERANCE = 1.0


class KitCoilError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class KitCoil:
    name: str
    path: Path
    ports: tuple
    turns: int
    inner_diameter: float      # um, across the flats of the hollow
    inductors: tuple           # (element, henry) as written in the subcircuit

    @property
    def series_sum(self):
        return sum(value for _, value in self.inductors)


@dataclasses.dataclass(frozen=True)
class DrawnCoil:
    cell: str
    metal: str
    n: int
    w: float
    s: float
    r: float          # apothem of the outer edge, um
    inner: float      # apothem of the hollow, um
    lead: float       # um of each port stub beyond the outer turn


# subcircuits

def coil_folder(pdk_root=None, pdk=None):
    folder = kit_dir(pdk_root, pdk) / "libs.ref/sky130_fd_pr/spice"
    if not folder.is_dir():
        raise KitCoilError(f"{folder}: no such folder, so no kit coil can be found")
    return folder


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip("'\"").lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_coil(path):
    path = Path(path)
    name, ports, inductors = None, None, []
    for line in _logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name:
                raise KitCoilError(f"{path}: holds more than one subcircuit")
            name, ports = words[1], tuple(word.lower() for word in words[2:])
        elif keyword == ".ends":
            continue
        elif name and keyword.startswith("l"):
            if len(words) < 4:
                raise KitCoilError(f"{path}: inductor line '{line}' has no value")
            value = words[3].split("=", 1)[-1] if "=" in words[3] else words[3]
            try:
                inductors.append((words[0], spice_number(value)))
            except ValueError as error:
                raise KitCoilError(f"{path}: {words[0]}: {error}") from None

    if not name:
        raise KitCoilError(f"{path}: no .subckt line")
    if sorted(ports) != sorted(PORTS):
        raise KitCoilError(f"{path}: {name} has the ports {' '.join(ports)}, not the kit coil's {' '.join(PORTS)}")
    if not inductors:
        raise KitCoilError(f"{path}: {name} holds no inductor")
    match = NAME.match(name)
    if not match:
        raise KitCoilError(f"{path}: cannot read turns and diameter from the name {name}")
    return KitCoil(name, path, ports, int(match.group(1)), float(match.group(2)), tuple(inductors))


def find_coils(pdk_root=None, pdk=None):
    folder = coil_folder(pdk_root, pdk)
    paths = sorted(folder.glob(FILE_PATTERN))
    if not paths:
        raise KitCoilError(f"{folder}: no {FILE_PATTERN}, so no kit coil was found")
    return [read_coil(path) for path in paths]


# ngspice

def coil_deck(coil, frequency=F_LOW):
    # The coil floats on its capacitors to sub, so both ports get a 1 Tohm tie for
    # the operating point. It takes nothing measurable from Z.
    nodes = {"a": "a", "b": "b", "ct": "ct", "sub": "0"}
    pins = " ".join(nodes[port] for port in coil.ports)
    return f"""* {coil.name} Z from a to b at {frequency:g} Hz
.include {coil.path.resolve()}
xcoil {pins} {coil.name}
iab b a dc 0 ac 1
rdca a 0 1e12
rdcb b 0 1e12
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let z = v(a) - v(b)
print real(z) imag(z)
.endc
.end
"""


def kit_inductance(coil, folder, frequency=F_LOW):
    """Im(Z)/omega of the coil from a to b, ct open and sub on ground."""
    values = ngspice.read_values(ngspice.run(coil_deck(coil, frequency), folder), ["real(z)", "imag(z)"])
    return values["imag(z)"] / (2 * math.pi * frequency)


# drawn cells

def kit_gds(pdk_root=None, pdk=None):
    return kit_dir(pdk_root, pdk) / "libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"


def _ray_segments(region, box, dbu):
    """Runs of metal that cross a thin box, (start, end) in um along x."""
    return sorted((polygon.bbox().left * dbu, polygon.bbox().right * dbu) for polygon in (region & box).each())


def measure_cell(layout, cell, marker, metals):
    """Rings, width, spacing and apothems of one coil under the kit's inductor marker."""
    import klayout.db as db

    dbu = layout.dbu
    outline = db.Region(cell.shapes(marker))
    outline.merge()
    polygons = list(outline.each())
    if len(polygons) != 1 or polygons[0].num_points() != 8:
        corners = polygons[0].num_points() if len(polygons) == 1 else "several"
        raise KitCoilError(f"{cell.name}: the inductor marker has {corners} corners, not an octagon")
    frame = outline.bbox()
    cx, cy = frame.center().x, frame.center().y
    r = frame.height() / 2 * dbu

    # winding layer
    found = {}
    for name, index in metals.items():
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        found[name] = (region, (region & outline).area())
    metal = max(found, key=lambda name: found[name][1])
    winding = found[metal][0]

    # The centre tap crosses the hollow along the middle, so we cut the west flat
    # a quarter of the way up and down it, and both cuts must agree.
    offset = round(r * math.tan(math.pi / 8) / 4 / dbu)
    cuts = []
    for y in (cy - offset, cy + offset):
        box = db.Box(frame.left - 1000, y - 1, cx, y + 1)
        cuts.append([(start - cx * dbu, end - cx * dbu) for start, end in _ray_segments(winding, box, dbu)])
    lower, upper = cuts
    if not lower or len(lower) != len(upper) \
            or any(abs(a - b) > 2 * dbu for one, two in zip(lower, upper) for a, b in zip(one, two)):
        raise KitCoilError(f"{cell.name}: the two cuts across the west flat disagree, so its rings cannot be read")
    rings = lower
    widths = [end - start for start, end in rings]
    gaps = [rings[k + 1][0] - rings[k][1] for k in range(len(rings) - 1)]
    if abs(-rings[0][0] - r) > 2 * dbu:
        raise KitCoilError(f"{cell.name}: the outer ring starts at {-rings[0][0]:g} um, off the marker's {r:g} um")

    metal_frame = winding.bbox()
    overhang = max(frame.left - metal_frame.left, metal_frame.right - frame.right,
                   frame.bottom - metal_frame.bottom, metal_frame.top - frame.top, 0) * dbu
    return DrawnCoil(cell=cell.name, metal=metal, n=len(rings), w=sum(widths) / len(widths),
                     s=sum(gaps) / len(gaps) if gaps else 0.0, r=r, inner=-rings[-1][1], lead=overhang)


def drawn_coils(gds, pdk_root=None, pdk=None):
    """Every cell of the kit GDS that carries the inductor marker, measured."""
    import klayout.db as db

    from ..layers import layer

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitCoilError(f"{gds}: cannot read the kit GDS ({error})") from None
    marker = layout.find_layer(*layer("inductor.drawing", pdk_root, pdk))
    if marker is None:
        return []
    metals = {name: layout.find_layer(*layer(f"{name}.drawing", pdk_root, pdk)) for name in METALS}
    metals = {name: index for name, index in metals.items() if index is not None}
    return [measure_cell(layout, cell, marker, metals) for cell in layout.each_cell()
            if not cell.shapes(marker).is_empty()]


def match(coil, drawn):
    for cell in drawn:
        if cell.n == coil.turns and abs(2 * cell.inner - coil.inner_diameter) <= DIAMETER_TOLERANCE:
            return cell
    return None


# model

def model_geometry(coil, cell):
    """Our geometry for a kit coil, from its drawn cell if there is one."""
    if cell:
        # The kit's coil is symmetric with a centre tap, and its crossings lie
        # inside the winding, so there is no underpass in the a to b path. Its
        # rings count as our turns.
        return Geometry(n=cell.n, w=cell.w, s=cell.s, r=cell.r, underpass_width=cell.w, underpass_length=0.0,
                        lead1=cell.lead, lead2=cell.lead, vias=1)

    # No drawn cell: an octagon of our default width and spacing around the
    # hollow named, with no leads.
    defaults = Params()
    w, s = defaults.w, defaults.s
    r = coil.inner_diameter / 2 + coil.turns * w + (coil.turns - 1) * s
    return Geometry(n=coil.turns, w=w, s=s, r=r, underpass_width=w, underpass_length=0.0,
                    lead1=0.0, lead2=0.0, vias=1)


# table

@dataclasses.dataclass(frozen=True)
class Row:
    coil: KitCoil
    cell: DrawnCoil
    geometry: Geometry
    kit_l: float
    model_ls: float
    model_wheeler: float

    @property
    def error_ls(self):
        return 100 * (self.model_ls / self.kit_l - 1)

    @property
    def error_wheeler(self):
        return 100 * (self.model_wheeler / self.kit_l - 1)


def compare(folder, stack=None, pdk_root=None, pdk=None, frequency=F_LOW, gds=None):
    check_frequency(frequency)
    coils = find_coils(pdk_root, pdk)
    stack = stack or read_stack()
    gds = Path(gds) if gds else kit_gds(pdk_root, pdk)
    drawn = drawn_coils(gds, pdk_root, pdk) if gds.is_file() else []

    rows = []
    for coil in coils:
        kit_l = kit_inductance(coil, Path(folder) / coil.name, frequency)
        if not math.isfinite(kit_l) or kit_l <= 0:
            raise KitCoilError(f"{coil.name}: ngspice gives L = {kit_l!r} H at {frequency:g} Hz")
        cell = match(coil, drawn)
        geometry = model_geometry(coil, cell)
        model = PiModel(geometry, stack)
        rows.append(Row(coil, cell, geometry, kit_l, model.ls, model.l_wheeler))
    return rows


HEADER = ("coil", "turns", "ID um", "geometry from", "w um", "s um", "r um", "kit L nH", "sum L nH",
          "Ls nH", "Wheeler nH", "Ls err %", "Wheeler err %")


def table(rows, frequency=F_LOW):
    lines = [f"Kit coils at {frequency / 1e6:g} MHz. Kit L is Im(Z)/omega from a to b with ct open and sub "
             f"on ground, sum L adds up the subcircuit's inductors, and each error is the model's L over the kit's."]
    cells = [HEADER]
    for row in rows:
        g = row.geometry
        cells.append((row.coil.name, str(row.coil.turns), f"{row.coil.inner_diameter:g}",
                      f"{row.cell.cell} ({row.cell.metal})" if row.cell else "assumed",
                      f"{g.w:g}", f"{g.s:g}", f"{g.r:g}",
                      f"{row.kit_l * 1e9:.4f}", f"{row.coil.series_sum * 1e9:.4f}",
                      f"{row.model_ls * 1e9:.4f}", f"{row.model_wheeler * 1e9:.4f}",
                      f"{row.error_ls:+.2f}", f"{row.error_wheeler:+.2f}"))
    widths = [max(len(line[k]) for line in cells) for k in range(len(HEADER))]
    for line in cells:
        lines.append("  ".join(text.ljust(width) if k < 4 else text.rjust(width)
                               for k, (text, width) in enumerate(zip(line, widths))))

    # assumptions
    lines.append("The name reads sky130_fd_pr__ind_<turns>_<inner diameter across the flats, um>, "
                 "as in the kit's LVS deck.")
    if any(row.cell for row in rows):
        lines.append("A drawn coil is a symmetric octagon with a centre tap. Its rings are taken as our turns, "
                     "r is the marker's apothem, and the leads are the port stubs beyond the outer turn "
                     "with no underpass.")
    if not all(row.cell for row in rows):
        lines.append("An assumed coil has no drawn cell in the kit GDS. It is taken as an octagon of our "
                     f"default w = {Params().w:g} um and s = {Params().s:g} um around the named hollow, "
                     "with no leads.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nespi spiral kit-coils",
                                     description="Compare the kit's fixed coils with the model's L.")
    parser.add_argument("--folder", type=outputs.given, help="keep the ngspice runs here (default: a temporary folder)")
    parser.add_argument("--freq", type=float, default=F_LOW, help="frequency, Hz")
    args = parser.parse_args(argv)
    try:
        if args.folder is not None:
            outputs.check(args.folder, "--folder", folder=True)
        with tempfile.TemporaryDirectory(prefix="nespi-kit-coils-") as scratch:
            rows = compare(args.folder or scratch, frequency=args.freq)
    except (KitCoilError, ngspice.SimulationError, StackError, ValueError) as error:
        print(f"kit-coils: {error}", file=sys.stderr)
        return 2
    print(table(rows, args.freq))
    return 0


if __name__ == "__main__":
    sys.exit(main())
