import collections
import dataclasses
import json

import klayout.db as db
import pytest

import assembled
from nespi.cells import assemble, detector, xres_array, xres_params
from nespi.cells.detector_params import PORTS, DetectorParams, devices, passives
from nespi.cells.mim_array_params import MimParams, placement
from nespi.cells.route import Channel, Pin
from nespi.drawing import Drawing, um
from nespi.layers import layer


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("detector") / "nespi_detector.gds"
    assert detector.main(["-o", str(path)]) == 0
    layout = db.Layout()
    layout.read(str(path))
    return layout, json.loads(path.with_suffix(".inputs.json").read_text())


def _region(layout, cell, name, hierarchy=True):
    index = layout.layer(*layer(name))
    shapes = cell.begin_shapes_rec(index) if hierarchy else cell.shapes(index)
    return db.Region(shapes).merged()


def _instance(layout, name):
    top = layout.top_cell()
    boxes = [inst.bbox() for inst in top.each_inst() if inst.cell.name == name]
    assert len(boxes) == 1, name
    return boxes[0]


# the GDS and its ports

def test_builds_with_every_part_as_a_subcell(built):
    layout, record = built
    top = layout.top_cell()
    assert top.name == "nespi_detector"
    children = {layout.cell(index).name for index in top.each_child_cell()}
    arrays = {cell for cell, _, _ in passives().values()}
    assert children == {f"nespi_detector_{name}" for name in devices()} | arrays
    assert len(list(top.each_inst())) == len(devices()) + len(passives())
    outline = top.bbox()
    assert record["area_um2"] == pytest.approx(outline.width() * outline.height() * layout.dbu ** 2)
    assert record["area_um2"] <= 15000


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    """Ports carry a pin; inner nets a bare label, so that benches can probe them on a faulted copy."""
    layout, record = built
    assert set(PORTS) <= set(record["tracks"])
    assembled.hold_track_labels(layout, record, PORTS)


def test_every_net_has_one_track(built):
    _, record = built
    assert set(record["tracks"]) == assembled.nets(devices(), passives())


def test_only_p_taps_and_no_well(built):
    """Every tap is a p tap in the substrate, and LVS holds each of them on VSS."""
    layout, _ = built
    top = layout.top_cell()
    assert _region(layout, top, "nwell.drawing").is_empty()
    taps = _region(layout, top, "tap.drawing")
    assert not taps.is_empty()
    assert (taps & _region(layout, top, "nsdm.drawing")).is_empty()
    assert (taps - _region(layout, top, "psdm.drawing")).is_empty()


# DET

def test_det_track_is_next_to_the_cells_with_the_supplies_between_it_and_the_outputs(built):
    _, record = built
    order = sorted(record["tracks"], key=lambda net: record["tracks"][net][0])
    assert order[-1] == "DET"
    assert order.index("OUTP") < order.index("VSS") and order.index("OUTN") < order.index("VDD")


def test_det_stub_is_short(built):
    layout, record = built
    top = layout.top_cell()
    left, right = (um(x) for x in record["tracks"]["DET"])
    track = db.Region(db.Box(left, -um(1000), right, um(1000)))
    cuts = _region(layout, top, "via2.drawing", False) & track
    assert cuts.count() >= 1
    stub = _region(layout, top, "met2.drawing", False).interacting(cuts)
    assert stub.count() == 1
    pair = _instance(layout, "nespi_detector_pair")
    assert stub.bbox().right < pair.left + um(2.5)
    assert stub.bbox().width() < um(5)


def test_no_stub_crosses_the_pair(built):
    """Only the pair's own stubs enter it, and none gets past the west end of its rails."""
    layout, _ = built
    top = layout.top_cell()
    pair = _instance(layout, "nespi_detector_pair")
    inside = db.Region(db.Box(pair.left + um(assemble.RING_REACH) + um(1), pair.bottom, pair.right, pair.top))
    for metal in ("met2", "met3", "met4"):
        assert (_region(layout, top, f"{metal}.drawing", False) & inside).is_empty(), metal


def test_pair_rails_put_det_between_the_body_and_vb():
    _, pins, _ = assemble.row_cell(db.Layout(), "test", "pair", devices()["pair"], list(detector.RAILS["pair"]))
    rails = sorted((area.bottom, net) for kind, net, _, area in pins if kind == "rail")
    assert [net for _, net in rails] == list(detector.RAILS["pair"])


# devices in the layout against the schematic's

def _schematic_counts(p=DetectorParams()):
    counts = collections.Counter()
    for rows in devices(p).values():
        for row in rows:
            for unit in row:
                counts[unit.device, unit.w, unit.l] += 1
    for _, params, _ in passives(p).values():
        if isinstance(params, MimParams):
            counts["mim", params.unit] += sum(len(row) for row in placement(params))
        else:
            counts["xres", params.w, params.l] += len(xres_params.unit_nets(params))
    return counts


def test_device_count_per_kind_matches_the_schematic(built):
    layout, _ = built
    assert assembled.layout_counts(layout) == _schematic_counts()


@pytest.mark.parametrize("params", [
    DetectorParams(diode_units=8),
    DetectorParams(units=6),
    DetectorParams(capacitor=dataclasses.replace(DetectorParams().capacitor, unit=30.0)),
], ids=["diode_8", "pair_6", "filter_mim_30"])
def test_other_sizes_still_place_and_route(params):
    layout, _, record = detector.draw(params)
    assert assembled.layout_counts(layout) == _schematic_counts(params)
    assert set(PORTS) <= set(record["tracks"])


# refusals

@pytest.mark.parametrize("params, message", [
    (DetectorParams(units=3), r"units = 3 per side must be even"),
    (DetectorParams(diode_units=0), r"diode_units = 0 is under its minimum of 1"),
    (DetectorParams(load=xres_params.Params(w=0.3)), r"w = 0.3 um is not a width of sky130_fd_pr__res_xhigh_po"),
], ids=["pair_odd", "no_diode", "load_width"])
def test_refuses(params, message):
    with pytest.raises(ValueError, match=message):
        detector.draw(params)


def test_refuses_two_arrays_of_one_name_and_two_sizes(monkeypatch):
    arrays = passives()
    cell, params, nets = arrays["load_n"]
    arrays["load_n"] = (cell, dataclasses.replace(params, units=8), nets)
    monkeypatch.setattr(detector, "passives", lambda p: arrays)
    with pytest.raises(ValueError, match=r"load_p and load_n are both drawn as nespi_xres_load with different"):
        detector.draw()


def test_refuses_a_part_with_no_place(monkeypatch):
    monkeypatch.setattr(detector, "SLOTS", (("pair", "diode"),))
    with pytest.raises(ValueError, match=r"no place in the layout for bypass, capacitor_n, capacitor_p, filter_n"):
        detector.draw()


def test_refuses_a_net_with_no_track(monkeypatch):
    monkeypatch.setattr(detector, "TRACKS", tuple(net for net in detector.TRACKS if net != "DN"))
    with pytest.raises(ValueError, match=r"net DN has no track in the channel"):
        detector.draw()


def test_refuses_pair_rails_that_are_not_its_nets():
    with pytest.raises(ValueError, match=r"row pair uses the nets DP, DET, DN, VB, not the rails DET, VB, DP"):
        assemble.row_cell(db.Layout(), "test", "pair", devices()["pair"], ["DET", "VB", "DP"])


def test_refuses_an_array_port_it_does_not_have():
    layout = db.Layout()
    _, cell, _ = xres_array.draw(xres_params.CONFIGS["ptat"], layout)
    with pytest.raises(ValueError, match=r"nespi_xres_array has no pin TOP"):
        assemble.array_pins(cell, xres_array, {"P": "DP", "TOP": "OUTP"})


def test_command_line_names_the_parameter(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(detector.CONFIGS, "default", DetectorParams(diode_units=0))
    assert detector.main(["-o", str(tmp_path / "nespi_detector.gds")]) == 1
    assert "diode_units = 0 is under its minimum of 1" in capsys.readouterr().err
    assert not (tmp_path / "nespi_detector.gds").exists()


# the placer's clearance

def _stub(net, low, high, metal="met2"):
    return (metal, net, um(low), um(high))


@pytest.mark.parametrize("low", [1.14, 1.145])
def test_clearance_keeps_a_stub_that_is_far_enough(low):
    assert assemble._clear_shift([_stub("A", low, low + 0.5)], [], [_stub("B", 0, 1)]) == 0


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_clearance_raises_a_stub_just_too_close(first, second):
    shift = assemble._clear_shift([_stub(first, 1.135, 1.635)], [], [_stub(second, 0, 1)])
    assert shift == um(0.005)


def test_clearance_lets_one_net_share_its_height():
    assert assemble._clear_shift([_stub("A", 0, 1)], [], [_stub("A", 0, 1)]) == 0


def test_clearance_keeps_met4_off_crossed_metal_but_not_met2():
    stubs = [_stub("A", 0, 0.5, "met4")]
    crossed = [("met4", um(0.2), um(2.0)), ("met2", um(5), um(6))]
    assert assemble._clear_shift(stubs, crossed, []) == um(2.3)
    assert assemble._clear_shift([_stub("A", 0, 0.5)], crossed, []) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_clearance_steps_over_blocks_in_any_order(order):
    taken = [_stub("B", 0, 1), _stub("C", 1.3, 2.0)][::order]
    assert assemble._clear_shift([_stub("A", 0, 0.33)], [], taken) == um(2.14)


def test_quiet_cell_is_not_crossed():
    """Unchecked, the turned resistor's stubs cross the pair; checked, they clear its metal; quiet, the whole pair."""
    layout = db.Layout()
    layout.dbu = 0.001
    _, pins, _ = assemble.row_cell(layout, "test", "pair", devices()["pair"], list(detector.RAILS["pair"]))
    cell = layout.cell("test_pair")
    resistor = assemble.array_cell(layout, xres_array, xres_params.CONFIGS["ptat"], {"P": "A", "N": "B", "VSS": "VSS"})
    built = {"pair": (cell, pins, {}), "resistor": resistor}
    orient = {"resistor": db.Trans(db.Trans.R90)}
    lowest = []
    for name, quiet in (("unchecked", None), ("checked", []), ("quiet", ["pair"])):
        placed = assemble.stack(layout.create_cell(name), built, [("pair", "resistor")], 0, orient, quiet)
        stubs = assemble._stubs(assemble.pins(resistor[1], placed[1][2]))
        lowest.append(min(low for _, _, low, _ in stubs))
    pair_box = cell.bbox()
    assert lowest[0] < pair_box.top
    assert lowest[1] > lowest[0]
    assert lowest[2] >= pair_box.top + um(0.14)


# resistor heads

def test_heads_at_two_heights_get_a_centred_stub_each():
    heads = [("head", "IBIAS", "met1", db.Box(0, 2000, 350, 4160)), ("head", "VB", "met1", db.Box(0, -2080, 350, 80))]
    found = assemble.pins(heads, db.Trans())
    assert [pin.y for pin in found] == [3080, -1000]


def test_heads_side_by_side_share_their_height():
    heads = [("head", "P", "met1", db.Box(0, 0, 350, 2160)), ("head", "N", "met1", db.Box(850, 0, 1200, 2160))]
    assert [pin.y for pin in assemble.pins(heads, db.Trans())] == [720, 1440]


@pytest.mark.parametrize("heads", [
    [("head", "A", "met1", db.Box(0, 0, 350, 330))],
    [("head", "P", "met1", db.Box(0, 0, 350, 1200)), ("head", "N", "met1", db.Box(850, 0, 1200, 1200))],
], ids=["alone", "side_by_side"])
def test_heads_just_tall_enough(heads):
    assert len(assemble.pins(heads, db.Trans())) == len(heads)


@pytest.mark.parametrize("heads", [
    [("head", "A", "met1", db.Box(0, 0, 350, 325))],
    [("head", "P", "met1", db.Box(0, 0, 350, 1195)), ("head", "N", "met1", db.Box(850, 0, 1200, 1195))],
], ids=["alone", "side_by_side"])
def test_refuses_heads_too_short_for_their_stubs(heads):
    with pytest.raises(ValueError, match=r"share too little height for a stub each"):
        assemble.pins(heads, db.Trans())


# the channel's pads

def _pen():
    layout = db.Layout()
    layout.dbu = 0.001
    return Drawing(layout, layout.create_cell("top"))


@pytest.mark.parametrize("offset", [0.1, 0.25])
def test_overlapping_pads_of_one_net_share_one_array_of_cuts(offset):
    """Two offset arrays would merge into cuts longer than 0.2 um and closer than 0.2 um."""
    pen = _pen()
    pins = [Pin("A", "met1", db.Box(um(20), um(y) - 200, um(21), um(y) + 200), um(y), 400) for y in (0, offset)]
    Channel(["A"]).route(pen, pins)
    cuts = db.Region(pen.shapes("via2.drawing")).merged()
    assert cuts.count() >= 1
    for cut in cuts.each():
        assert cut.bbox().width() == cut.bbox().height() == um(0.2)
    assert cuts.space_check(um(0.2)).is_empty()
