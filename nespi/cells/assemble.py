"""Cells built from the primitives: rows and arrays as subcells, stacked east of one routing channel."""

import dataclasses

import klayout.db as db

from .. import configs, drawing
from ..drawing import Drawing, um
from ..grid import DBU, GRID
from ..layers import layer
from . import mim_array, mos, pnp_array
from .devices import mos as kit_mos
from .params import Unit
from .route import PAD, SPACE, Pin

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


def row_cell(layout, prefix, name, rows, rails=None):
    """One draw_rows subcell, prefix_name, for a named row; every unit in it must share device, size and body.

    rails orders the band's nets from the row up; by default they come in the
    order of first use along the rows.
    """
    first = rows[0][0]
    for row in rows:
        for unit in row:
            if (unit.device, unit.w, unit.l, unit.body) != (first.device, first.w, first.l, first.body):
                raise ValueError(f"row {name} mixes {first.device} W {first.w:g} L {first.l:g} on {first.body} "
                                 f"with {unit.device} W {unit.w:g} L {unit.l:g} on {unit.body}")
    used = []
    for row in rows:
        for unit in row:
            for net in (unit.drain, unit.gate, unit.source):
                if net != first.body and net not in used:
                    used.append(net)
    if rails is None:
        rails = used
    elif sorted(rails) != sorted(used):
        raise ValueError(f"row {name} uses the nets {', '.join(used)}, not the rails {', '.join(rails)}")
    cell = layout.create_cell(f"{prefix}_{name}")
    pen = Drawing(layout, cell)
    units = [[Unit(unit.gate, unit.drain, unit.source) for unit in row] for row in rows]
    ports, placed = mos.draw_rows(pen, kit_mos(first.device), first.w, first.l, units, rails, first.body)
    record = {"device": first.device, "w": first.w, "l": first.l, "body": first.body,
              "units": mos.record_units(placed, layout.dbu)}
    pins = [("ring" if net == first.body else "rail", net, "met1", area) for net, area in ports.items()]
    return cell, pins, record


def labelled(cell):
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


def array_cell(layout, module, params, nets, cell_name=None):
    """A passive array drawn by module as a subcell, with its pins named by the nets of the cell that uses it."""
    _, cell, record = module.draw(params, layout)
    if cell_name:
        cell.name = cell_name
        record = dict(record, cell=cell_name)
    return cell, array_pins(cell, module, nets), record


def array_pins(cell, module, nets):
    """(kind, net, metal, box) of an array's pins, for another instance as well as the first."""
    layout = cell.layout()
    found = labelled(cell)
    missing = sorted(set(nets) - set(found))
    if missing:
        raise ValueError(f"{cell.name} has no pin {', '.join(missing)}")
    pins = []
    for port, net in nets.items():
        metal, area = found[port]
        if module is pnp_array and port != "VSS":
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
        elif module is mim_array:
            pins.append(("plate", net, metal, area))
        else:
            pins.append(("head", net, metal, area))
    return pins


def _head_groups(heads):
    """Heads that overlap in height, each group in the order given."""
    groups = []
    for net, area in heads:
        for group in groups:
            if any(area.bottom < other.top and other.bottom < area.top for _, other in group):
                group.append((net, area))
                break
        else:
            groups.append([(net, area)])
    return groups


def pins(kind_pins, trans):
    """Stubs' landing places in the top cell for one placed subcell.

    Resistor heads that sit side by side share their height, one stub above
    the other; a head with no neighbour at its height gets its stub centred.
    """
    found = []
    heads = {}
    for group in _head_groups([(net, area.transformed(trans)) for kind, net, _, area in kind_pins if kind == "head"]):
        low = max(area.bottom for _, area in group)
        high = min(area.top for _, area in group)
        if high - low < (len(group) * um(0.6) if len(group) > 1 else um(HEAD_STUB)):
            raise ValueError(f"heads of {', '.join(net for net, _ in group)} share too little height for a stub each")
        for index, (net, area) in enumerate(group, 1):
            y = low + index * (high - low) // (len(group) + 1)
            heads[net, area.left, area.bottom] = y - y % GRID
    for kind, net, metal, area in kind_pins:
        area = area.transformed(trans)
        middle = area.center().y
        if kind == "rail":
            found.append(Pin(net, metal, area, middle, area.height()))
        elif kind == "ring":
            found.append(Pin(net, metal, area, area.top - um(RING_STUB) // 2, um(RING_STUB), um(RING_REACH)))
        elif kind == "bus":
            found.append(Pin(net, "met3", area, middle, area.height(), um(BUS_REACH), cuts=False))
        elif kind == "plate":
            found.append(Pin(net, metal, area, middle, um(WIDE_STUB), um(PLATE_REACH)))
        elif kind == "strap":
            found.append(Pin(net, metal, area, middle, area.height(), um(STRAP_REACH)))
        else:
            found.append(Pin(net, metal, area, heads[net, area.left, area.bottom], um(HEAD_STUB)))
    return found


def obstacles(layout, placed):
    """The placed subcells' met2, met3 and met4, each merged into one Region."""
    regions = {}
    for metal in ("met2", "met3", "met4"):
        index = layout.layer(*layer(f"{metal}.drawing"))
        region = db.Region()
        for cell, trans in placed:
            region.insert(db.Region(cell.begin_shapes_rec(index)).transformed(trans))
        regions[metal] = region.merged()
    return regions


def channel_nets(built, names):
    """Nets in the order the named subcells first use them."""
    nets = []
    for name in names:
        if name in built:
            for _, net, _, _ in built[name][1]:
                if net not in nets:
                    nets.append(net)
    return nets


def _stubs(found):
    """(layer, net, low, high) of every stub, its pad at the track included."""
    bands = []
    for pin in found:
        low = pin.y - pin.height // 2
        pad_low = min(low, pin.y - um(PAD) // 2)
        bands.append(("met4" if pin.layer == "met4" else "met2", pin.net, pad_low,
                      max(low + pin.height, pad_low + um(PAD))))
    return bands


def _metal(cell, trans, quiet):
    """(layer, low, high) that no other subcell's stub may cross: met2, met4, capm under met4, or all of a quiet cell."""
    layout = cell.layout()
    if quiet:
        outline = cell.bbox().transformed(trans)
        return [(metal, outline.bottom, outline.top) for metal in ("met2", "met4")]
    bands = []
    for metal, layers in (("met2", ("met2",)), ("met4", ("met4", "capm"))):
        for name in layers:
            region = db.Region(cell.begin_shapes_rec(layout.layer(*layer(f"{name}.drawing")))).transformed(trans)
            bands.extend((metal, shape.bbox().bottom, shape.bbox().top) for shape in region.merged().each())
    return bands


def _clear_shift(stubs, crossed, taken):
    """Smallest upward shift, in dbu on the grid, that keeps stubs off the crossed metal and the other nets' stubs."""
    forbidden = []
    for metal, net, low, high in stubs:
        space = um(SPACE[metal])
        blocks = [(block_low, block_high) for block_metal, block_low, block_high in crossed if block_metal == metal]
        blocks += [(block_low, block_high) for block_metal, block_net, block_low, block_high in taken
                   if block_metal == metal and block_net != net]
        forbidden.extend((block_low - space - high, block_high + space - low) for block_low, block_high in blocks)
    shift = 0
    moved = True
    while moved:
        moved = False
        for low, high in forbidden:
            if low < shift < high:
                shift = -(-high // GRID) * GRID
                moved = True
    return shift


def stack(top, built, slots, left, orient=None, quiet=None):
    """Place slots from the bottom, each a row of subcells from x = left rightwards.

    An item of a slot is a subcell's name or a tuple of names, which are then
    stacked from the bottom in one column. orient maps a name to a db.Trans
    applied before the move. With quiet, a list of names, every subcell is
    also raised in its column until its stubs keep off the stubs of the
    subcells placed before it and off the met2 and met4 of those west of it,
    and no stub crosses a quiet subcell at all. Returns [(name, cell, trans)]
    in the order placed.
    """
    orient = orient or {}
    placed = []
    taken, walls = [], []
    y = 0
    for slot in slots:
        x = left
        height = 0
        for item in slot:
            column = (item,) if isinstance(item, str) else tuple(item)
            width = 0
            low = y
            for name in column:
                if name not in built:
                    continue
                cell = built[name][0]
                turn = orient.get(name, db.Trans())
                bbox = cell.bbox().transformed(turn)
                trans = db.Trans(x - bbox.left, low - bbox.bottom) * turn
                if quiet is not None:
                    stubs = _stubs(pins(built[name][1], trans))
                    crossed = [band for wall_right, bands in walls if wall_right <= x for band in bands]
                    trans = db.Trans(0, _clear_shift(stubs, crossed, taken)) * trans
                    taken.extend(_stubs(pins(built[name][1], trans)))
                    walls.append((x + bbox.width(), _metal(cell, trans, name in quiet)))
                top.insert(db.CellInstArray(cell.cell_index(), trans))
                placed.append((name, cell, trans))
                low = cell.bbox().transformed(trans).top + um(CELL_GAP)
                width = max(width, bbox.width())
            if width:
                x += width + um(CELL_GAP)
                height = max(height, low - um(CELL_GAP) - y)
        y += height + um(CELL_GAP)
    return placed


def wire(pen, channel, built, placed, ports):
    """Route every placed subcell's pins through the channel, pin the ports and label the inner nets.

    Returns each net's track box.
    """
    layout = pen.layout
    found = []
    for name, _, trans in placed:
        found.extend(pins(built[name][1], trans))
    tracks = channel.route(pen, found, obstacles(layout, [(cell, trans) for _, cell, trans in placed]))
    for port in ports:
        pen.port(port, "met3", tracks[port])

    # Inner nets get a label on their track as well, because a bench can probe
    # a net of a faulted layout only where the top cell names it.
    for net, track in tracks.items():
        if net not in ports:
            pen.shapes("met3.label").insert(db.Text(net, db.Trans(track.center())))
    return tracks


def check_placed(built, names):
    """Refuse a subcell that no slot of the floorplan places."""
    unplaced = sorted(set(built) - set(names))
    if unplaced:
        raise ValueError(f"no place in the layout for {', '.join(unplaced)}")


def check_ports(nets, ports):
    for port in ports:
        if port not in nets:
            raise ValueError(f"port {port} reaches no device")


def placements(placed):
    """{name: x, y in um, angle as a multiple of 90 degrees and mirror} of every placed subcell."""
    return {name: {"x": trans.disp.x * DBU, "y": trans.disp.y * DBU, "angle": trans.angle,
                   "mirror": trans.is_mirror()} for name, _, trans in placed}


def record(cell, generator, params, built, rows, arrays, tracks, top, placed=(), **more):
    """The generator's record of an assembled cell: rows, arrays, placements, tracks and outline in um.

    arrays maps each array to (cell, parameters, {port: net}). "arrays" names
    the array cells, and "array_records" keeps each array's own record, its
    nets and its outline in its own frame, so that a reader can hold the
    placed subcell to it.
    """
    outline = top.bbox()

    def box(area):
        return [area.left * DBU, area.bottom * DBU, area.right * DBU, area.top * DBU]

    return {"cell": cell, "generator": generator, "params": dataclasses.asdict(params),
            "rows": {name: built[name][2] for name in rows},
            "arrays": {name: built[name][2]["cell"] for name in arrays},
            "array_records": {name: {"record": built[name][2], "nets": dict(arrays[name][2]),
                                     "outline": box(built[name][0].bbox())} for name in arrays},
            "placed": placements(placed), **more,
            "tracks": {net: [track.left * DBU, track.right * DBU] for net, track in tracks.items()},
            "width": outline.width() * DBU, "height": outline.height() * DBU,
            "area_um2": outline.width() * outline.height() * DBU * DBU}


def main(module, cell, choices, draw, argv=None):
    """Command line of an assembled cell: write its GDS and record for a configuration."""
    def make(p, path, name):
        found = drawing.write_drawn(draw, path, p)
        return (f"wrote {path} ({cell}, {found['width']:.2f} x {found['height']:.2f} um, "
                f"{found['area_um2']:.0f} um2)")
    return configs.main(f"python -m {module}", choices, make, argv)
