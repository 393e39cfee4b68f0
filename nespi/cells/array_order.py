"""Drawn order of the passive arrays, read back from the GDS and held to each generator's record.

Every unit of a pnp, MiM or resistor array is found by the shape that makes
the device (an emitter, a capm square, a res_xhigh_po body) and its terminals
are named by the labels that their nets reach. The units and the guard ring
are then compared with the record in the array's own frame, either in the
array's own GDS or where nespi_bias and nespi_detector place it.
"""

import argparse
import collections
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import gds
from ..grid import DBU
from ..stack import StackError
from . import extracted, mim_array_params, pnp_array_params, xres_params
from .centroid import show
from .order import OPEN, UNLABELLED, OrderError, inside, load_record

# Poly less the resistor body keeps a bar's two heads apart, diff less poly a
# gate's source and drain, and via3 over capm reaches the top plate while via3
# beside it reaches the met3 plate.
DERIVED = {"sd": ("-", "diff", "poly"), "ends": ("-", "poly", "poly.res"),
           "capvia": ("&", "via3", "capm"), "platevia": ("-", "via3", "capm")}
CONDUCTORS = ("ends", "sd", "tap", "li1", "met1", "met2", "met3", "met4", "capm")
CUTS = ("licon1", "mcon", "via", "via2", "capvia", "platevia")
STACK = (("ends", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "platevia"), ("platevia", "met4"), ("capm", "capvia"), ("capvia", "met4"))
METALS = ("met1", "met2", "met3", "met4")

KINDS = {"nespi.cells.pnp_array": "pnp", "nespi.cells.mim_array": "mim", "nespi.cells.xres_array": "xres"}
PORTS = {"pnp": pnp_array_params.PORTS, "mim": mim_array_params.PORTS, "xres": xres_params.PORTS}
TOP, BOTTOM = mim_array_params.PORTS
END_PROBE = 5               # dbu beyond a resistor body, on its head
NETLIST_MODELS = {"pnp": "pnp_05v5", "mim": "cap_mim_m3_1", "xres": "res_xhigh_po"}


@dataclasses.dataclass(frozen=True)
class Unit:
    x: float        # um, centre in the array's own frame
    y: float
    size: tuple     # um, width and height in the array's own frame
    nets: tuple     # pnp: emitter, base; mim: top plate, bottom plate; xres: top head, bottom head
    ids: tuple = ()     # net cluster of each, in the same order

    @property
    def key(self):
        return round(self.x / DBU), round(self.y / DBU)

    def __str__(self):
        return f"{'|'.join(self.nets)} at ({self.x:g}, {self.y:g}) um"


@dataclasses.dataclass(frozen=True)
class Ring:
    nets: tuple     # nets of the tap outside every nwell
    tap: tuple      # nets of the tap pieces that loop around every unit
    met1: tuple     # nets of the met1 pieces that loop around every unit


@dataclasses.dataclass(frozen=True)
class Reading:
    name: str
    kind: str
    units: tuple
    ring: Ring = None       # pnp and xres only
    placed: bool = True     # an instance of the array's cell where the record places it


# the cell's shapes and nets

class Context:
    """Shapes, nets and instances of one cell of a GDS, read once for every array in it."""

    def __init__(self, path, cell=None):
        layout = gds.read(path, OrderError)
        if cell and not layout.has_cell(cell):
            raise OrderError(f"{path}: no cell {cell}")
        self.path = path
        self.top = gds.cell(layout, path, cell or "", OrderError)
        self.layout = layout
        self.instances = {}
        for instance in self.top.each_inst():
            self.instances.setdefault(layout.cell(instance.cell_index).name, []).append(instance.trans)
        labels = {metal: gds.texts(layout, self.top, (f"{metal}.label", f"{metal}.pin")) for metal in METALS}

        # Nets are read flat, because cluster ids count within one circuit.
        # The labels are taken first, so that flattening lifts no subcell's texts.
        self.top.flatten(True)
        try:
            self.l2n, self.regions = gds.connectivity(layout, self.top, CONDUCTORS, CUTS, STACK, DERIVED)
        except StackError as error:
            raise OrderError(f"{path}: {error}") from None

        # labels of the top cell alone, each on its own metal
        self.names = {}
        for metal in METALS:
            for text, points in labels[metal].items():
                for point in points:
                    net = self.l2n.probe_net(self.regions[metal], point)
                    if net is not None:
                        self.names.setdefault(net.cluster_id, set()).add(text)
        self.labels = {text for texts in self.names.values() for text in texts}
        self._shapes = {}

    def shapes(self, name):
        """Merged shapes of a kit layer (diff.drawing, poly.res, ...) over the whole cell, in its frame."""
        if name not in self._shapes:
            number = gds.index(self.layout, name)
            region = db.Region(self.top.begin_shapes_rec(number)) if number is not None else db.Region()
            self._shapes[name] = region.merged()
        return self._shapes[name]

    def net(self, layer, point):
        """(name, cluster) of the net on a connectivity layer at a point; OPEN where there is none."""
        net = self.l2n.probe_net(self.regions[layer], point)
        if net is None:
            return OPEN, None
        return "+".join(sorted(self.names.get(net.cluster_id, ()))) or UNLABELLED, net.cluster_id


def _hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def _pieces(context, name, window):
    return [polygon for polygon in (context.shapes(name) & db.Region(window)).merged().each()]


def _unit(box, trans, nets):
    """A unit from its defining shape's box in the cell's frame, moved back to the array's frame."""
    own = box.transformed(trans.inverted())
    return Unit(own.center().x * DBU, own.center().y * DBU, (own.width() * DBU, own.height() * DBU),
                tuple(name for name, _ in nets), tuple(cluster for _, cluster in nets))


# readers, each in the cell's frame with the array placed by trans

def read_pnp(context, name, trans, outline):
    window = outline.transformed(trans)
    nwell = context.shapes("nwell.drawing")
    bases = [piece for piece in _pieces(context, "tap.drawing", window) if nwell.interacting(db.Region(piece)).count()]
    units = []
    for emitter in _pieces(context, "diff.drawing", window):
        middle = emitter.bbox().center()
        around = [piece for piece in bases if _hull(piece).inside(middle) and not piece.inside(middle)]
        base = context.net("tap", inside(around[0])) if around else (OPEN, None)
        units.append(_unit(emitter.bbox(), trans, (context.net("sd", inside(emitter)), base)))
    return Reading(name, "pnp", _sorted(units), _ring(context, window, units, trans))


def read_mim(context, name, trans, outline):
    window = outline.transformed(trans)
    units = []
    for plate in _pieces(context, "capm.drawing", window):
        point = inside(plate)
        units.append(_unit(plate.bbox(), trans, (context.net("capm", point), context.net("met3", point))))
    return Reading(name, "mim", _sorted(units))


def read_xres(context, name, trans, outline):
    window = outline.transformed(trans)
    units = []
    for body in _pieces(context, "poly.res", window):
        own = body.bbox().transformed(trans.inverted())
        middle = own.center().x
        heads = (db.Point(middle, own.top + END_PROBE), db.Point(middle, own.bottom - END_PROBE))
        nets = tuple(context.net("ends", trans * point) for point in heads)
        units.append(_unit(body.bbox(), trans, nets))
    return Reading(name, "xres", _sorted(units), _ring(context, window, units, trans))


READERS = {"pnp": read_pnp, "mim": read_mim, "xres": read_xres}


def _sorted(units):
    return tuple(sorted(units, key=lambda unit: (unit.y, unit.x)))


def _ring(context, window, units, trans):
    """The guard ring: the nets of the tap outside every nwell, and of the tap and met1 that loop around every unit.

    A piece loops around a unit when the unit lies inside its outer edge, so a
    gap across the ring, which opens the loop into the unit's hole, leaves it
    outside.
    """
    centres = [trans * db.Point(round(unit.x / DBU), round(unit.y / DBU)) for unit in units]
    nwell = context.shapes("nwell.drawing")
    taps = [piece for piece in _pieces(context, "tap.drawing", window)
            if not nwell.interacting(db.Region(piece)).count()]

    def nets(layer, pieces):
        return tuple(sorted({context.net(layer, inside(piece))[0] for piece in pieces}))

    def loops(pieces):
        return [piece for piece in pieces if all(_hull(piece).inside(centre) for centre in centres)]

    metal = _pieces(context, "met1.drawing", window)
    return Ring(nets("tap", taps), nets("tap", loops(taps)), nets("met1", loops(metal)))


# the generator's records

def kind(record):
    try:
        return KINDS[record["generator"]]
    except (KeyError, TypeError):
        raise OrderError(f"the record names no array generator ({', '.join(KINDS)})") from None


def recorded(record):
    """Units of an array's record as (x, y, size, nets) in um, with the nets in the readers' order."""
    array = kind(record)
    try:
        if array == "mim" and any(unit["role"] not in (TOP, "dummy") for unit in record["units"]):
            raise ValueError("a unit's role is neither TOP nor dummy")
        if array != "mim" and not isinstance(record["ring"], str):
            raise ValueError("the ring names no net")
        if array == "pnp":
            units = [(float(unit["x"]), float(unit["y"]), (float(unit["side"]),) * 2,
                      (str(unit["emitter"]), str(record["base"]))) for row in record["units"] for unit in row]
        elif array == "mim":
            units = [(float(unit["x"]), float(unit["y"]), (float(unit["side"]),) * 2,
                      (TOP if unit["role"] == TOP else BOTTOM, BOTTOM)) for unit in record["units"]]
        else:
            units = [(float(unit["x"]), float(unit["y"]), (float(unit["w"]), float(unit["l"])),
                      (str(unit["top"]), str(unit["bottom"]))) for row in record["units"] for unit in row]
    except (KeyError, TypeError, ValueError) as error:
        raise OrderError(f"the record of {record.get('cell', 'the array')} holds no readable units "
                         f"({type(error).__name__}: {error})") from None
    if not units:
        raise OrderError(f"the record of {record.get('cell', 'the array')} holds no units")
    return units


# comparison

def differences(reading, record, nets):
    """One line for every unit that differs from the record.

    nets maps the array's ports to the nets of the cell read. A recorded net
    that is no port (a resistor's inner node) must read unlabelled, the same
    net at every end that the record gives it and a net of its own.
    """
    found = {unit.key: unit for unit in reading.units}
    lines = []
    inner, owner = {}, {}
    for x, y, size, want in recorded(record):
        key = round(x / DBU), round(y / DBU)
        have = found.pop(key, None)
        expected = tuple(nets.get(net, UNLABELLED) for net in want)
        shown = "|".join(nets.get(net, net) for net in want)
        if have is None:
            lines.append(f"{reading.name}: no unit at ({x:g}, {y:g}) um, where {shown} is recorded")
            continue
        if tuple(round(value / DBU) for value in have.size) != tuple(round(value / DBU) for value in size):
            lines.append(f"{reading.name}: {have} is {have.size[0]:g} x {have.size[1]:g} um, "
                         f"recorded {size[0]:g} x {size[1]:g} um")
        wrong = have.nets != expected
        for net, name, cluster in zip(want, have.nets, have.ids):
            if net in nets or name != UNLABELLED:
                continue
            if inner.setdefault(net, cluster) != cluster or owner.setdefault(cluster, net) != net:
                wrong = True
        if wrong:
            lines.append(f"{reading.name}: {have}, recorded {shown}")
    for have in found.values():
        lines.append(f"{reading.name}: unit {have} is not in the record")
    if not reading.placed:
        lines.append(f"{reading.name}: no instance of {record.get('cell')} where the record places it")
    return lines


def ring_differences(reading, record, nets):
    if reading.ring is None:
        return []
    want = nets.get(record["ring"], record["ring"])
    lines = []
    for layer, found in (("tap", reading.ring.tap), ("met1", reading.ring.met1)):
        if want not in found:
            others = f" (loops on {', '.join(found)})" if found else ""
            lines.append(f"{reading.name}: guard ring {layer} has no closed loop on {want} around every unit{others}")
    return lines


def centroid_offsets(reading, record, nets):
    """Distance of each emitter net's centroid from the middle of the recorded units, on the worse axis.

    A recorded net with no unit read is left out; its units are already
    differences.
    """
    units = recorded(record)
    middle_x = sum(x for x, _, _, _ in units) / len(units)
    middle_y = sum(y for _, y, _, _ in units) / len(units)
    offsets = {}
    for net in dict.fromkeys(want[0] for _, _, _, want in units):
        name = nets.get(net, net)
        mine = [unit for unit in reading.units if unit.nets[0] == name]
        area = sum(unit.size[0] * unit.size[1] for unit in mine)
        if not mine or area <= 0:
            continue
        x = sum(unit.size[0] * unit.size[1] * unit.x for unit in mine) / area
        y = sum(unit.size[0] * unit.size[1] * unit.y for unit in mine) / area
        offsets[net] = max(abs(x - middle_x), abs(y - middle_y))
    return offsets


def worst(values):
    """The largest of the values, 0 for none."""
    return max(values, default=0.0)


def least(values):
    """The smallest of 0/1 flags, 1 for none."""
    return min(values, default=1)


# the two kinds of GDS

def standalone(context, record):
    """The one array that a GDS of its own holds, in its own frame, with its ports as nets."""
    array = kind(record)
    recorded(record)
    nets = {port: port for port in PORTS[array]}
    reading = READERS[array](context, context.top.name, db.Trans(), context.top.bbox())
    if not reading.units:
        raise OrderError(f"{context.path}: no {array} unit in cell {context.top.name}")
    return [(reading, record, nets)]


def assembled(context, record):
    """Every array of an assembled cell, read where the record places it."""
    try:
        entries = record["array_records"]
        placed = record["placed"]
        found = []
        for name, entry in entries.items():
            where = placed[name]
            trans = db.Trans(int(where["angle"]), bool(where["mirror"]),
                             round(float(where["x"]) / DBU), round(float(where["y"]) / DBU))
            left, bottom, right, top = (round(float(value) / DBU) for value in entry["outline"])
            outline = db.Box(left, bottom, right, top)
            found.append((name, entry["record"], {str(port): str(net) for port, net in entry["nets"].items()},
                          trans, outline))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise OrderError(f"the record of {record.get('cell')} holds no readable array records and placements "
                         f"({type(error).__name__}: {error})") from None
    if not found:
        raise OrderError(f"the record of {record.get('cell')} holds no arrays")

    readings = []
    for name, own, nets, trans, outline in found:
        array = kind(own)
        recorded(own)
        reading = READERS[array](context, name, trans, outline)
        if not reading.units:
            raise OrderError(f"{context.path}: no {array} unit of {name} where the record places it")
        placed = trans in context.instances.get(own.get("cell"), [])
        readings.append((dataclasses.replace(reading, placed=placed), own, nets))
    return readings


def read(path, record):
    """The cell read, and [(reading, the array's record, {port: net})] of every array in it."""
    if not isinstance(record, dict):
        raise OrderError("the record is not a JSON object")
    context = Context(path, record.get("cell"))
    if "array_records" in record:
        return context, assembled(context, record)
    return context, standalone(context, record)


# the extracted netlist

def _size(value):
    return round(float(value), 3)


def drawn_devices(readings, labels):
    """Devices of the readings by kind, size and nets; a net that no label names is '*'."""
    def net(name):
        return name.upper() if name in labels else "*"

    found = collections.Counter()
    for reading, _, _ in readings:
        for unit in reading.units:
            size = tuple(_size(value) for value in unit.size)
            if reading.kind == "pnp":
                collector = "+".join(reading.ring.nets) or OPEN
                found["pnp", size[:1], (net(collector), net(unit.nets[1]), net(unit.nets[0]))] += 1
            elif reading.kind == "mim":
                found["mim", size, tuple(net(name) for name in unit.nets)] += 1
            else:
                found["xres", size, tuple(sorted(net(name) for name in unit.nets))] += 1
    return found


def netlist_devices(path, labels):
    """Devices of an extracted netlist by kind, size and nets, for the kinds that the arrays draw."""
    lines = extracted.lines(path, OrderError)
    upper = {label.upper() for label in labels}

    def net(name):
        return name.upper() if name.upper() in upper else "*"

    found = collections.Counter()
    subcircuit = False
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        subcircuit = subcircuit or tokens[0].lower() == ".subckt"
        model = next((token for token in tokens[1:] if "=" not in token and "sky130_fd_pr__" in token), "")
        array = next((name for name, part in NETLIST_MODELS.items() if part in model), None)
        if tokens[0][0].lower() != "x" or array is None:
            continue
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        terminals = tokens[1:tokens.index(model)]
        try:
            if array == "pnp":
                side = re.search(r"_W(\d+)p(\d+)L", model)
                found["pnp", (_size(f"{side[1]}.{side[2]}"),), tuple(net(name) for name in terminals[:3])] += 1
            elif array == "mim":
                found["mim", (_size(values["w"]), _size(values["l"])), tuple(net(name) for name in terminals[:2])] += 1
            else:
                width = re.search(r"_(\d+)p(\d+)$", model)
                found["xres", (_size(f"{width[1]}.{width[2]}"), _size(values["l"])),
                      tuple(sorted(net(name) for name in terminals[:2]))] += 1
        except (KeyError, TypeError, ValueError, IndexError):
            raise OrderError(f"{path}: device line without a readable size or nets: {line.strip()}") from None
    if not subcircuit:
        raise OrderError(f"{path}: the netlist holds no subcircuit")
    return found


def against_netlist(context, readings, path):
    """Raise unless the netlist holds the arrays' devices, by kind, size and nets, as the GDS."""
    drawn = drawn_devices(readings, context.labels)
    netlist = netlist_devices(path, context.labels)
    if drawn != netlist:
        missing = sorted((drawn - netlist).items())
        extra = sorted((netlist - drawn).items())
        raise OrderError(f"the GDS holds {sum(drawn.values())} array devices and the netlist {path} "
                         f"{sum(netlist.values())}, and they differ by kind, size and nets: "
                         f"only in the GDS {missing}, only in the netlist {extra}")


# figures

def figures(readings, whole=False):
    """Figures of a standalone array, or with whole of every array of an assembled cell."""
    if not whole:
        return _own_figures(*readings[0])
    found = {"arrays": len(readings)}
    errors, rings, centroids = 0, [], []
    for reading, record, nets in readings:
        count = len(differences(reading, record, nets))
        errors += count
        found[f"{reading.name}_errors"] = count
        if reading.ring is not None:
            closed = int(not ring_differences(reading, record, nets))
            found[f"{reading.name}_ring_closed"] = closed
            rings.append(closed)
        if reading.kind == "pnp":
            offset = worst(centroid_offsets(reading, record, nets).values())
            found[f"{reading.name}_centroid_um"] = offset
            centroids.append(offset)
    found["array_errors"] = errors
    found["rings_closed"] = least(rings)
    if centroids:
        found["centroid_um"] = worst(centroids)
    return found


def _own_figures(reading, record, nets):
    found = {"units": len(reading.units)}
    lines = differences(reading, record, nets)
    if reading.kind == "pnp":
        for net in dict.fromkeys(want[0] for _, _, _, want in recorded(record)):
            found[f"{net.lower()}_units"] = sum(unit.nets[0] == nets.get(net, net) for unit in reading.units)
        found["role_errors"] = len(lines)
        found["centroid_um"] = worst(centroid_offsets(reading, record, nets).values())
    else:
        bottom = nets.get(BOTTOM) if reading.kind == "mim" else nets.get(record["ring"])
        found["dummies"] = sum(all(name == bottom for name in unit.nets) for unit in reading.units)
        found["order_errors"] = len(lines)
    if reading.ring is not None:
        found["ring_tap_closed"] = int(nets.get(record["ring"]) in reading.ring.tap)
        found["ring_met1_closed"] = int(nets.get(record["ring"]) in reading.ring.met1)
        found["ring_closed"] = int(not ring_differences(reading, record, nets))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nespi.cells.array_order",
        description="Read the units and guard ring of a pnp, MiM or resistor array from its GDS, or of every array "
                    "that nespi_bias or nespi_detector places, and hold them to the generator's record.")
    parser.add_argument("gds")
    parser.add_argument("--record", help="generator's record (default: the GDS's .inputs.json)")
    parser.add_argument("--netlist", help="extracted netlist that must hold the same array devices")
    parser.add_argument("--measure-only", action="store_true",
                        help="print the figures and leave the judgement to the sign-off rows")
    args = parser.parse_args(argv)

    gds_path = Path(args.gds)
    try:
        record = load_record(args.record or gds_path.with_suffix(".inputs.json"))
        context, readings = read(gds_path, record)
        found = figures(readings, "array_records" in record)
        if args.netlist:
            against_netlist(context, readings, args.netlist)
    except OrderError as error:
        print(f"array_order: {error}", file=sys.stderr)
        return 2
    for key, value in found.items():
        print(f"{key} = {show(value)}")

    failures = []
    for reading, own, nets in readings:
        failures += differences(reading, own, nets) + ring_differences(reading, own, nets)
    for line in failures:
        print(f"array_order: {line}", file=sys.stderr)
    if failures and not args.measure_only:
        return 1
    if not failures:
        units = sum(len(reading.units) for reading, _, _ in readings)
        print(f"array_order: pass, {context.top.name} holds its {units} recorded array units in order",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
