import math
import tomllib

import klayout.db as db
import pytest

import benchroot
from nespi.cells import pnp_array
from nespi.cells.pnp_array_params import Params, check, emitters, kit_emitters
from nespi.layers import layer
from nespi.spiral.ngspice import SimulationError, read_values
from nespi.stack import StackError

ROOT = benchroot.ROOT
BOLTZMANN = 1.380649e-23    # J/K
CHARGE = 1.602176634e-19    # C
CORNERS = ("tt", "ss_cold", "ss_hot")

# refusals

@pytest.mark.parametrize("params, message", [
    (Params(device="nokit"), r"device = 'nokit' .* pnp_05v5"),
    (Params(emitter=0.675), r"emitter = 0\.675 um .* 0\.68, 3\.40 um"),
    (Params(emitter=0.685), r"emitter = 0\.685 um .* 0\.68, 3\.40 um"),
    (Params(emitter=3.395), r"emitter = 3\.395 um .* 0\.68, 3\.40 um"),
    (Params(emitter=3.405), r"emitter = 3\.405 um .* 0\.68, 3\.40 um"),
    (Params(rows=0, centre=2), r"rows = 0 is under its minimum of 1"),
    (Params(columns=0, centre=2), r"columns = 0 is under its minimum of 1"),
    (Params(rows=3.0), r"rows = 3\.0 must be a whole number"),
    (Params(centre=0), r"centre = 0 is under its minimum of 1"),
    (Params(centre=9), r"centre = 9 leaves no unit for E8 in a 3 x 3 array; at most 8"),
    (Params(rows=4, columns=4), r"centre = 1 cannot be centred in a 4 x 4 array"),
    (Params(rows=3, columns=4), r"centre = 1 cannot be centred in a 3 x 4 array"),
    (Params(rows=4, columns=3, centre=3), r"centre = 3 cannot be centred in a 4 x 3 array"),
], ids=["nokit", "emitter_under_small", "emitter_over_small", "emitter_under_large", "emitter_over_large",
        "rows_zero", "columns_zero", "rows_float", "centre_zero", "centre_all", "even_single", "even_columns",
        "even_rows_odd_centre"])
def test_refuses(params, message):
    with pytest.raises(ValueError, match=message):
        check(params)


@pytest.mark.parametrize("params", [Params(), Params(emitter=0.68), Params(rows=1, columns=3), Params(centre=8),
                                    Params(rows=4, columns=4, centre=2)],
                         ids=["default", "small", "one_row", "centre_most", "even_pair"])
def test_accepts_at_the_limits(params):
    check(params)


# the kit's pnp devices, from Magic's extraction rules

TECH = """ device msubcircuit sky130_fd_pr__pnp_05v5 pnp *pdiff pwell,space/w a1=area
 device msubcircuit sky130_fd_pr__pnp_05v5_W0p68L0p68 pnp *pdiff \\
\tpwell,space/w a1>0.45 a1<0.47
"""


def _kit(root, text):
    path = root / "sky130A/libs.tech/magic/sky130A.tech"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return str(root)


def test_kit_emitters():
    assert kit_emitters() == {0.68: (0.45, 0.47), 3.4: (11.55, 11.57)}


def test_kit_emitters_from_a_file_of_our_own(tmp_path):
    assert kit_emitters(pdk_root=_kit(tmp_path, TECH), pdk="sky130A") == {0.68: (0.45, 0.47)}


def test_kit_without_fixed_pnp(tmp_path):
    root = _kit(tmp_path, TECH.splitlines()[0] + "\n")
    with pytest.raises(StackError, match="no fixed-size sky130_fd_pr__pnp_05v5"):
        kit_emitters(pdk_root=root, pdk="sky130A")


def test_kit_missing(tmp_path):
    with pytest.raises(StackError, match="cannot read"):
        kit_emitters(pdk_root=str(tmp_path), pdk="sky130A")


# placement

@pytest.mark.parametrize("rows, columns, centre", [
    (3, 3, 1), (3, 3, 3), (3, 3, 2), (3, 5, 3), (5, 3, 3), (4, 4, 4), (4, 6, 2), (6, 4, 2), (5, 5, 9), (1, 4, 2),
])
def test_both_devices_centred(rows, columns, centre):
    grid = emitters(Params(rows=rows, columns=columns, centre=centre))
    places = {"E1": [], "E8": []}
    for row, nets in enumerate(grid):
        for column, net in enumerate(nets):
            places[net].append((row, column))
    assert len(places["E1"]) == centre
    assert len(places["E8"]) == rows * columns - centre
    for net, found in places.items():
        # twice the centroid against the last row and column keeps this in whole numbers
        assert 2 * sum(row for row, _ in found) == len(found) * (rows - 1), net
        assert 2 * sum(column for _, column in found) == len(found) * (columns - 1), net


def test_default_has_the_middle_unit_alone():
    assert emitters(Params()) == [["E8"] * 3, ["E8", "E1", "E8"], ["E8"] * 3]


def test_three_centre_units_lie_along_the_longer_side_in_both_orders():
    assert emitters(Params(rows=3, columns=5, centre=3))[1] == ["E8", "E1", "E1", "E1", "E8"]
    assert [row[1] for row in emitters(Params(rows=5, columns=3, centre=3))] == ["E8", "E8", "E1", "E8", "E8"]


# drawn cells

def _region(layout, cell, name):
    index = layout.find_layer(*layer(name))
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


@pytest.fixture(scope="module", params=["default", "small"])
def drawn(request):
    p = pnp_array.CONFIGS[request.param]
    layout, cell, record = pnp_array.draw(p)
    return p, layout, cell, record


def test_one_emitter_in_each_nwell(drawn):
    p, layout, cell, _ = drawn
    wells = _region(layout, cell, "nwell.drawing").merged()
    emitter = _region(layout, cell, "diff.drawing").merged()
    low, high = kit_emitters()[round(p.emitter, 2)]
    assert wells.count() == emitter.count() == p.rows * p.columns
    for well in wells.each():
        inside = emitter & db.Region(well)
        assert inside.count() == 1
        assert low < inside.area() * layout.dbu ** 2 < high
    assert wells.space_check(round(1.27 / layout.dbu) - 1).is_empty()
    assert (wells - _region(layout, cell, "pnp.drawing")).is_empty()


def test_centre_unit_at_the_ring_middle(drawn):
    # An E1 emitter lands on its track below its middle, an E8 emitter above.
    _, layout, cell, record = drawn
    ring = _region(layout, cell, "tap.drawing").merged().bbox()
    vias = _region(layout, cell, "via.drawing")
    centre = []
    for emitter in _region(layout, cell, "diff.drawing").merged().each():
        (via,) = [found.bbox() for found in (vias & db.Region(emitter)).each()]
        if via.center().y < emitter.bbox().center().y:
            centre.append(emitter.bbox().center())
    assert centre == [ring.center()]
    assert [unit["emitter"] for row in record["units"] for unit in row].count("E1") == 1


def test_port_labels_on_metal(drawn):
    _, layout, cell, _ = drawn
    labels = {}
    for metal in ("met1", "met3"):
        index = layout.find_layer(*layer(f"{metal}.label"))
        labels.update({shape.text.string: metal for shape in cell.shapes(index).each(db.Shapes.STexts)})
    assert labels == {"E1": "met3", "E8": "met3", "B": "met3", "VSS": "met1"}


def test_on_grid(drawn):
    _, layout, cell, _ = drawn
    off = [point for index in layout.layer_indexes() for shape in cell.shapes(index).each() if not shape.is_text()
           for point in (edge.p1 for edge in shape.polygon.each_edge()) if point.x % 5 or point.y % 5]
    assert not off


# netlist

def test_netlist_has_one_instance_per_unit(tmp_path):
    text = benchroot.schematic("nespi.netlists.pnp_array", tmp_path / "pnp.spice")
    assert text.count("sky130_fd_pr__pnp_05v5_W3p40L3p40") == 9
    assert "+ VSS B E1 " in text and text.count("+ VSS B E8 ") == 8
    assert "+ E1 E8 B VSS " in text


# dVbe through signoff, at each corner's temperature

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    found = {}
    for config in ("default", "small"):
        options = ["--config", config]
        root = benchroot.build(tmp_path_factory.mktemp(f"pnp_{config}"), "nespi_pnp_array", "E1 E8 B VSS", "pnp",
                               "tb_pnp.sp", ["nespi.cells.pnp_array", *options], ["nespi.netlists.pnp_array", *options])
        for corner in CORNERS:
            found[config, corner] = benchroot.sim(root, "pnp", corner, ["dvbe", "ut_ln8"])[0]
    return found


def _ut_ln8(corner):
    corners = tomllib.loads((ROOT / "signoff/wakeup.limits.toml").read_text())["corner"]
    celsius = next(entry["temp"] for entry in corners if entry["name"] == corner)
    kelvin = celsius + 273.15
    ut = BOLTZMANN * kelvin / CHARGE
    return ut * math.log(8)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_works_out_ut_ln8_as_by_hand(benches, corner):
    assert benches["default", corner]["ut_ln8"] == pytest.approx(_ut_ln8(corner), rel=1e-6)


@pytest.mark.parametrize("corner", CORNERS)
def test_large_emitters_hold_2_pct(benches, corner):
    assert benches["default", corner]["dvbe"] == pytest.approx(_ut_ln8(corner), rel=0.02)


@pytest.mark.xfail(strict=True, reason="the kit's W0p68L0p68 model has nf = 1.028, and with var = 4.3 V and its "
                                       "recombination current dVbe runs 3.8 to 4.1 % over U_T ln 8")
@pytest.mark.parametrize("corner", CORNERS)
def test_small_emitters_hold_2_pct(benches, corner):
    assert benches["small", corner]["dvbe"] == pytest.approx(_ut_ln8(corner), rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
def test_small_emitters_within_the_model_nf(benches, corner):
    # nf of sky130_fd_pr__pnp_05v5_W0p68L0p68 in the kit's models_bjt.spice
    assert benches["small", corner]["dvbe"] == pytest.approx(1.028 * _ut_ln8(corner), rel=0.015)


# ngspice output

LOG = "vbe1 = 6.79e-01\nvbe8 = 6.24e-01\ndvbe = 5.5963e-02\nut_ln8 = 5.3785e-02\n"


def test_log_read():
    assert read_values(LOG, ["dvbe", "ut_ln8"]) == {"dvbe": 5.5963e-02, "ut_ln8": 5.3785e-02}


@pytest.mark.parametrize("log", [LOG.replace("dvbe = 5.5963e-02\n", ""), LOG.replace("5.5963e-02", "nan"),
                                 LOG + "dvbe = 5.6e-02\n", ""], ids=["missing", "garbled", "twice", "empty"])
def test_log_without_a_clean_dvbe_fails(log):
    with pytest.raises(SimulationError, match="dvbe"):
        read_values(log, ["dvbe", "ut_ln8"])
