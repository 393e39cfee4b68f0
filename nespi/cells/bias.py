"""nespi_bias: the PTAT core's transistor rows, pnp array, resistor and MiM, wired through one channel."""

import dataclasses
import sys

import klayout.db as db

from .. import configs, drawing
from ..drawing import Drawing, um
from ..grid import DBU, GRID
from ..layers import layer
from . import mim_array, mos, pnp_array, xres_array
from .bias_params import CELL, CONFIGS, DEFAULT, PORTS, BiasParams, check, devices, passives  # noqa: F401
from .devices import mos as kit_mos
from .params import Unit
from .route import Channel, Pin

# placement, um
CELL_GAP = 2.0              # between subcells, clear of nwell and implant rules and the ring stubs
CHANNEL_GAP = 1.5           # last track to the cells
RING_STUB = 1.0             # met2 height of a stub onto a tap ring, half of it below the ring
RING_REACH = 4.0            # along the ring that the stub's via1 row covers
WIDE_STUB = 2.0             # a MiM plate's stub
PLATE_REACH = 0.5           # into the plate's margin; Magic keeps via2 0.1 um off capm
HEAD_STUB = 0.33            # onto a resistor head, which holds one via1
STRAP_REACH = 1.0           # a met4 stub's overlap of the MiM strap
BUS_REACH = 1.0             # a stub's overlap of the pnp array's own track, across its bus

# Above the transistor rows, the pnp array and then the resistor beside the
# MiM, whose stubs cross the resistor on met2 and met4.
ARRAY_SLOTS = (("pnp",), ("xres", "mim"))
ARRAYS = {"pnp": pnp_array, "xres": xres_array, "mim": mim_array}


def _row_cell(layout, name, rows):
    """One draw_rows subcell for a named row; every unit in it must share device, size and body."""
    first = rows[0][0]
    for row in rows:
        for unit in row:
            if (unit.device, unit.w, unit.l, unit.body) != (first.device, first.w, first.l, first.body):
                raise ValueError(f"row {name} mixes {first.device} W {first.w:g} L {first.l:g} on {first.body} "
                                 f"with {unit.device} W {unit.w:g} L {unit.l:g} on {unit.body}")
    rails = []
    for row in rows:
        for unit in row:
            for net in (unit.drain, unit.gate, unit.source):
                if net != first.body and net not in rails:
                    rails.append(net)
    cell = layout.create_cell(f"{CELL}_{name}")
    pen = Drawing(layout, cell)
    units = [[Unit(unit.gate, unit.drain, unit.source) for unit in row] for row in rows]
    ports, placed = mos.draw_rows(pen, kit_mos(first.device), first.w, first.l, units, rails, first.body)
    record = {"device": first.device, "w": first.w, "l": first.l, "body": first.body,
              "units": mos.record_units(placed, layout.dbu)}
    pins = [("ring" if net == first.body else "rail", net, "met1", area) for net, area in ports.items()]
    return cell, pins, record


def _labelled(cell):
    """{name: (metal, box)} of a subcell's labelled pins."""
    layout = cell.layout()
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        pins = cell.shapes(layout.layer(*layer(f"{metal}.pin")))
        labels = cell.shapes(layout.layer(*layer(f"{metal}.label")))
        for label in labels.each():
            if not label.is_text():
                continue
            point = label.text.trans.disp
            areas = [shape.box for shape in pins.each() if shape.is_box() and shape.box.contains(point)]
            if len(areas) != 1:
                raise ValueError(f"{cell.name}: pin {label.text.string} on {metal} has {len(areas)} pin boxes")
            found[label.text.string] = (metal, areas[0])
    return found


def _array_cell(layout, name, params, nets):
    """A passive array as a subcell, with its pins named by the bias nets."""
    module = ARRAYS[name]
    _, cell, record = module.draw(params, layout)
    labelled = _labelled(cell)
    missing = sorted(set(nets) - set(labelled))
    if missing:
        raise ValueError(f"{cell.name} has no pin {', '.join(missing)}")
    pins = []
    for port, net in nets.items():
        metal, area = labelled[port]
        if name == "pnp" and port != "VSS":
            # the array's own met2 tracks and via2 reach this bus, so the stub runs along the top one
            tracks = [shape for shape in db.Region(cell.shapes(layout.layer(*layer("met2.drawing")))).each()
                      if shape.bbox().right == area.right]
            if not tracks:
                raise ValueError(f"{cell.name}: no met2 track ends on the {port} bus")
            pins.append(("bus", net, metal, max((shape.bbox() for shape in tracks), key=lambda b: b.top)))
            continue
        if port == "VSS":
            pins.append(("ring", net, metal, area))
        elif metal == "met4":
            pins.append(("strap", net, metal, area))
        elif name == "mim":
            pins.append(("plate", net, metal, area))
        else:
            pins.append(("head", net, metal, area))
    return cell, pins, record


def _pins(kind_pins, trans):
    """Stubs' landing places in the top cell for one placed subcell."""
    pins = []
    heads = [(net, area.transformed(trans)) for kind, net, _, area in kind_pins if kind == "head"]
    if heads:
        low = max(area.bottom for _, area in heads)
        high = min(area.top for _, area in heads)
        if high - low < len(heads) * um(0.6):
            raise ValueError(f"heads of {', '.join(net for net, _ in heads)} share too little height for a stub each")
    index = 0
    for kind, net, metal, area in kind_pins:
        area = area.transformed(trans)
        middle = area.center().y
        if kind == "rail":
            pins.append(Pin(net, metal, area, middle, area.height()))
        elif kind == "ring":
            pins.append(Pin(net, metal, area, area.top - um(RING_STUB) // 2, um(RING_STUB), um(RING_REACH)))
        elif kind == "bus":
            pins.append(Pin(net, "met3", area, middle, area.height(), um(BUS_REACH), cuts=False))
        elif kind == "plate":
            pins.append(Pin(net, metal, area, middle, um(WIDE_STUB), um(PLATE_REACH)))
        elif kind == "strap":
            pins.append(Pin(net, metal, area, middle, area.height(), um(STRAP_REACH)))
        else:
            index += 1
            y = low + index * (high - low) // (len(heads) + 1)
            pins.append(Pin(net, metal, area, y - y % GRID, um(HEAD_STUB)))
    return pins


def _obstacles(layout, placed):
    regions = {}
    for metal in ("met2", "met3", "met4"):
        index = layout.layer(*layer(f"{metal}.drawing"))
        region = db.Region()
        for cell, trans in placed:
            region.insert(db.Region(cell.begin_shapes_rec(index)).transformed(trans))
        regions[metal] = region.merged()
    return regions


def draw(p=DEFAULT, layout=None):
    check(p)

    # The top plate's met4 stub enters from the channel side, where a dummy
    # ring would put its own met4 ties across its path.
    if passives(p)["mim"][1].ring:
        raise ValueError("mim.ring = True: the compensation MiM is drawn without a dummy ring, so that its top "
                         "plate can be reached on met4; use ring=False")
    layout = layout or db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    pen = Drawing(layout, top)

    # subcells
    built = {}
    rows = devices(p)
    for name, drawn in rows.items():
        built[name] = _row_cell(layout, name, drawn)
    for name, (_, params, nets) in passives(p).items():
        built[name] = _array_cell(layout, name, params, nets)

    # NMOS rows from the bottom, then PMOS rows, each in a slot of its own
    slots = [(name,) for polarity in ("n", "p") for name, drawn in rows.items()
             if kit_mos(drawn[0][0].device).polarity == polarity] + list(ARRAY_SLOTS)
    placed_names = [name for slot in slots for name in slot]
    unplaced = sorted(set(built) - set(placed_names))
    if unplaced:
        raise ValueError(f"no place in the layout for {', '.join(unplaced)}")

    # channel: the supplies beside the cells, then the other nets by first use
    nets = []
    for name in placed_names:
        if name in built:
            for _, net, _, _ in built[name][1]:
                if net not in nets:
                    nets.append(net)
    for port in PORTS:
        if port not in nets:
            raise ValueError(f"port {port} reaches no device")
    order = [net for net in nets if net not in ("VDD", "VSS")][::-1] + ["VSS", "VDD"]
    channel = Channel(order, wide=("VDD", "VSS"))

    # slots from the bottom, cells from the channel rightwards
    y = 0
    placed, pins = [], []
    for slot in slots:
        x = channel.right + um(CHANNEL_GAP)
        height = 0
        for name in slot:
            if name not in built:
                continue
            cell = built[name][0]
            # the pnp array's buses face the channel
            orient = db.Trans(db.Trans.M90) if name == "pnp" else db.Trans()
            bbox = cell.bbox().transformed(orient)
            trans = db.Trans(x - bbox.left, y - bbox.bottom) * orient
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            placed.append((cell, trans))
            pins.extend(_pins(built[name][1], trans))
            x += bbox.width() + um(CELL_GAP)
            height = max(height, bbox.height())
        y += height + um(CELL_GAP)

    # routing and ports
    tracks = channel.route(pen, pins, _obstacles(layout, placed))
    for port in PORTS:
        pen.port(port, "met3", tracks[port])

    # Inner nets get a label on their track as well, because a bench can probe
    # a net of a faulted layout only where the top cell names it.
    for net, track in tracks.items():
        if net not in PORTS:
            pen.shapes("met3.label").insert(db.Text(net, db.Trans(track.center())))

    outline = top.bbox()
    record = {"cell": CELL, "generator": "nespi.cells.bias", "params": dataclasses.asdict(p),
              "rows": {name: built[name][2] for name in rows},
              "arrays": {name: built[name][2]["cell"] for name in passives(p)},
              "tracks": {net: [track.left * DBU, track.right * DBU] for net, track in tracks.items()},
              "width": outline.width() * DBU, "height": outline.height() * DBU,
              "area_um2": outline.width() * outline.height() * DBU * DBU}
    return layout, top, record


def write(path, p=DEFAULT):
    return drawing.write_drawn(draw, path, p)


def main(argv=None):
    def make(p, path, name):
        record = write(path, p)
        return (f"wrote {path} ({CELL}, {record['width']:.2f} x {record['height']:.2f} um, "
                f"{record['area_um2']:.0f} um2)")
    return configs.main("python -m nespi.cells.bias", CONFIGS, make, argv)


if __name__ == "__main__":
    sys.exit(main())
