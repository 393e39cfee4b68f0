import json

import klayout.db as db
import pytest

import plant
from nespi import gds
from nespi.cells import ccpair, mirror, order
from nespi.cells.params import DEFAULTS, PAIR_CELL
from nespi.layers import layer

MIRROR_LIMIT = 5.12   # um, one unit pitch of the default mirrors


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("order")
    found = {}
    for name, params in DEFAULTS.items():
        path = folder / f"{name}.gds"
        record = ccpair.write(path, params) if name == PAIR_CELL else mirror.write(path, params)
        found[name] = path, record
    return found


def _copy(built, name, folder, edit):
    """A copy of a built cell with one planted fault, and the generator's record."""
    path, record = built[name]
    return plant.copy(path, folder, edit, record), record


def _place(record, row, drain):
    return [index for index, unit in enumerate(record["units"][row]) if unit["drain"] == drain]


def _figures(path, record):
    return order.figures(order.read(path, record["cell"]), record)


# the default cells read back as drawn

@pytest.mark.parametrize("name", list(DEFAULTS))
def test_default_reads_as_recorded(built, name):
    path, record = built[name]
    reading = order.read(path, name)
    assert order.differences(reading, record) == []
    assert order.ring_differences(reading, record) == []
    found = order.figures(reading, record)
    assert found["order_errors"] == 0 and found["ring_closed"] == 1
    assert found["units"] == sum(len(row) for row in record["units"])
    assert found["dummies"] == 2 * len(record["units"]) * record["params"]["dummies"]


@pytest.mark.parametrize("name", ["nespi_nmirror", "nespi_pmirror"])
def test_mirror_legs_by_hand(built, name):
    """OUT2 OUT2 IREF OUT1 OUT2 OUT2 on a pitch of 2 SD + L + gap = 0.72 + 4 + 0.4 um."""
    path, record = built[name]
    pitch = 2 * 0.36 + 4.0 + 0.4
    found = _figures(path, record)
    assert found["out1_centroid_um"] == pytest.approx(pitch)
    assert found["out2_centroid_um"] == pytest.approx(pitch / 2)
    assert found["leg_centroid_um"] == pytest.approx(MIRROR_LIMIT)


# the review's planted faults

def test_pair_lower_right_dummy_deleted(built, tmp_path):
    path, record = _copy(built, PAIR_CELL, tmp_path, plant.delete_unit(0, -1))
    lines = order.differences(order.read(path, PAIR_CELL), record)
    assert len(lines) == 1 and lines[0].startswith("no unit at")
    assert _figures(path, record)["dummies"] == 3


def test_pair_unit_source_and_drain_swapped(built, tmp_path):
    index = [unit["gate"] for unit in built[PAIR_CELL][1]["units"][0]].index("GA")
    path, record = _copy(built, PAIR_CELL, tmp_path, plant.swap_straps((0, index, -1), (0, index, 1)))
    lines = order.differences(order.read(path, PAIR_CELL), record)
    assert lines == [f"source and drain reversed: DA|GA|S at ({record['units'][0][index]['x']:g}, "
                     f"{record['units'][0][index]['y']:g}) um, recorded S|GA|DA"]


def test_nmirror_right_dummy_deleted(built, tmp_path):
    path, record = _copy(built, "nespi_nmirror", tmp_path, plant.delete_unit(0, -1))
    found = _figures(path, record)
    assert (found["order_errors"], found["dummies"]) == (1, 1)


def test_nmirror_reference_swapped_to_the_end(built, tmp_path):
    record = built["nespi_nmirror"][1]
    reference, end = _place(record, 0, "IREF")[0], _place(record, 0, "OUT2")[0]
    assert end == 1
    path, record = _copy(built, "nespi_nmirror", tmp_path, plant.swap_straps((0, reference, 1), (0, end, 1)))
    found = _figures(path, record)
    assert found["order_errors"] == 2
    assert found["leg_centroid_um"] == pytest.approx(3 * MIRROR_LIMIT)


@pytest.mark.parametrize("name, side", [("nespi_nmirror", "right"), ("nespi_pmirror", "left")])
def test_tap_ring_cut(built, tmp_path, name, side):
    path, record = _copy(built, name, tmp_path, plant.cut_ring(side))
    reading = order.read(path, name)
    assert order.ring_differences(reading, record) == ["tap ring: 1 piece(s), not one closed loop around every gate"]
    assert _figures(path, record)["ring_closed"] == 0


@pytest.mark.parametrize("dx", [0.1, -0.1])
def test_pmirror_output_unit_moved(built, tmp_path, dx):
    record = built["nespi_pmirror"][1]
    index = _place(record, 0, "OUT1")[0]
    path, record = _copy(built, "nespi_pmirror", tmp_path, plant.move_unit(0, index, dx))
    found = _figures(path, record)
    assert found["order_errors"] == 2
    assert found["leg_centroid_um"] == pytest.approx(MIRROR_LIMIT + dx)


def test_ring_cut_shorter_than_its_width_stays_closed(built, tmp_path):
    """A notch that leaves part of the ring's width is no break."""
    def notch(layout, cell, record):
        outer = db.Region(plant.shapes(layout, cell, "tap.drawing")).bbox()
        shapes = plant.shapes(layout, cell, "tap.drawing")
        kept = db.Region(shapes) - db.Region(db.Box(outer.right - 200, outer.center().y - 750,
                                                    outer.right + 100, outer.center().y + 750))
        shapes.clear()
        shapes.insert(kept)
    path, record = _copy(built, "nespi_nmirror", tmp_path, notch)
    assert _figures(path, record)["ring_closed"] == 1


def test_one_drain_contact_missing(built, tmp_path):
    record = built["nespi_nmirror"][1]
    index = _place(record, 0, "OUT1")[0]

    def drop_licon(layout, cell, record):
        column = plant.terminal(plant.unit_of(record, 0, index), plant.DRAIN)
        shapes = plant.shapes(layout, cell, "licon1.drawing")
        cuts = sorted((shape for shape in shapes.each() if abs(shape.bbox().center().x - column.x) < 100),
                      key=lambda shape: shape.bbox().bottom)
        shapes.erase(cuts[0])

    path, record = _copy(built, "nespi_nmirror", tmp_path, drop_licon)
    lines = order.differences(order.read(path, "nespi_nmirror"), record)
    assert len(lines) == 1 and lines[0].endswith("has 6|1|5 licons, the other units 6|1|6")


@pytest.mark.parametrize("axis", ["w", "l"])
def test_unit_drawn_short(built, tmp_path, axis):
    """One unit 0.3 um short in W or in L, at its recorded place and on its recorded nets."""
    record = built["nespi_nmirror"][1]
    index = _place(record, 0, "OUT1")[0]
    path, record = _copy(built, "nespi_nmirror", tmp_path, plant.shorten_gate(0, index, axis, 0.3))
    want = record["units"][0][index]
    w, l = (want["w"] - 0.3, want["l"]) if axis == "w" else (want["w"], want["l"] - 0.3)
    lines = order.differences(order.read(path, "nespi_nmirror"), record)
    assert lines == [f"VSS|IREF|OUT1 at ({want['x']:g}, {want['y']:g}) um is W {w:g} L {l:g} um, "
                     f"recorded W {want['w']:g} L {want['l']:g} um"]
    assert _figures(path, record)["order_errors"] == 1


@pytest.mark.parametrize("first", [(2, 1, 2), (3, 1, 3)])
def test_contact_tie_flags_the_same_unit_either_order(first):
    """With one unit of each kind, the unit with fewer contacts is the odd one, whichever comes first."""
    second = (3, 1, 3) if first == (2, 1, 2) else (2, 1, 2)
    units = [order.Unit(0.0, 0.0, 1.0, 1.0, ("S", "G", "D"), first),
             order.Unit(5.0, 0.0, 1.0, 1.0, ("S", "G", "D"), second)]
    record = {"units": [[{"x": unit.x, "y": unit.y, "w": 1.0, "l": 1.0, "source": "S", "gate": "G", "drain": "D"}
                         for unit in units]], "ring": "VSS"}
    lines = order.differences(order.Reading("cell", tuple(units), order.Ring(1, True, "VSS")), record)
    assert lines == ["S|G|D at (0, 0) um has 2|1|2 licons, the other units 3|1|3"
                     if first == (2, 1, 2) else "S|G|D at (5, 0) um has 2|1|2 licons, the other units 3|1|3"]


# leg centroids pick the farthest leg on the worse axis

@pytest.mark.parametrize("legs", [{"OUT1": (5.12, 0.0), "OUT2": (2.56, 0.0)}, {"OUT2": (2.56, 0.0), "OUT1": (5.12, 0.0)}])
def test_farthest_leg_either_order(legs):
    offsets = order.leg_offsets({"IREF": (0.0, 0.0), **legs}, "IREF")
    assert order.farthest(offsets) == ("OUT1", 5.12)


@pytest.mark.parametrize("point, distance", [((3.0, 1.0), 3.0), ((1.0, 3.0), 3.0), ((-3.0, -1.0), 3.0)])
def test_worse_axis(point, distance):
    assert order.leg_offsets({"IREF": (0.0, 0.0), "OUT1": point}, "IREF") == {"OUT1": distance}


def test_no_reference_leg():
    with pytest.raises(order.OrderError, match="no unit drains into the reference IREF"):
        order.leg_offsets({"OUT1": (0.0, 0.0)}, "IREF")
    with pytest.raises(order.OrderError, match="no output leg"):
        order.farthest({})


@pytest.mark.parametrize("limit, code", [(5.12, 0), (5.115, 1)])
def test_leg_limit_just_past(built, limit, code):
    path, _ = built["nespi_nmirror"]
    assert order.main([str(path), "--leg-limit", str(limit)]) == code


# bad input

def test_missing_gds(tmp_path):
    assert order.main([str(tmp_path / "none.gds"), "--record", str(tmp_path / "none.json")]) == 2
    with pytest.raises(order.OrderError, match="no such GDS file"):
        order.read(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(order.OrderError, match="cannot read this GDS"):
        order.read(path)


def test_cell_without_gates(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("nespi_empty")
    cell.shapes(layout.layer(*layer("met1.drawing"))).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(order.OrderError, match="no gate"):
        order.read(path)


@pytest.mark.parametrize("text, message", [("{", "cannot read the generator's record"),
                                           ('{"units": [[{"x": 1}]], "ring": "VSS"}', "no readable units"),
                                           ('{"units": [], "ring": "VSS"}', "no units"),
                                           ('{"ring": "VSS"}', "no readable units")])
def test_garbled_record(built, tmp_path, text, message):
    path, _ = built["nespi_nmirror"]
    record = tmp_path / "record.json"
    record.write_text(text)
    assert order.main([str(path), "--record", str(record)]) == 2
    with pytest.raises(order.OrderError, match=message):
        order.figures(order.read(path), order.load_record(record))


def test_record_of_another_cell(built, tmp_path):
    path, _ = built["nespi_nmirror"]
    record = tmp_path / "record.json"
    record.write_text(json.dumps(built[PAIR_CELL][1]))
    assert order.main([str(path), "--record", str(record), "--measure-only"]) == 2


def test_netlist_with_one_transistor_less(built, tmp_path):
    path, record = built["nespi_nmirror"]
    lines = [".subckt nespi_nmirror IREF OUT1 OUT2 VSS"]
    for unit in (unit for row in record["units"] for unit in row):
        lines.append(f"X{len(lines)} {unit['drain']} {unit['gate']} {unit['source']} VSS sky130_fd_pr__nfet_01v8 "
                     f"w={unit['w']:g} l={unit['l']:g}")
    whole, short = tmp_path / "whole.spice", tmp_path / "short.spice"
    whole.write_text("\n".join(lines + [".ends"]) + "\n")
    short.write_text("\n".join(lines[:-1] + [".ends"]) + "\n")
    reading = order.read(path, "nespi_nmirror")
    order.against_netlist(reading, whole)
    with pytest.raises(order.OrderError, match="the GDS holds 8 units and the netlist .* 7 transistors"):
        order.against_netlist(reading, short)
    with pytest.raises(order.OrderError, match="cannot read the netlist"):
        order.against_netlist(reading, tmp_path / "none.spice")


def test_derived_layer_with_an_unknown_operator(built):
    path, _ = built["nespi_nmirror"]
    layout = db.Layout()
    layout.read(str(path))
    with pytest.raises(ValueError, match="operator '\\+' is neither"):
        gds.connectivity(layout, layout.top_cell(), ("poly",), (), (), {"sd": ("+", "diff", "poly")})
