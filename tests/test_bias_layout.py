import collections
import dataclasses
import json

import klayout.db as db
import pytest

import assembled
from nespi.cells import bias, xres_params
from nespi.cells.bias_params import PORTS, BiasParams, devices, passives
from nespi.cells.mim_array_params import placement
from nespi.cells.route import Channel, Pin
from nespi.drawing import Drawing, um


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("bias") / "nespi_bias.gds"
    assert bias.main(["-o", str(path)]) == 0
    layout = db.Layout()
    layout.read(str(path))
    return layout, json.loads(path.with_suffix(".inputs.json").read_text())


# the GDS and its ports

def test_builds_with_every_part_as_a_subcell(built):
    layout, record = built
    top = layout.top_cell()
    assert top.name == "nespi_bias"
    children = {layout.cell(index).name for index in top.each_child_cell()}
    arrays = {cell for cell, _, _ in passives().values()}
    assert children == {f"nespi_bias_{name}" for name in devices()} | arrays
    outline = top.bbox()
    assert record["area_um2"] == pytest.approx(outline.width() * outline.height() * layout.dbu ** 2)


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    """Ports carry a pin; inner nets a bare label, so that benches can probe them on a faulted copy."""
    layout, record = built
    assembled.hold_track_labels(layout, record, PORTS)


def test_every_net_has_one_track(built):
    _, record = built
    assert set(record["tracks"]) == assembled.nets(devices(), passives())


# devices in the layout against the schematic's

def _schematic_counts(p=BiasParams()):
    counts = collections.Counter()
    for rows in devices(p).values():
        for row in rows:
            for unit in row:
                counts[unit.device, unit.w, unit.l] += 1
    _, pnp, _ = passives(p)["pnp"]
    counts["pnp", pnp.emitter] += pnp.rows * pnp.columns
    _, xres, _ = passives(p)["xres"]
    counts["xres", xres.w, xres.l] += len(xres_params.unit_nets(xres))
    _, mim, _ = passives(p)["mim"]
    counts["mim", mim.unit] += sum(len(row) for row in placement(mim))
    return counts


def test_device_count_per_kind_matches_the_schematic(built):
    layout, _ = built
    assert assembled.layout_counts(layout) == _schematic_counts()


def test_output_leg_follows_the_ratio():
    layout, _, _ = bias.draw(BiasParams(ratio=4))
    counts = assembled.layout_counts(layout)
    assert counts == _schematic_counts(BiasParams(ratio=4))
    assert counts["pfet_01v8", 2.0, 4.0] == _schematic_counts()["pfet_01v8", 2.0, 4.0] + 3


# refusals

@pytest.mark.parametrize("params, message", [
    (BiasParams(ratio=0), r"ratio = 0 is under its minimum of 1"),
    (BiasParams(pair_units=3), r"pair_units = 3 per side must be even"),
    (BiasParams(pnp="nokit"), r"pnp = 'nokit' is not a configuration"),
    (BiasParams(mim=dataclasses.replace(BiasParams().mim, ring=True)), r"mim\.ring = True"),
], ids=["ratio_zero", "pair_odd", "pnp_unknown", "mim_ring"])
def test_refuses(params, message):
    with pytest.raises(ValueError, match=message):
        bias.draw(params)


def test_refuses_a_row_of_two_sizes():
    unit = devices()["pbank"][0][0]
    rows = [[unit, unit._replace(l=unit.l + 1)]]
    with pytest.raises(ValueError, match=r"row pbank mixes pfet_01v8 W 2 L 4 on VDD with pfet_01v8 W 2 L 5"):
        bias._row_cell(db.Layout(), "pbank", rows)


def test_command_line_names_the_parameter(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(bias.CONFIGS, "default", BiasParams(tail_diode=0))
    assert bias.main(["-o", str(tmp_path / "nespi_bias.gds")]) == 1
    assert "tail_diode = 0 is under its minimum of 1" in capsys.readouterr().err
    assert not (tmp_path / "nespi_bias.gds").exists()


# the channel router

def _pen():
    layout = db.Layout()
    layout.dbu = 0.001
    return Drawing(layout, layout.create_cell("top"))


def _pin(net, y, height=0.4, layer_name="met1", x=20.0):
    return Pin(net, layer_name, db.Box(um(x), um(y) - um(height) // 2, um(x + 1), um(y) + um(height) // 2),
               um(y), um(height))


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_router_spacing_at_the_limit(first, second):
    tracks = Channel([first, second]).route(_pen(), [_pin(first, 0), _pin(second, 0.54)])
    assert set(tracks) == {first, second}


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_router_refuses_stubs_just_too_close(first, second):
    with pytest.raises(ValueError, match=r"met2 of A and B closer than 0.14 um"):
        Channel([first, second]).route(_pen(), [_pin(first, 0), _pin(second, 0.535)])


def test_router_lets_a_stub_land_on_its_own_cell_metal():
    own = db.Region(db.Box(um(20), um(-0.15), um(25), um(0.15)))
    pin = Pin("A", "met3", db.Box(um(20), um(-0.15), um(25), um(0.15)), 0, um(0.3), um(1), cuts=False)
    Channel(["A"]).route(_pen(), [pin], {"met2": own})


def test_router_refuses_a_stub_across_other_cell_metal():
    other = db.Region(db.Box(um(10), um(0.3), um(11), um(5)))
    with pytest.raises(ValueError, match=r"met2 of A runs into a cell's own met2"):
        Channel(["A"]).route(_pen(), [_pin("A", 0)], {"met2": other})


@pytest.mark.parametrize("channel, pins, message", [
    (["A", "A"], [], r"a net is listed twice"),
    (["A"], [_pin("B", 0)], r"net B has no track"),
    (["A"], [_pin("A", 0, x=0.2)], r"pin of A at x = 200 dbu is not right of the channel"),
    (["A"], [_pin("A", 0, layer_name="met2")], r"pin of A on met2"),
    (["A"], [_pin("A", 0, height=0.3)], r"no via fits"),
], ids=["twice", "no_track", "left_of_channel", "layer", "no_via"])
def test_router_refuses(channel, pins, message):
    with pytest.raises(ValueError, match=message):
        Channel(channel).route(_pen(), pins)
