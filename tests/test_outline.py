import shutil

import klayout.db as db
import pytest

from nespi.layers import layer
from nespi.spiral import layout
from nespi.spiral.check import DIAGONAL_TOLERANCE, ORTHOGONAL_TOLERANCE, check, outline, thickness
from nespi.spiral.layout import Params
from nespi.spiral.measure import measure

from conftest import FIRST_CUT


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("outline")
    path = folder / "nespi_spiral.gds"
    record = layout.write(path, FIRST_CUT)
    return path, record


def _damaged(built, tmp_path, damage):
    """A copy of the built GDS with damage(layout, cell) applied, measured and checked."""
    source, record = built
    path = tmp_path / "damaged.gds"
    shutil.copyfile(source, path)
    drawing = db.Layout()
    drawing.read(str(path))
    cell = drawing.top_cell()
    damage(drawing, cell)
    drawing.write(str(path))
    measured = measure(path)
    return check(measured, record) + outline(path, measured, record)


def _um_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def _add(name, box):
    def damage(drawing, cell):
        cell.shapes(drawing.layer(*layer(f"{name}.drawing"))).insert(box)
    return damage


def _cut(name, box):
    def damage(drawing, cell):
        index = drawing.layer(*layer(f"{name}.drawing"))
        kept = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    return damage


def _drop(name, choose):
    """Erase the shapes of a layer for which choose(index, box) is true."""
    def damage(drawing, cell):
        index = drawing.layer(*layer(f"{name}.drawing"))
        shapes = sorted(cell.shapes(index).each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
        doomed = [shape for number, shape in enumerate(shapes) if choose(number, shape.bbox())]
        assert doomed, f"the damage chose no {name} shape"
        for shape in doomed:
            cell.shapes(index).erase(shape)
    return damage


def test_clean_spiral_passes(built, tmp_path):
    assert _damaged(built, tmp_path, lambda drawing, cell: None) == []


def test_moved_spiral_passes(built, tmp_path):
    assert _damaged(built, tmp_path, lambda drawing, cell: cell.transform(db.Trans(db.Point(12345, -7505)))) == []


# Layout faults, each a kind that the rays alone passed.
FAULTS = {
    "bar_across_right_flat": (_add("met5", _um_box(90, 40, 190, 50)), "met5:", ", 45) um"),
    "one_via4_missing": (_drop("via4", lambda number, box: number == 0), "via4:", None),
    "half_the_via4_cuts": (_drop("via4", lambda number, box: number % 2 == 0), "via4:", None),
    "met4_patch_under_coil": (_add("met4", _um_box(100, -20, 140, 20)), "met4:", "(120, 0) um"),
    "turn_narrowed_on_bottom_flat": (_cut("met5", _um_box(40, -160, 60, -156)), "met5:", "(50, -158) um"),
    "bar_joining_turns_on_bottom_flat": (_add("met5", _um_box(40, -170, 42, -164)), "met5:", "(41, -167) um"),
    "shield_quadrant_removed": (_drop("poly", lambda number, box: box.left > 0 and abs(box.center().y) < box.left),
                                "shield: measured 576 poly strips, recorded 768", None),
}


@pytest.mark.parametrize("name", FAULTS)
def test_layout_fault_fails(built, tmp_path, name):
    damage, start, place = FAULTS[name]
    failures = _damaged(built, tmp_path, damage)
    found = [failure for failure in failures if failure.startswith(start)]
    assert found, failures
    if place:
        assert found[0].endswith(place), found[0]


def test_bar_across_the_flat_misses_every_ray(built, tmp_path):
    source, record = built
    failures = _damaged(built, tmp_path, FAULTS["bar_across_right_flat"][0])
    assert not [failure for failure in failures if not failure.startswith("met5:")], failures


@pytest.mark.parametrize("kept, message", [
    (8, "shield: measured 8 poly strips, recorded 768"),
    (767, "shield: measured 767 poly strips, recorded 768"),
])
def test_missing_strips_fail(built, tmp_path, kept, message):
    failures = _damaged(built, tmp_path, _drop("poly", lambda number, box: number >= kept))
    assert message in failures, failures


def _notch_one_strip(drawing, cell):
    # 0.5 x 0.5 um out of the lower edge of the longest strip of the right quadrant,
    # which moves neither its width, the slots nor the extent past their tolerance
    shapes = cell.shapes(drawing.layer(*layer("poly.drawing")))
    right = [shape for shape in shapes.each() if shape.bbox().left > abs(shape.bbox().center().y)]
    strip = max(right, key=lambda shape: (shape.bbox().width(), shape.bbox().bottom))
    box = strip.bbox()
    middle = box.center().x
    notched = db.Region(box) - db.Region(db.Box(middle - 250, box.bottom, middle + 250, box.bottom + 500))
    shapes.erase(strip)
    shapes.insert(notched)


def test_notched_strip_fails(built, tmp_path):
    failures = _damaged(built, tmp_path, _notch_one_strip)
    assert failures == ["shield: measured 1 poly shapes that are not rectangular strips"], failures


# Slivers along the outer left flat (x = -190 um) and along the outer upper-left
# diagonal, just inside and just past each DR-4 tolerance.
def _sliver_on_flat(width_dbu):
    return _add("met5", db.Box(-190000 - width_dbu, -20000, -190000, 20000))


def _sliver_on_diagonal(shift_dbu):
    # The outer upper-left diagonal edge is -x + y = c; we push it out by shift_dbu in x.
    def damage(drawing, cell):
        index = drawing.layer(*layer("met5.drawing"))
        met5 = db.Region(cell.shapes(index)).merged()
        edges = [edge for polygon in met5.each() for edge in polygon.each_edge()
                 if edge.dx() and edge.dy() and edge.p1.x < 0 < edge.p1.y and edge.p2.x < 0 < edge.p2.y]
        outer = max(edges, key=lambda edge: edge.p1.y - edge.p1.x)
        a, b = outer.p1, outer.p2
        sliver = db.Polygon([a, b, db.Point(b.x - shift_dbu, b.y), db.Point(a.x - shift_dbu, a.y)])
        cell.shapes(index).insert(sliver)
    return damage


@pytest.mark.parametrize("damage, passes", [
    (_sliver_on_flat(1), True),
    (_sliver_on_flat(2), False),
    (_sliver_on_diagonal(3), True),
    (_sliver_on_diagonal(4), False),
], ids=["flat_1nm", "flat_2nm", "diagonal_2.12nm", "diagonal_2.83nm"])
def test_sliver_tolerance(built, tmp_path, damage, passes):
    source, record = built
    path = tmp_path / "sliver.gds"
    shutil.copyfile(source, path)
    drawing = db.Layout()
    drawing.read(str(path))
    damage(drawing, drawing.top_cell())
    drawing.write(str(path))
    failures = outline(path, measure(source), record)
    assert (failures == []) is passes, failures


def test_thickness_is_the_sliver_width():
    assert thickness(db.Polygon(db.Box(0, 0, 40000, 2))) == pytest.approx(0.002, rel=1e-4)
    diagonal = db.Polygon([db.Point(0, 0), db.Point(10000, 10000), db.Point(9996, 10000), db.Point(-4, 0)])
    assert thickness(diagonal) == pytest.approx(0.004 / 2 ** 0.5, rel=1e-3)
    assert ORTHOGONAL_TOLERANCE < 0.002 and 0.003 / 2 ** 0.5 < DIAGONAL_TOLERANCE < 0.004 / 2 ** 0.5


def test_missing_inputs_fail(built):
    source, record = built
    measured = measure(source)
    without = {key: value for key, value in record.items() if key != "params"}
    assert outline(source, measured, without) == ["recorded: no 'params' entry, so no outline to rebuild"]
    assert outline(source, {}, record) == ["measured: no 'centre' to place the rebuilt outline on"]
    renamed = dict(record, params=dict(record["params"], turns=8))
    assert outline(source, measured, renamed)[0].startswith("recorded: 'params' does not fit")
    wrong = dict(record, n=7)
    assert "recorded: 'n' is 7, but 'params' has 8" in outline(source, measured, wrong)


def test_missing_gds_fails(built, tmp_path):
    source, record = built
    failures = outline(tmp_path / "none.gds", measure(source), record)
    assert len(failures) == 1 and "no such GDS file" in failures[0]


@pytest.mark.parametrize("big, small", [((100, -20), (-140, 60)), ((-140, 60), (100, -20))], ids=["right", "left"])
def test_largest_piece_is_named_in_either_order(built, tmp_path, big, small):
    def damage(drawing, cell):
        shapes = cell.shapes(drawing.layer(*layer("met4.drawing")))
        shapes.insert(_um_box(small[0], small[1], small[0] + 10, small[1] + 10))
        shapes.insert(_um_box(big[0], big[1], big[0] + 40, big[1] + 40))

    failures = [failure for failure in _damaged(built, tmp_path, damage) if failure.startswith("met4:")]
    assert len(failures) == 1, failures
    assert "2 piece(s), 1700 um2 in all; the largest, 1600 um2" in failures[0]
    assert failures[0].endswith(f"at ({big[0] + 20}, {big[1] + 20}) um")
