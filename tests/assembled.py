"""Checks shared by the tests of the cells built from the primitives (nespi_bias, nespi_detector)."""

import collections

import klayout.db as db

from nespi.layers import layer


def hold_track_labels(layout, record, ports):
    """Every track is labelled on metal; ports carry a pin, inner nets a bare label."""
    top = layout.top_cell()
    labels = [shape.text for shape in top.shapes(layout.layer(*layer("met3.label"))).each() if shape.is_text()]
    assert sorted(text.string for text in labels) == sorted(record["tracks"])
    pins = db.Region(top.shapes(layout.layer(*layer("met3.pin"))))
    metal = db.Region(top.shapes(layout.layer(*layer("met3.drawing"))))
    for text in labels:
        spot = db.Region(db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1))
        assert not (spot & metal).is_empty(), text.string
        assert (spot & pins).is_empty() is (text.string not in ports), text.string


def nets(devices, passives):
    """Every net that a MOS unit or an array port reaches."""
    found = {net for rows in devices.values() for row in rows for unit in row
             for net in (unit.drain, unit.gate, unit.source, unit.body)}
    return found | {net for _, _, ports in passives.values() for net in ports.values()}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer(name)))).merged()


def layout_counts(layout):
    """Drawn devices by kind and size: MOS (W, L), pnp emitter side, resistor bar (W, L), MiM side, in um."""
    top = layout.top_cell()
    dbu = layout.dbu

    def size(shape):
        box = shape.bbox()
        return round(min(box.width(), box.height()) * dbu, 3), round(max(box.width(), box.height()) * dbu, 3)

    counts = collections.Counter()
    nwell = region(layout, top, "nwell.drawing")
    gates = region(layout, top, "poly.drawing") & region(layout, top, "diff.drawing")
    for gate in gates.each():
        device = "pfet_01v8" if nwell.interacting(db.Region(gate)).count() else "nfet_01v8"
        box = gate.bbox()
        counts[device, round(box.height() * dbu, 3), round(box.width() * dbu, 3)] += 1
    for emitter in (region(layout, top, "diff.drawing") & region(layout, top, "pnp.drawing")).each():
        counts["pnp", size(emitter)[0]] += 1
    for body in region(layout, top, "poly.res").each():
        counts["xres", *size(body)] += 1
    for plate in region(layout, top, "capm.drawing").each():
        counts["mim", size(plate)[0]] += 1
    return counts
