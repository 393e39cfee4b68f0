"""Drawn order of a matched cell, read back from its GDS and held to the generator's record.

A reading lists every unit device with its position, size and terminal nets,
each net named by the labels it reaches, and the tap ring around the units. The
MOS reader finds gates as poly over diff and reads the source on the gate's left
and the drain on its right. Arrays of other devices add a reader of their own
units and share the rest: the comparison, the ring and the leg centroids.

An assembled cell (nespi_bias, nespi_detector) records its MOS rows under
"rows". Each row is read from its own subcell, CELL_ROW, in that subcell's
frame, and all rows together are held to the extracted netlist of the cell.
"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import klayout.db as db

from .. import gds
from ..grid import DBU
from ..stack import StackError
from . import centroid, extracted
from .centroid import show as _show

CONDUCTORS = ("poly", "sd", "tap", "li1", "met1", "met2", "met3")
CUTS = ("licon1", "mcon", "via", "via2")
DERIVED = {"sd": ("-", "diff", "poly")}
STACK = (("poly", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))
LABEL_LAYERS = ("met1.label", "met1.pin")
TERMINALS = ("source", "gate", "drain")
UNLABELLED = "unlabelled"
OPEN = "open"
# Centroids are float sums, so a distance of exactly the limit may read 1e-15
# over it; we allow 1e-9 um.
SLACK = 1e-9


class OrderError(ValueError):
    """The cell or its record cannot be read."""


@dataclasses.dataclass(frozen=True)
class Unit:
    x: float        # um, gate centre
    y: float
    w: float        # um
    l: float
    nets: tuple     # source, gate, drain
    contacts: tuple = ()    # licons on each terminal, in the same order

    @property
    def key(self):
        return round(self.x / DBU), round(self.y / DBU)

    def dummy(self, body):
        return all(net == body for net in self.nets)

    def __str__(self):
        return f"{'|'.join(self.nets)} at ({self.x:g}, {self.y:g}) um"


@dataclasses.dataclass(frozen=True)
class Ring:
    pieces: int     # merged tap polygons
    closed: bool    # one loop whose opening holds every gate
    net: str


@dataclasses.dataclass(frozen=True)
class Reading:
    cell: str
    units: tuple
    ring: Ring


# reading

def _net_names(l2n, regions, labels):
    names = {}
    for text, points in labels.items():
        for point in points:
            net = l2n.probe_net(regions["met1"], point)
            if net is not None:
                names.setdefault(net.cluster_id, set()).add(text)
    return names


def _region(layout, top, name):
    number = gds.index(layout, name)
    return db.Region(top.begin_shapes_rec(number)) if number is not None else db.Region()


def inside(polygon):
    """A point inside a rectilinear polygon."""
    return polygon.decompose_convex()[0].bbox().center()


def read(path, cell=None):
    """Units and tap ring of a MOS array, from its GDS alone."""
    layout = gds.read(path, OrderError)
    if cell and not layout.has_cell(cell):
        raise OrderError(f"{path}: no cell {cell}")
    return _read_cell(layout, gds.cell(layout, path, cell or "", OrderError), path)


def _read_cell(layout, top, path):
    labels = gds.texts(layout, top, LABEL_LAYERS)

    # labels first, so that flattening does not lift a subcell's texts
    top.flatten(True)
    try:
        l2n, regions = gds.connectivity(layout, top, CONDUCTORS, CUTS, STACK, DERIVED)
    except StackError as error:
        raise OrderError(f"{path}: {error}") from None
    names = _net_names(l2n, regions, labels)

    def name(region, point):
        net = l2n.probe_net(regions[region], point)
        if net is None:
            return OPEN
        return "+".join(sorted(names.get(net.cluster_id, ()))) or UNLABELLED

    poly, diff = _region(layout, top, "poly.drawing").merged(), _region(layout, top, "diff.drawing")
    sd, licon = (diff - poly).merged(), _region(layout, top, "licon1.drawing").merged()
    gates = (poly & diff).merged()
    if gates.is_empty():
        raise OrderError(f"{path}: no gate (poly over diff) in cell {top.name}")

    def contacts(region, point):
        piece = region.interacting(db.Region(db.Box(point, point + db.Vector(1, 1))))
        return licon.interacting(piece).count()

    units = []
    for gate in gates.each():
        box = gate.bbox()
        middle = box.center().y
        ends = (db.Point(box.left - 2, middle), db.Point(box.right + 1, middle))
        nets = (name("sd", ends[0]), name("poly", box.center()), name("sd", ends[1]))
        cuts = (contacts(sd, ends[0]), contacts(poly, box.center()), contacts(sd, ends[1]))
        units.append(Unit(box.center().x * DBU, middle * DBU, box.height() * DBU, box.width() * DBU, nets, cuts))
    units.sort(key=lambda unit: (unit.y, unit.x))

    tap = _region(layout, top, "tap.drawing").merged()
    closed, net = False, OPEN
    if tap.count() == 1:
        ring = next(tap.each())
        net = name("tap", inside(ring))
        if ring.holes() == 1:
            opening = db.Region(db.Polygon(list(ring.each_point_hole(0))))
            closed = (gates - opening).is_empty()
    return Reading(top.name, tuple(units), Ring(tap.count(), closed, net))


# the generator's record

def recorded(record):
    """Units and ring net of a generator's record (the GDS's .inputs.json)."""
    try:
        rows = record["units"]
        units = [Unit(float(item["x"]), float(item["y"]), float(item["w"]), float(item["l"]),
                      tuple(str(item[terminal]) for terminal in TERMINALS)) for row in rows for item in row]
        ring = str(record["ring"])
    except (KeyError, TypeError, ValueError) as error:
        raise OrderError(f"the record holds no readable units and ring ({type(error).__name__}: {error})") from None
    if not units:
        raise OrderError("the record holds no units")
    return units, ring


def load_record(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise OrderError(f"{path}: cannot read the generator's record ({error})") from None


# comparison

def differences(reading, record):
    """One line for every unit that differs from the record, and for the ring."""
    units, body = recorded(record)
    found = {unit.key: unit for unit in reading.units}
    lines = []
    for want in units:
        have = found.pop(want.key, None)
        if have is None:
            lines.append(f"no unit at ({want.x:g}, {want.y:g}) um, where {want} is recorded")
        elif have.nets == tuple(reversed(want.nets)) and have.nets != want.nets:
            lines.append(f"source and drain reversed: {have}, recorded {'|'.join(want.nets)}")
        elif have.nets != want.nets:
            lines.append(f"{have}, recorded {'|'.join(want.nets)}")
        elif (round(have.w / DBU), round(have.l / DBU)) != (round(want.w / DBU), round(want.l / DBU)):
            lines.append(f"{have} is W {have.w:g} L {have.l:g} um, recorded W {want.w:g} L {want.l:g} um")
    for have in found.values():
        lines.append(f"unit {have} is not in the record")

    # Every unit is drawn alike, so the contacts of the most common unit are the pattern.
    counts = {}
    for unit in reading.units:
        counts[unit.contacts] = counts.get(unit.contacts, 0) + 1
    if counts:
        usual = max(counts, key=lambda contacts: (counts[contacts], contacts))
        for unit in reading.units:
            if unit.contacts != usual:
                lines.append(f"{unit} has {_cuts(unit.contacts)} licons, the other units {_cuts(usual)}")
    return lines


def _cuts(contacts):
    return "|".join(str(count) for count in contacts)


def ring_differences(reading, record):
    _, body = recorded(record)
    ring = reading.ring
    lines = []
    if not ring.closed:
        lines.append(f"tap ring: {ring.pieces} piece(s), not one closed loop around every gate")
    if ring.net != body:
        lines.append(f"tap ring on net {ring.net}, recorded {body}")
    return lines


# leg centroids

def leg_centroids(reading, body):
    """Gate-area centroid (x, y) in um of each drain net, dummies left out."""
    sums = {}
    for unit in reading.units:
        if unit.dummy(body):
            continue
        area = unit.w * unit.l
        total = sums.setdefault(unit.nets[2], [0.0, 0.0, 0.0])
        total[0] += area
        total[1] += area * unit.x
        total[2] += area * unit.y
    return {net: (x / area, y / area) for net, (area, x, y) in sums.items()}


def leg_offsets(centroids, reference):
    """Distance of each other leg's centroid from the reference's, on the worse axis."""
    if reference not in centroids:
        raise OrderError(f"no unit drains into the reference {reference}")
    x0, y0 = centroids[reference]
    return {net: max(abs(x - x0), abs(y - y0)) for net, (x, y) in centroids.items() if net != reference}


def farthest(offsets):
    """The leg whose centroid is farthest from the reference, and its distance."""
    if not offsets:
        raise OrderError("no output leg beside the reference")
    leg = max(offsets, key=offsets.get)
    return leg, offsets[leg]


# the extracted netlist

def against_netlist(reading, path):
    """Raise unless the netlist holds the same transistors, by gate net and the pair of
    source and drain nets, as the GDS."""
    # The extraction of an assembled cell names its inner nets in lower case,
    # and SPICE reads names without case, so we compare them that way.
    def count(items):
        found = {}
        for gate, ends in items:
            key = gate.lower(), tuple(sorted(end.lower() for end in ends))
            found[key] = found.get(key, 0) + 1
        return found

    drawn = count((unit.nets[1], (unit.nets[0], unit.nets[2])) for unit in reading.units)
    netlist = count((device.gate, (device.source, device.drain)) for device in extracted.transistors(path, OrderError))
    if drawn != netlist:
        raise OrderError(f"the GDS holds {sum(drawn.values())} units and the netlist {path} "
                         f"{sum(netlist.values())} transistors, and they differ by gate and end nets: "
                         f"GDS {sorted(drawn.items())}, netlist {sorted(netlist.items())}")


# assembled cells

@dataclasses.dataclass(frozen=True)
class Assembly:
    cell: str
    rows: dict      # row name: Reading of its subcell
    placed: dict    # row name: instances of its subcell in the top cell

    @property
    def units(self):
        return tuple(unit for reading in self.rows.values() for unit in reading.units)


def row_records(record):
    """Each MOS row of an assembled cell's record as a primitive's record: subcell, units and ring net."""
    try:
        cell, rows = str(record["cell"]), record["rows"]
        found = {str(name): {"cell": f"{cell}_{name}", "units": row["units"], "ring": str(row["body"])}
                 for name, row in rows.items()}
    except (KeyError, TypeError, AttributeError) as error:
        raise OrderError(f"the record holds no readable cell and rows ({type(error).__name__}: {error})") from None
    if not found:
        raise OrderError("the record holds no rows")
    for name, row in found.items():
        try:
            recorded(row)
        except OrderError as error:
            raise OrderError(f"row {name}: {error}") from None
    return found


def read_rows(path, record):
    """Every recorded row of an assembled cell, each read from its own subcell."""
    rows = row_records(record)
    layout = gds.read(path, OrderError)
    if not layout.has_cell(record["cell"]):
        raise OrderError(f"{path}: no cell {record['cell']}")
    top = layout.cell(record["cell"])
    readings, placed = {}, {}
    for name, row in rows.items():
        if not layout.has_cell(row["cell"]):
            raise OrderError(f"{path}: no cell {row['cell']} for the recorded row {name}")
        cell = layout.cell(row["cell"])
        placed[name] = sum(instance.size() for instance in top.each_inst() if instance.cell_index == cell.cell_index())
        readings[name] = _read_cell(layout, cell, path)
    return Assembly(top.name, readings, placed)


def row_differences(assembly, record):
    """{row: (order lines, ring lines)}, a row's placement counted with its order."""
    found = {}
    for name, row in row_records(record).items():
        reading, count = assembly.rows[name], assembly.placed[name]
        placement = [] if count == 1 else [f"{reading.cell} is placed {count} times in {assembly.cell}, not once"]
        found[name] = (placement + differences(reading, row), ring_differences(reading, row))
    return found


def pair_sides(record, name):
    """Gate nets of a pair row's two sides, side A first as the record lists it."""
    rows = row_records(record)
    if name not in rows:
        raise OrderError(f"the record holds no row {name}")
    row = rows[name]
    sides = []
    for unit in (unit for line in row["units"] for unit in line):
        if unit["gate"] != row["ring"] and unit["gate"] not in sides:
            sides.append(unit["gate"])
    if len(sides) != 2:
        raise OrderError(f"row {name} has the gate nets {', '.join(sides) or 'none'}, not the two sides of a pair")
    return row["cell"], sides[0], sides[1]


def pair_centroid(path, record, name):
    """Gate centroids of a pair row, measured through the wiring of its subcell."""
    cell, a, b = pair_sides(record, name)
    try:
        return centroid.measure(path, cell, a, b)
    except centroid.CentroidError as error:
        raise OrderError(f"row {name}: {error}") from None


def row_figures(assembly, record, pairs=()):
    """Totals over the rows, then each row's figures led by its name, then each pair's centroid."""
    rows = row_records(record)
    lines = row_differences(assembly, record)
    each = {}
    for name, row in rows.items():
        reading = assembly.rows[name]
        each[name] = {
            "units": len(reading.units),
            "dummies": sum(unit.dummy(row["ring"]) for unit in reading.units),
            "order_errors": len(lines[name][0]),
            "ring_closed": int(not lines[name][1]),
            "ring_pieces": reading.ring.pieces,
        }
    found = {"rows": len(rows)}
    for key in ("units", "dummies", "order_errors"):
        found[key] = sum(figures[key] for figures in each.values())
    found["ring_closed"] = min(figures["ring_closed"] for figures in each.values())
    for name, figures in each.items():
        found.update({f"{name}_{key}": value for key, value in figures.items()})
    for name, result in pairs:
        found[f"{name}_centroid_error_um"] = result.worst_error
        found[f"{name}_area_ratio"] = result.area_ratio
    return found


def _main_rows(args, gds_path, record):
    try:
        assembly = read_rows(gds_path, record)
        pairs = [(name, pair_centroid(gds_path, record, name)) for name in args.pair]
        found = row_figures(assembly, record, pairs)
        if args.netlist:
            against_netlist(assembly, args.netlist)
    except OrderError as error:
        print(f"order: {error}", file=sys.stderr)
        return 2
    for key, value in found.items():
        print(f"{key} = {_show(value)}")

    failures = [f"{name}: {line}" for name, (lines, ring) in row_differences(assembly, record).items()
                for line in lines + ring]
    for name, result in pairs:
        try:
            centroid.check(result, args.centroid_limit)
        except centroid.CheckFailure as failure:
            failures.extend(f"{name}: {line}" for line in failure.failures)
        except centroid.CentroidError as error:
            print(f"order: {name}: {error}", file=sys.stderr)
            return 2
    for line in failures:
        print(f"order: {line}", file=sys.stderr)
    if failures and not args.measure_only:
        return 1
    if not failures:
        print(f"order: pass, {assembly.cell} holds the {found['units']} recorded units of its {found['rows']} rows "
              f"in order", file=sys.stderr)
    return 0


# figures

def figures(reading, record):
    units, body = recorded(record)
    found = {
        "units": len(reading.units),
        "dummies": sum(unit.dummy(body) for unit in reading.units),
        "order_errors": len(differences(reading, record)),
        "ring_closed": int(not ring_differences(reading, record)),
        "ring_pieces": reading.ring.pieces,
    }
    reference = record.get("reference")
    if reference:
        offsets = leg_offsets(leg_centroids(reading, body), reference)
        for leg in sorted(offsets):
            found[f"{leg.lower()}_centroid_um"] = offsets[leg]
        found["leg_centroid_um"] = farthest(offsets)[1]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nespi.cells.order",
        description="Read a matched cell's units and tap ring from its GDS and hold them to the generator's "
                    "record. leg_centroid_um is the farthest output leg's centroid from the reference's, "
                    "on the worse axis. For an assembled cell every recorded row is read from its subcell, "
                    "and each figure is printed as ROW_FIGURE beside the totals over the rows.")
    parser.add_argument("gds")
    parser.add_argument("--record", help="generator's record (default: the GDS's .inputs.json)")
    parser.add_argument("--netlist", help="extracted netlist that must hold the same transistors")
    parser.add_argument("--leg-limit", type=float, help="largest leg centroid distance, um")
    parser.add_argument("--pair", action="append", default=[], metavar="ROW",
                        help="a row of an assembled cell whose two gate nets are a common-centroid pair; "
                             "prints ROW_centroid_error_um and ROW_area_ratio")
    parser.add_argument("--centroid-limit", type=float, default=centroid.LIMIT,
                        help=f"largest distance between a pair's gate centroids, um (default: {centroid.LIMIT:g})")
    parser.add_argument("--measure-only", action="store_true",
                        help="print the figures and leave the judgement to the sign-off rows")
    args = parser.parse_args(argv)

    gds_path = Path(args.gds)
    try:
        record = load_record(args.record or gds_path.with_suffix(".inputs.json"))
        if isinstance(record, dict) and "rows" in record:
            return _main_rows(args, gds_path, record)
        if args.pair:
            raise OrderError("--pair names a row of an assembled cell, and the record holds no rows")
        reading = read(gds_path, record.get("cell"))
        found = figures(reading, record)
        if args.netlist:
            against_netlist(reading, args.netlist)
    except OrderError as error:
        print(f"order: {error}", file=sys.stderr)
        return 2
    for key, value in found.items():
        print(f"{key} = {_show(value)}")

    failures = differences(reading, record) + ring_differences(reading, record)
    if args.leg_limit is not None and "leg_centroid_um" in found and found["leg_centroid_um"] > args.leg_limit + SLACK:
        failures.append(f"leg centroid {_show(found['leg_centroid_um'])} um from the reference, "
                        f"past the {args.leg_limit:g} um limit")
    for line in failures:
        print(f"order: {line}", file=sys.stderr)
    if failures and not args.measure_only:
        return 1
    if not failures:
        print(f"order: pass, {reading.cell} holds its {found['units']} recorded units in order", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
