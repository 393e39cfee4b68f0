"""Rows of single-finger transistor units with their rail bands, tap ring and wells."""

import dataclasses

import klayout.db as db

from ..drawing import box, cut_array, um
from ..grid import GRID
from ..rules import DIFF_LICON, IMPLANT_DIFF, LICON, LICON_SPACE, MCON, NWELL_DIFF, VIA1

# FEOL rules of the kit's periphery deck, um
LICON_GATE = 0.055          # licon.11
POLY_LICON = 0.08           # licon.8a
NPC_LICON = 0.1             # licon.15
ENDCAP = 0.13               # poly.8
LI = 0.17
LI_LICON = 0.08             # li.5
MET1_MCON = 0.06            # m1.5

# layout of a unit and its band, um
SD = 0.36                   # source or drain stripe beside the gate, at least
ISLAND_GAP = 0.4
STRAP = 0.25                # li1 strap over a contact column
HEAD = 0.55                 # gate poly above the diffusion, holding its contact
HEAD_LICON = 0.265          # gate contact's lower edge above the diffusion
BAND_GAP = 0.7              # diffusion top to the first rail
RAIL = 0.33
RAIL_PITCH = 0.6
ROW_GAP = 0.6               # last rail to the next row's diffusion
JUMPER = 0.33
JUMPER_PITCH = 0.63
RING = 0.41
RING_GAP = 0.8
RING_CUT_PITCH = 0.51


@dataclasses.dataclass(frozen=True)
class Terminal:
    net: str
    x: int                  # strap centre, dbu
    y: int                  # strap start, dbu


def _sd(l):
    """Source or drain stripe; short gates widen it to keep li1 straps apart."""
    return max(um(SD), 2 * um(STRAP + LI) - um(l))


def _pitch(l):
    return 2 * _sd(l) + um(l) + um(ISLAND_GAP)


def _rail_y(band, index):
    return band + index * um(RAIL_PITCH)


def _column(centre, low, high):
    """One column of licons centred on x = centre, within low and high less the diffusion's margin."""
    left = GRID * ((centre - um(LICON) // 2) // GRID)
    return [db.Box(left, cut.bottom, left + um(LICON), cut.top)
            for cut in cut_array(left - um(DIFF_LICON), low, left + um(LICON + DIFF_LICON), high,
                                 um(LICON), um(LICON_SPACE), um(DIFF_LICON))]


def _draw_unit(x0, y0, w, l, unit, regions):
    """One island: source left, gate, drain right; returns the island and its three terminals."""
    sd, gate = _sd(l), um(l)
    width = um(w)
    island = box(x0, y0, x0 + 2 * sd + gate, y0 + width)
    regions["diff"].insert(island)

    terminals = []
    for net, left in ((unit.source, x0), (unit.drain, x0 + sd + gate)):
        cuts = _column(left + sd // 2, y0, y0 + width)
        for cut in cuts:
            regions["licon"].insert(cut)
        terminals.append(Terminal(net, left + sd // 2, min(cut.bottom for cut in cuts) - um(LI_LICON)))

    # gate with its contact head above the diffusion
    head = max(gate, um(LICON + 2 * POLY_LICON))
    centre = x0 + sd + gate // 2
    regions["poly"].insert(box(x0 + sd, y0 - um(ENDCAP), x0 + sd + gate, y0 + width + um(HEAD)))
    if head > gate:
        regions["poly"].insert(box(centre - head // 2, y0 + width + um(0.1), centre + head // 2, y0 + width + um(HEAD)))
    cut_low = y0 + width + um(HEAD_LICON)
    left = GRID * ((centre - um(LICON) // 2) // GRID)
    regions["licon"].insert(box(left, cut_low, left + um(LICON), cut_low + um(LICON)))
    terminals.append(Terminal(unit.gate, left + um(LICON) // 2, cut_low - um(LI_LICON)))
    return island, terminals


def draw_rows(pen, device, w, l, rows, rails, body):
    """Draw rows of units, a rail band above each, and the body's tap ring and wells.

    rows holds Unit lists, rails the band's nets in order from the row up. The
    body net gets a rail of its own in every band, joined to the ring, so that
    dummies and body-tied sources stay in li1. Returns the port areas by net and,
    row by row, each unit with its gate box.
    """
    nets = [body] + [net for net in rails if net != body]
    regions = {name: db.Region() for name in ("diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "npc")}
    pitch = _pitch(l)
    columns = max(len(row) for row in rows)
    row_width = columns * pitch - um(ISLAND_GAP)
    band_height = (len(nets) - 1) * um(RAIL_PITCH) + um(RAIL)

    multiband = len(rows) > 1
    jumper_x = {}
    if multiband:
        for index, net in enumerate(nets[1:]):
            jumper_x[net] = row_width + um(0.6) + index * um(JUMPER_PITCH)
    right = max(jumper_x.values(), default=row_width) + (um(JUMPER) if multiband else 0)

    ports = {}
    islands = []
    placed = []
    sd = _sd(l)
    y0 = 0
    rail_boxes = {net: [] for net in nets}
    for index, row in enumerate(rows):
        band = y0 + um(w) + um(BAND_GAP)
        terminals = []
        placed.append([])
        for column, unit in enumerate(row):
            island, unit_terminals = _draw_unit(column * pitch, y0, w, l, unit, regions)
            islands.append(island)
            terminals.extend(unit_terminals)
            placed[-1].append((unit, box(island.left + sd, island.bottom, island.right - sd, island.top)))

        # contact strip over the gate heads
        heads = [t for t in terminals if t.y > y0 + um(w)]
        cut_low = y0 + um(w) + um(HEAD_LICON)
        regions["npc"].insert(box(min(t.x for t in heads) - um(LICON / 2 + NPC_LICON), cut_low - um(NPC_LICON),
                                  max(t.x for t in heads) + um(LICON / 2 + NPC_LICON),
                                  cut_low + um(LICON + NPC_LICON)))

        # rails, straps and their contacts
        for rail, net in enumerate(nets):
            low = _rail_y(band, rail)
            end = jumper_x.get(net, row_width) + (um(JUMPER) if net in jumper_x else 0)
            rail_box = box(-um(0.3), low, end, low + um(RAIL))
            rail_boxes[net].append(rail_box)
        for terminal in terminals:
            if terminal.net not in nets:
                raise ValueError(f"net {terminal.net} has no rail")
            low = _rail_y(band, nets.index(terminal.net))
            cut_low = low + (um(RAIL) - um(MCON)) // 2
            cut_low = GRID * (cut_low // GRID)
            half = um(STRAP) // 2
            regions["li"].insert(box(terminal.x - half, terminal.y, terminal.x + half, cut_low + um(MCON)))
            left = terminal.x - um(MCON) // 2
            left = GRID * (left // GRID)
            regions["mcon"].insert(box(left, cut_low, left + um(MCON), cut_low + um(MCON)))
        if index == 0:
            for net in nets[1:]:
                ports[net] = box(-um(0.3), rail_boxes[net][0].bottom, um(0.5), rail_boxes[net][0].top)
        y0 = band + band_height + um(ROW_GAP)

    # jumpers between bands on met2
    for net, x in jumper_x.items():
        boxes = rail_boxes[net]
        regions["met2"].insert(box(x, boxes[0].bottom, x + um(JUMPER), boxes[-1].top))
        for rail_box in boxes:
            middle = (rail_box.bottom + rail_box.top) // 2
            low = GRID * ((middle - um(VIA1) // 2) // GRID)
            cut_left = x + (um(JUMPER) - um(VIA1)) // 2
            cut_left = GRID * (cut_left // GRID)
            regions["via1"].insert(box(cut_left, low, cut_left + um(VIA1), low + um(VIA1)))

    # tap ring around everything, met1 over it
    content = db.Region(islands).bbox()
    top = y0 - um(ROW_GAP)
    inner = box(-um(0.3) - um(RING_GAP), content.bottom - um(ENDCAP) - um(RING_GAP),
                right + um(RING_GAP), top + um(RING_GAP))
    outer = inner.enlarged(um(RING), um(RING))
    ring = db.Region(outer) - db.Region(inner)
    for net, boxes in rail_boxes.items():
        for rail_box in boxes:
            if net == body:
                rail_box = box(inner.left, rail_box.bottom, inner.right, rail_box.top)
            regions["met1"].insert(rail_box)
    regions["met1"].insert(ring)
    regions["li"].insert(ring)
    ring_cuts = db.Region()
    for side in (box(outer.left, outer.bottom, outer.right, inner.bottom),
                 box(outer.left, inner.top, outer.right, outer.top),
                 box(outer.left, inner.bottom, inner.left, inner.top),
                 box(inner.right, inner.bottom, outer.right, inner.top)):
        ring_cuts.insert(cut_array(side.left, side.bottom, side.right, side.top,
                                   um(LICON), um(RING_CUT_PITCH - LICON), um(0.12)))
    corner_free = ring_cuts.not_interacting(db.Region([
        box(outer.left, outer.bottom, inner.left, inner.bottom), box(inner.right, outer.bottom, outer.right, inner.bottom),
        box(outer.left, inner.top, inner.left, outer.top), box(inner.right, inner.top, outer.right, outer.top)]))
    regions["licon"].insert(corner_free)
    regions["mcon"].insert(corner_free)
    ports[body] = box(outer.left, outer.bottom, outer.right, inner.bottom)

    # implants and well
    row_diff = db.Region(islands).merged()
    pen.shapes("diff.drawing").insert(row_diff)
    pen.shapes("tap.drawing").insert(ring)
    device_implant, tap_implant = ("nsdm", "psdm") if device.polarity == "n" else ("psdm", "nsdm")
    implant = db.Region()
    for island_row in _by_row(islands):
        implant.insert(island_row.bbox().enlarged(um(IMPLANT_DIFF), um(IMPLANT_DIFF)))
    pen.shapes(f"{device_implant}.drawing").insert(implant.merged())
    pen.shapes(f"{tap_implant}.drawing").insert(ring.sized(um(IMPLANT_DIFF)))
    if device.polarity == "p":
        pen.shapes("nwell.drawing").insert(outer.enlarged(um(NWELL_DIFF), um(NWELL_DIFF)))

    for name, layer_name in (("poly", "poly"), ("licon", "licon1"), ("li", "li1"), ("mcon", "mcon"),
                             ("met1", "met1"), ("via1", "via"), ("met2", "met2"), ("npc", "npc")):
        if not regions[name].is_empty():
            pen.shapes(f"{layer_name}.drawing").insert(regions[name].merged())
    for net, area in ports.items():
        pen.port(net, "met1", area)
    return ports, placed


def record_units(placed, dbu):
    """The drawn order as the generator records it: per row, each unit's nets and gate box in um."""
    return [[{"source": unit.source, "gate": unit.gate, "drain": unit.drain,
              "x": gate.center().x * dbu, "y": gate.center().y * dbu,
              "w": gate.height() * dbu, "l": gate.width() * dbu} for unit, gate in row] for row in placed]


def _by_row(islands):
    rows = {}
    for island in islands:
        rows.setdefault(island.bottom, []).append(island)
    return [db.Region(row) for row in rows.values()]
