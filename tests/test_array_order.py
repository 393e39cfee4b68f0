import dataclasses
import json
import shutil

import klayout.db as db
import pytest

import plant
from nespi.cells import array_order, bias, detector, mim_array, pnp_array, xres_array
from nespi.cells.mim_array_params import CONFIGS as MIM_CONFIGS
from nespi.cells.order import SLACK, OrderError

PITCH = 6.65        # um, pnp unit pitch of the default array
CENTROID_LIMIT = 0.005
TAP_STACK = ("tap.drawing", "psdm.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing", "met1.drawing")
BAR_LAYERS = ("poly.drawing", "poly.res", "licon1.drawing")
MIM_UNIT_LAYERS = ("capm.drawing", "via3.drawing", "met4.drawing")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array_order")
    found = {}
    for name, write in (("nespi_pnp_array", lambda path: pnp_array.write(path)),
                        ("nespi_mim_array", lambda path: mim_array.write(path)),
                        ("nespi_mim_bypass", lambda path: mim_array.write(path, MIM_CONFIGS["bypass"])),
                        ("nespi_xres_array", lambda path: xres_array.write(path)),
                        ("nespi_bias", lambda path: bias.write(path)),
                        ("nespi_detector", lambda path: detector.write(path))):
        path = folder / f"{name}.gds"
        found[name] = path, write(path)
    return found


def _copy(built, name, folder, edit):
    """A copy of a built cell with one planted fault, and the generator's record."""
    path, record = built[name]
    return plant.copy(path, folder, lambda layout, cell, own: edit(layout, own), record), record


_shapes = plant.shapes
_dbu = plant.um


def _figures(path, record):
    _, readings = array_order.read(path, record)
    return array_order.figures(readings, "array_records" in record)


def _lines(path, record):
    _, readings = array_order.read(path, record)
    return [line for reading, own, nets in readings
            for line in array_order.differences(reading, own, nets) + array_order.ring_differences(reading, own, nets)]


# faults on a copy

def _units(record):
    return [unit for row in record["units"] for unit in row]


def _outer_e8(record):
    return next(unit for unit in _units(record) if unit["emitter"] == "E8")


def _centre(record):
    return next(unit for unit in _units(record) if unit["emitter"] == "E1")


def move_via(cell_name, unit, dy):
    """Move a unit's emitter via1 by dy um, from one emitter track to the other."""
    def edit(layout, record):
        cell = layout.cell(cell_name)
        track = unit["y"] + (0.3 if unit["emitter"] == "E8" else -0.3)
        spot = db.Point(_dbu(unit["x"]), _dbu(track))
        vias = [shape for shape in _shapes(layout, cell, "via.drawing").each() if shape.bbox().center() == spot]
        assert len(vias) == 1
        vias[0].transform(db.Trans(0, _dbu(dy)))
    return edit


def swap_emitters(cell_name, centre, outer):
    def edit(layout, record):
        move_via(cell_name, centre, 0.6)(layout, record)
        move_via(cell_name, outer, -0.6)(layout, record)
    return edit


def cut(cell_name, layers, window):
    """Clear a window (dbu box in the cell's frame) of the given layers."""
    def edit(layout, record):
        cell = layout.cell(cell_name)
        for name in layers:
            shapes = _shapes(layout, cell, name)
            kept = db.Region(shapes) - db.Region(window(layout, cell, record))
            shapes.clear()
            shapes.insert(kept)
    return edit


def ring_gap(length=1.5, depth=0.41, own=None):
    """Across the left side of the pnp's guard ring, level with the middle row's unit."""
    def window(layout, cell, record):
        outer = db.Region(_shapes(layout, cell, "tap.drawing")).bbox()
        middle = _dbu(_centre(own or record)["y"])
        return db.Box(outer.left - 100, middle - _dbu(length / 2), outer.left + _dbu(depth), middle + _dbu(length / 2))
    return window


def delete_inside(cell_name, layers, box):
    """Delete every shape of the layers that lies inside box (dbu, the cell's frame)."""
    def edit(layout, record):
        cell = layout.cell(cell_name)
        for name in layers:
            shapes = _shapes(layout, cell, name)
            for shape in [shape for shape in shapes.each() if shape.bbox().inside(box(record))]:
                shapes.erase(shape)
    return edit


def corner_dummy(record):
    unit = next(unit for unit in record["units"] if (unit["row"], unit["column"]) == (0, 0))
    assert unit["role"] == "dummy"
    half = _dbu(unit["side"] / 2)
    x, y = _dbu(unit["x"]), _dbu(unit["y"])
    return db.Box(x - half - 300, y - half - 1000, x + half + 300, y + half + 300)


def first_bar(units):
    def box(record):
        unit = units(record)[0]
        assert unit["top"] == unit["bottom"] == "VSS"
        return db.Box(_dbu(unit["x"] - unit["w"] / 2 - 0.05), _dbu(-2.5),
                      _dbu(unit["x"] + unit["w"] / 2 + 0.05), _dbu(unit["l"] + 2.5))
    return box


def shift_diff(cell_name, unit, dx):
    def edit(layout, record):
        shapes = _shapes(layout, layout.cell(cell_name), "diff.drawing")
        spot = db.Point(_dbu(unit["x"]), _dbu(unit["y"]))
        for shape in [shape for shape in shapes.each() if shape.bbox().center() == spot]:
            shape.transform(db.Trans(_dbu(dx), 0))
    return edit


# the default cells read back as drawn

@pytest.mark.parametrize("name", ["nespi_pnp_array", "nespi_mim_array", "nespi_mim_bypass", "nespi_xres_array",
                                  "nespi_bias", "nespi_detector"])
def test_default_reads_as_recorded(built, name):
    path, record = built[name]
    assert _lines(path, record) == []


def test_pnp_figures_by_hand(built):
    found = _figures(*built["nespi_pnp_array"])
    assert found.pop("centroid_um") == pytest.approx(0, abs=1e-9)
    assert found == {"units": 9, "e8_units": 8, "e1_units": 1, "role_errors": 0,
                     "ring_tap_closed": 1, "ring_met1_closed": 1, "ring_closed": 1}


def test_mim_figures_by_hand(built):
    assert _figures(*built["nespi_mim_array"]) == {"units": 16, "dummies": 12, "order_errors": 0}
    assert _figures(*built["nespi_mim_bypass"]) == {"units": 9, "dummies": 0, "order_errors": 0}


def test_xres_figures_by_hand(built):
    assert _figures(*built["nespi_xres_array"]) == {"units": 6, "dummies": 2, "order_errors": 0, "ring_tap_closed": 1,
                                                   "ring_met1_closed": 1, "ring_closed": 1}


def test_bias_arrays_read_where_they_are_placed(built):
    path, record = built["nespi_bias"]
    assert record["placed"]["pnp"]["mirror"] is True
    found = _figures(path, record)
    assert found.pop("pnp_centroid_um") == found.pop("centroid_um") == pytest.approx(0, abs=1e-9)
    assert found == {"arrays": 3, "pnp_errors": 0, "pnp_ring_closed": 1, "xres_errors": 0,
                     "xres_ring_closed": 1, "mim_errors": 0, "array_errors": 0, "rings_closed": 1}


def test_detector_arrays_read_where_they_are_placed(built):
    path, record = built["nespi_detector"]
    assert record["placed"]["load_p"]["angle"] == 1
    found = _figures(path, record)
    assert found["arrays"] == 8 and found["array_errors"] == 0 and found["rings_closed"] == 1
    assert "centroid_um" not in found


def test_assembled_record_keeps_each_array_record(built):
    for name in ("nespi_bias", "nespi_detector"):
        path, record = built[name]
        layout = db.Layout()
        layout.read(str(path))
        assert set(record["array_records"]) == set(record["arrays"])
        for array, entry in record["array_records"].items():
            assert entry["record"]["cell"] == record["arrays"][array]
            outline = layout.cell(record["arrays"][array]).bbox()
            assert [_dbu(value) for value in entry["outline"]] == [outline.left, outline.bottom, outline.right,
                                                                   outline.top]
    load = built["nespi_detector"][1]["array_records"]
    assert load["load_p"]["record"] == load["load_n"]["record"]
    assert (load["load_p"]["nets"], load["load_n"]["nets"]) == ({"P": "VDD", "N": "DP", "VSS": "VSS"},
                                                                 {"P": "VDD", "N": "DN", "VSS": "VSS"})


# the review's planted faults

def test_pnp_centre_exchanged_with_an_outer_unit(built, tmp_path):
    record = built["nespi_pnp_array"][1]
    centre, outer = _centre(record), _outer_e8(record)
    path, record = _copy(built, "nespi_pnp_array", tmp_path, swap_emitters("nespi_pnp_array", centre, outer))
    found = _figures(path, record)
    assert (found["role_errors"], found["e1_units"], found["e8_units"]) == (2, 1, 8)
    assert found["centroid_um"] == pytest.approx(PITCH)
    assert _lines(path, record) == [
        f"nespi_pnp_array: E1|B at ({outer['x']:g}, {outer['y']:g}) um, recorded E8|B",
        f"nespi_pnp_array: E8|B at ({centre['x']:g}, {centre['y']:g}) um, recorded E1|B"]


@pytest.mark.parametrize("layers, tap, met1", [(("tap.drawing",), 0, 1), (("met1.drawing",), 1, 0), (TAP_STACK, 0, 0)],
                         ids=["tap", "met1", "both"])
def test_pnp_guard_ring_gap(built, tmp_path, layers, tap, met1):
    path, record = _copy(built, "nespi_pnp_array", tmp_path, cut("nespi_pnp_array", layers, ring_gap()))
    found = _figures(path, record)
    assert (found["ring_tap_closed"], found["ring_met1_closed"], found["ring_closed"]) == (tap, met1, 0)
    assert found["role_errors"] == 0


def test_pnp_guard_ring_gap_lines(built, tmp_path):
    path, record = _copy(built, "nespi_pnp_array", tmp_path, cut("nespi_pnp_array", TAP_STACK, ring_gap()))
    assert _lines(path, record) == [
        "nespi_pnp_array: guard ring tap has no closed loop on VSS around every unit",
        "nespi_pnp_array: guard ring met1 has no closed loop on VSS around every unit"]


def test_pnp_guard_ring_off_its_net(built, tmp_path):
    """With the VSS label gone the ring still closes, but on an unlabelled net."""
    def unlabel(layout, record):
        shapes = _shapes(layout, layout.cell("nespi_pnp_array"), "met1.label")
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "VSS"]:
            shapes.erase(shape)
    path, record = _copy(built, "nespi_pnp_array", tmp_path, unlabel)
    found = _figures(path, record)
    assert (found["ring_tap_closed"], found["ring_met1_closed"], found["ring_closed"]) == (0, 0, 0)
    assert found["role_errors"] == 0
    assert _lines(path, record)[0] == ("nespi_pnp_array: guard ring tap has no closed loop on VSS around every unit "
                                       "(loops on unlabelled)")


def test_pnp_base_via_missing(built, tmp_path):
    def drop(layout, record):
        unit = _outer_e8(record)
        shapes = _shapes(layout, layout.cell("nespi_pnp_array"), "via.drawing")
        above = [shape for shape in shapes.each() if shape.bbox().center().x == _dbu(unit["x"])
                 and _dbu(unit["y"] + 1.0) < shape.bbox().center().y < _dbu(unit["y"] + 3.0)]
        assert len(above) == 1
        shapes.erase(above[0])
    path, record = _copy(built, "nespi_pnp_array", tmp_path, drop)
    outer = _outer_e8(record)
    assert _lines(path, record) == [
        f"nespi_pnp_array: E8|unlabelled at ({outer['x']:g}, {outer['y']:g}) um, recorded E8|B"]


def test_mim_corner_dummy_removed(built, tmp_path):
    path, record = _copy(built, "nespi_mim_array", tmp_path,
                         delete_inside("nespi_mim_array", MIM_UNIT_LAYERS, corner_dummy))
    found = _figures(path, record)
    assert (found["units"], found["dummies"], found["order_errors"]) == (15, 11, 1)
    assert _lines(path, record) == ["nespi_mim_array: no unit at (6.355, 6.355) um, where BOT|BOT is recorded"]


def test_xres_dummy_deleted(built, tmp_path):
    path, record = _copy(built, "nespi_xres_array", tmp_path,
                         delete_inside("nespi_xres_array", BAR_LAYERS, first_bar(lambda record: record["units"][0])))
    found = _figures(path, record)
    assert (found["units"], found["dummies"], found["order_errors"]) == (5, 1, 1)


def test_bias_pnp_centre_exchanged(built, tmp_path):
    own = built["nespi_bias"][1]["array_records"]["pnp"]["record"]
    path, record = _copy(built, "nespi_bias", tmp_path,
                         swap_emitters(own["cell"], _centre(own), _outer_e8(own)))
    found = _figures(path, record)
    assert (found["pnp_errors"], found["array_errors"]) == (2, 2)
    assert found["pnp_centroid_um"] == found["centroid_um"] == pytest.approx(PITCH)
    assert found["rings_closed"] == 1


def test_bias_pnp_centre_alone_moved(built, tmp_path):
    own = built["nespi_bias"][1]["array_records"]["pnp"]["record"]
    path, record = _copy(built, "nespi_bias", tmp_path, move_via(own["cell"], _centre(own), 0.6))
    found = _figures(path, record)
    assert (found["pnp_errors"], found["array_errors"], found["rings_closed"]) == (1, 1, 1)


@pytest.mark.parametrize("layers", [("tap.drawing",), ("met1.drawing",)], ids=["tap", "met1"])
def test_bias_pnp_guard_ring_gap(built, tmp_path, layers):
    own = built["nespi_bias"][1]["array_records"]["pnp"]["record"]
    path, record = _copy(built, "nespi_bias", tmp_path, cut(own["cell"], layers, ring_gap(own=own)))
    found = _figures(path, record)
    assert (found["pnp_ring_closed"], found["xres_ring_closed"], found["rings_closed"]) == (0, 1, 0)
    assert found["array_errors"] == 0


def test_detector_load_dummy_deleted(built, tmp_path):
    own = built["nespi_detector"][1]["array_records"]["load_p"]["record"]
    path, record = _copy(built, "nespi_detector", tmp_path,
                         delete_inside(own["cell"], BAR_LAYERS, first_bar(lambda record: own["units"][0])))
    found = _figures(path, record)
    # both loads are instances of one cell
    assert (found["load_p_errors"], found["load_n_errors"], found["array_errors"]) == (1, 1, 2)


def test_detector_load_moved_off_its_place(built, tmp_path):
    def move(layout, record):
        top = layout.cell("nespi_detector")
        instance = next(instance for instance in top.each_inst() if instance.cell.name == "nespi_xres_load"
                        and instance.trans.disp.y == _dbu(record["placed"]["load_n"]["y"]))
        instance.transform(db.Trans(0, 10))
    path, record = _copy(built, "nespi_detector", tmp_path, move)
    lines = [line for line in _lines(path, record) if line.startswith("load_n")]
    assert lines[-1] == "load_n: no instance of nespi_xres_load where the record places it"
    # every unit missing where recorded and found beside it, and the instance
    units = len(record["array_records"]["load_n"]["record"]["units"][0])
    assert _figures(path, record)["load_n_errors"] == 2 * units + 1


# just past the limits

def test_pnp_centre_alone_moved_to_e8(built, tmp_path):
    record = built["nespi_pnp_array"][1]
    path, record = _copy(built, "nespi_pnp_array", tmp_path, move_via("nespi_pnp_array", _centre(record), 0.6))
    found = _figures(path, record)
    assert (found["role_errors"], found["e1_units"], found["e8_units"]) == (1, 0, 9)


@pytest.mark.parametrize("dx, offset", [(0.005, 0.005), (0.01, 0.01), (-0.01, 0.01)])
def test_pnp_centre_emitter_shifted(built, tmp_path, dx, offset):
    record = built["nespi_pnp_array"][1]
    path, record = _copy(built, "nespi_pnp_array", tmp_path, shift_diff("nespi_pnp_array", _centre(record), dx))
    found = _figures(path, record)
    assert found["centroid_um"] == pytest.approx(offset, abs=1e-9)
    assert (found["centroid_um"] > CENTROID_LIMIT + SLACK) is (offset > CENTROID_LIMIT)
    assert found["role_errors"] == 2


def test_pnp_ring_notch_that_leaves_part_of_the_width_stays_closed(built, tmp_path):
    path, record = _copy(built, "nespi_pnp_array", tmp_path,
                         cut("nespi_pnp_array", TAP_STACK, ring_gap(depth=0.2)))
    assert _figures(path, record)["ring_closed"] == 1


def test_pnp_inner_mesh_strip_cut_is_no_gap(built, tmp_path):
    """A cut between two units joins their holes; the outer loop still closes."""
    def window(layout, cell, record):
        centre = _centre(record)
        x, y = _dbu(centre["x"] - PITCH / 2), _dbu(centre["y"])
        return db.Box(x - 400, y - 750, x + 400, y + 750)
    path, record = _copy(built, "nespi_pnp_array", tmp_path, cut("nespi_pnp_array", TAP_STACK, window))
    found = _figures(path, record)
    assert (found["ring_closed"], found["role_errors"]) == (1, 0)


def test_mim_dummy_untied_reads_open(built, tmp_path):
    """A dummy whose tie via3 is gone floats and is no longer on BOT."""
    def tie(record):
        unit = next(unit for unit in record["units"] if (unit["row"], unit["column"]) == (0, 1))
        x, bottom = _dbu(unit["x"]), _dbu(unit["y"] - unit["side"] / 2)
        return db.Box(x - 200, bottom - 1000, x + 200, bottom)
    path, record = _copy(built, "nespi_mim_array", tmp_path, delete_inside("nespi_mim_array", ("via3.drawing",), tie))
    lines = _lines(path, record)
    assert lines == ["nespi_mim_array: unlabelled|BOT at (20.265, 6.355) um, recorded BOT|BOT"]


def test_mim_used_unit_cut_off_top(built, tmp_path):
    def strap(record):
        unit = next(unit for unit in record["units"] if unit["role"] == "TOP")
        half = _dbu(unit["side"] / 2)
        return db.Box(_dbu(unit["x"]) - half, _dbu(unit["y"]) - half, _dbu(unit["x"]) + half, _dbu(unit["y"]) + half)
    path, record = _copy(built, "nespi_mim_array", tmp_path, delete_inside("nespi_mim_array", ("via3.drawing",), strap))
    assert _figures(path, record)["order_errors"] == 1


def test_xres_inner_node_split_reads_as_a_difference(built, tmp_path):
    """The link that joins two bars' heads cut: both ends read unlabelled, but no longer one net."""
    def link(layout, cell, record):
        first, second = record["units"][0][2], record["units"][0][3]
        assert first["top"] == second["top"]
        middle = _dbu((first["x"] + second["x"]) / 2)
        top = _dbu(first["l"])
        return db.Box(middle - 100, top - 500, middle + 100, top + 3000)
    path, record = _copy(built, "nespi_xres_array", tmp_path,
                         cut("nespi_xres_array", ("met1.drawing", "li1.drawing"), link))
    assert _figures(path, record)["order_errors"] >= 1


def test_xres_ring_cut(built, tmp_path):
    def window(layout, cell, record):
        outer = db.Region(_shapes(layout, cell, "tap.drawing")).bbox()
        middle = outer.center().y
        return db.Box(outer.right - 500, middle - 750, outer.right + 100, middle + 750)
    path, record = _copy(built, "nespi_xres_array", tmp_path, cut("nespi_xres_array", TAP_STACK, window))
    found = _figures(path, record)
    assert (found["ring_closed"], found["order_errors"]) == (0, 0)


# worst and least, in both orders

def _pnp_reading(units, ring=array_order.Ring(("VSS",), ("VSS",), ("VSS",))):
    return array_order.Reading("nespi_pnp_array", "pnp", tuple(units), ring)


PNP_RECORD = {"cell": "nespi_pnp_array", "generator": "nespi.cells.pnp_array", "base": "B", "ring": "VSS",
              "units": [[{"emitter": "E1", "x": 0.0, "y": 0.0, "side": 1.0},
                         {"emitter": "E8", "x": 4.0, "y": 0.0, "side": 1.0},
                         {"emitter": "E8", "x": -4.0, "y": 0.0, "side": 1.0}]]}
PORTS = {port: port for port in ("E1", "E8", "B", "VSS")}


@pytest.mark.parametrize("e1_x, e8_shift, worst", [(0.5, 0.1, 0.5), (0.1, 0.5, 0.5 / 2)])
def test_centroid_takes_the_worse_net(e1_x, e8_shift, worst):
    units = [array_order.Unit(e1_x, 0.0, (1.0, 1.0), ("E1", "B")),
             array_order.Unit(4.0 + e8_shift, 0.0, (1.0, 1.0), ("E8", "B")),
             array_order.Unit(-4.0, 0.0, (1.0, 1.0), ("E8", "B"))]
    offsets = array_order.centroid_offsets(_pnp_reading(units), PNP_RECORD, PORTS)
    assert offsets == pytest.approx({"E1": e1_x, "E8": e8_shift / 2})
    assert array_order.worst(offsets.values()) == pytest.approx(max(e1_x, e8_shift / 2))


@pytest.mark.parametrize("values", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_either_order(values):
    assert array_order.worst(values) == 0.7


@pytest.mark.parametrize("flags", [(0, 1), (1, 0)])
def test_least_ring_either_order(flags):
    assert array_order.least(flags) == 0


@pytest.mark.parametrize("first_closed", [True, False])
def test_assembled_rings_closed_is_the_least_either_order(first_closed):
    units = [array_order.Unit(0.0, 0.0, (1.0, 1.0), ("E1", "B")), array_order.Unit(4.0, 0.0, (1.0, 1.0), ("E8", "B")),
             array_order.Unit(-4.0, 0.0, (1.0, 1.0), ("E8", "B"))]
    readings = []
    for name, closed in (("first", first_closed), ("second", not first_closed)):
        ring = array_order.Ring(("VSS",), ("VSS",) if closed else (), ("VSS",))
        reading = array_order.Reading(name, "pnp", tuple(units), ring)
        readings.append((reading, PNP_RECORD, PORTS))
    found = array_order.figures(readings, whole=True)
    assert found["rings_closed"] == 0
    assert (found["first_ring_closed"], found["second_ring_closed"]) == (int(first_closed), int(not first_closed))


@pytest.mark.parametrize("shifts", [(0.3, 0.0), (0.0, 0.3)])
def test_assembled_centroid_is_the_worst_either_order(shifts):
    readings = []
    for name, shift in zip(("first", "second"), shifts):
        units = [array_order.Unit(shift, 0.0, (1.0, 1.0), ("E1", "B")),
                 array_order.Unit(4.0, 0.0, (1.0, 1.0), ("E8", "B")),
                 array_order.Unit(-4.0, 0.0, (1.0, 1.0), ("E8", "B"))]
        readings.append((dataclasses.replace(_pnp_reading(units), name=name), PNP_RECORD, PORTS))
    found = array_order.figures(readings, whole=True)
    assert found["centroid_um"] == pytest.approx(0.3)
    assert found["array_errors"] == 2


def test_inner_net_shared_by_two_recorded_nodes_is_a_difference():
    record = {"cell": "nespi_xres_array", "generator": "nespi.cells.xres_array", "ring": "VSS",
              "units": [[{"top": "P", "bottom": "L1", "x": 0.0, "y": 0.0, "w": 0.35, "l": 1.0},
                         {"top": "N", "bottom": "L2", "x": 1.0, "y": 0.0, "w": 0.35, "l": 1.0}]]}
    nets = {"P": "P", "N": "N", "VSS": "VSS"}
    same = [array_order.Unit(0.0, 0.0, (0.35, 1.0), ("P", "unlabelled"), (1, 7)),
            array_order.Unit(1.0, 0.0, (0.35, 1.0), ("N", "unlabelled"), (2, 7))]
    apart = [same[0], array_order.Unit(1.0, 0.0, (0.35, 1.0), ("N", "unlabelled"), (2, 8))]
    reading = array_order.Reading("nespi_xres_array", "xres", tuple(same))
    assert array_order.differences(reading, record, nets) == [
        "nespi_xres_array: N|unlabelled at (1, 0) um, recorded N|L2"]
    assert array_order.differences(dataclasses.replace(reading, units=tuple(apart)), record, nets) == []


# the extracted netlist

PNP_NETLIST = """* nespi_pnp_array
.subckt nespi_pnp_array E1 E8 B VSS
{lines}
.ends nespi_pnp_array
"""


def _pnp_netlist(tmp_path, emitters):
    lines = "\n".join(f"X{index} VSS B {emitter} sky130_fd_pr__pnp_05v5_W3p40L3p40"
                      for index, emitter in enumerate(emitters))
    path = tmp_path / "nespi_pnp_array.spice"
    path.write_text(PNP_NETLIST.format(lines=lines))
    return path


def test_netlist_with_the_same_devices_passes(built, tmp_path):
    path, record = built["nespi_pnp_array"]
    context, readings = array_order.read(path, record)
    array_order.against_netlist(context, readings, _pnp_netlist(tmp_path, ["E8"] * 4 + ["E1"] + ["E8"] * 4))


@pytest.mark.parametrize("emitters", [["E8"] * 9, ["E8"] * 3 + ["E1"] * 2 + ["E8"] * 4, ["E8"] * 4 + ["E1"]],
                         ids=["no_e1", "two_e1", "units_missing"])
def test_netlist_with_other_devices_fails(built, tmp_path, emitters):
    path, record = built["nespi_pnp_array"]
    context, readings = array_order.read(path, record)
    with pytest.raises(OrderError, match="differ by kind, size and nets"):
        array_order.against_netlist(context, readings, _pnp_netlist(tmp_path, emitters))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the netlist"),
    ("X0 VSS B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40\n", "no subcircuit"),
    (".subckt a TOP BOT\nX0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=12.71\n.ends\n", "without a readable size"),
    (".subckt a P N VSS\nX0 P N VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35\n.ends\n", "without a readable size"),
], ids=["missing", "no_subcircuit", "mim_without_w", "xres_without_l"])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(OrderError, match=message):
        array_order.netlist_devices(path, {"TOP", "BOT", "P", "N", "VSS", "B", "E1"})


def test_netlist_reads_continuation_lines_and_every_kind(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt a TOP BOT P\nX0 TOP BOT sky130_fd_pr__cap_mim_m3_1\n+ l=12.71 w=12.71\n"
                    "X1 P net_1_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=18.33\n"
                    "X2 VSS vss p sky130_fd_pr__pnp_05v5_W0p68L0p68\n.ends\n")
    found = array_order.netlist_devices(path, {"TOP", "BOT", "P", "VSS"})
    assert found == {("mim", (12.71, 12.71), ("TOP", "BOT")): 1, ("xres", (0.35, 18.33), ("*", "P")): 1,
                     ("pnp", (0.68,), ("VSS", "VSS", "P")): 1}


# the command line

def test_command_prints_figures_and_passes(built, capsys):
    path, _ = built["nespi_pnp_array"]
    assert array_order.main([str(path), "--measure-only"]) == 0
    out = capsys.readouterr().out
    assert "role_errors = 0\n" in out and "ring_closed = 1\n" in out and "centroid_um = 0\n" in out


def test_command_fails_a_fault_unless_measure_only(built, tmp_path, capsys):
    record = built["nespi_pnp_array"][1]
    path, _ = _copy(built, "nespi_pnp_array", tmp_path,
                    swap_emitters("nespi_pnp_array", _centre(record), _outer_e8(record)))
    assert array_order.main([str(path)]) == 1
    assert array_order.main([str(path), "--measure-only"]) == 0
    assert "role_errors = 2\n" in capsys.readouterr().out


def test_command_on_an_assembled_cell(built, capsys):
    path, _ = built["nespi_detector"]
    assert array_order.main([str(path), "--measure-only"]) == 0
    out = capsys.readouterr().out
    assert "array_errors = 0\n" in out and "rings_closed = 1\n" in out and "load_n_errors = 0\n" in out


def _garble_record(edit):
    def change(record):
        record = json.loads(json.dumps(record))
        edit(record)
        return record
    return change


@pytest.mark.parametrize("name, change, message", [
    ("nespi_pnp_array", _garble_record(lambda record: record.pop("base")), "no readable units"),
    ("nespi_pnp_array", _garble_record(lambda record: record.update(units=[])), "holds no units"),
    ("nespi_pnp_array", _garble_record(lambda record: record["units"][0][0].update(x="left")), "no readable units"),
    ("nespi_pnp_array", _garble_record(lambda record: record.update(generator="nespi.cells.mirror")),
     "names no array generator"),
    ("nespi_mim_array", _garble_record(lambda record: record["units"][0].update(role="spare")),
     "neither TOP nor dummy"),
    ("nespi_xres_array", _garble_record(lambda record: record.pop("ring")), "no readable units"),
    ("nespi_pnp_array", _garble_record(lambda record: record.update(ring=None)), "the ring names no net"),
    ("nespi_bias", _garble_record(lambda record: record.pop("placed")), "no readable array records"),
    ("nespi_bias", _garble_record(lambda record: record["array_records"]["pnp"].update(outline=[0, 0])),
     "no readable array records"),
    ("nespi_detector", _garble_record(lambda record: record.update(array_records={})), "holds no arrays"),
    ("nespi_bias", _garble_record(lambda record: record.update(cell="nespi_other")), "no cell nespi_other"),
], ids=["pnp_base", "pnp_empty", "pnp_place", "generator", "mim_role", "xres_ring", "pnp_ring_none", "bias_placed",
        "bias_outline", "detector_empty", "cell"])
def test_garbled_record_fails(built, tmp_path, capsys, name, change, message):
    path, record = built[name]
    target = tmp_path / "record.json"
    target.write_text(json.dumps(change(record)))
    assert array_order.main([str(path), "--record", str(target), "--measure-only"]) == 2
    assert message in capsys.readouterr().err


def test_record_of_another_array_finds_no_unit(built, tmp_path, capsys):
    path, _ = built["nespi_mim_array"]
    record = built["nespi_pnp_array"][0].with_suffix(".inputs.json")
    target = tmp_path / "nespi_mim_array.inputs.json"
    target.write_text(record.read_text().replace('"cell": "nespi_pnp_array"', '"cell": "nespi_mim_array"'))
    assert array_order.main([str(path), "--record", str(target), "--measure-only"]) == 2
    assert "no pnp unit in cell nespi_mim_array" in capsys.readouterr().err


@pytest.mark.parametrize("gds, record, message", [
    ("missing.gds", "{}", "no such GDS file"),
    ("garbled.gds", '{"cell": "nespi_pnp_array"}', "KLayout cannot read this GDS"),
    ("nespi_pnp_array.gds", None, "cannot read the generator's record"),
    ("nespi_pnp_array.gds", "{not json", "cannot read the generator's record"),
    ("nespi_pnp_array.gds", "[1, 2]", "not a JSON object"),
], ids=["gds_missing", "gds_garbled", "record_missing", "record_garbled", "record_list"])
def test_missing_or_garbled_input_fails(built, tmp_path, capsys, gds, record, message):
    path = tmp_path / gds
    if gds == "garbled.gds":
        path.write_text("not a GDS file\n")
    elif gds == "nespi_pnp_array.gds":
        shutil.copy(built["nespi_pnp_array"][0], path)
    if record is not None:
        path.with_suffix(".inputs.json").write_text(record)
    assert array_order.main([str(path), "--measure-only"]) == 2
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(built, tmp_path, capsys):
    path, _ = built["nespi_xres_array"]
    assert array_order.main([str(path), "--netlist", str(tmp_path / "none.spice"), "--measure-only"]) == 2
    assert "cannot read the netlist" in capsys.readouterr().err
