import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nespi.cells import centroid
from nespi.layers import layer

ROOT = Path(__file__).resolve().parents[1]

PITCH = 1.0         # um between units in a row
ROW_PITCH = 3.0     # um between rows
LENGTH = 0.15       # um, poly across the gate
WIDTH = 1.0         # um, diff along the gate
DIFF_HALF = 0.4     # um, diff either side of the gate centre
RAILS = {"A": 1.0, "B": 1.8, "D": 2.6}   # um from the row's diff edge to the rail centre
NETS = {"A": "GA", "B": "GB", "D": "VSS"}


def _box(cell, layout, name, x1, y1, x2, y2):
    index = layout.layer(*layer(name))
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def draw(path, rows, shift=None, length=None, width=None, labels=("GA", "GB", "VSS")):
    """Units on the pattern's pitch, row 0 routed down to its rails and row 1 up to its own.

    shift, length and width map (row, column) to an (dx, dy) offset in um, a poly
    length and a diff width. Each net's two rails are joined by an li1 strap left or
    right of the array, and only row 0's rails carry labels, so row 1 is found through
    the strap alone.
    """
    shift, length, width = shift or {}, length or {}, width or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nespi_ccpair")
    columns = max(len(row) for row in rows)
    left, right = -2.0, columns * PITCH + 1.0

    def rail_y(row, kind):
        if row == 0:
            return -RAILS[kind]
        return ROW_PITCH + WIDTH + RAILS[kind]

    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            dx, dy = shift.get((r, c), (0.0, 0.0))
            x = c * PITCH + dx
            bottom = r * ROW_PITCH + dy
            half = length.get((r, c), LENGTH) / 2
            top = bottom + width.get((r, c), WIDTH)
            _box(cell, layout, "diff.drawing", x - DIFF_HALF, bottom, x + DIFF_HALF, top)

            # gate poly out to its rail
            y = rail_y(r, kind)
            low, high = min(bottom - 0.2, y - 0.15), max(top + 0.2, y + 0.15)
            _box(cell, layout, "poly.drawing", x - half, low, x + half, high)
            _box(cell, layout, "poly.drawing", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

            # contact stack
            _box(cell, layout, "licon1.drawing", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            _box(cell, layout, "li1.drawing", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            _box(cell, layout, "mcon.drawing", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # rails and the straps between the rows
    for kind, strap_x in (("A", left + 0.5), ("B", right - 0.5), ("D", left)):
        for r in range(len(rows)):
            y = rail_y(r, kind)
            _box(cell, layout, "met1.drawing", left - 0.5, y - 0.15, right + 0.5, y + 0.15)
            if len(rows) > 1:
                _box(cell, layout, "mcon.drawing", strap_x - 0.085, y - 0.085, strap_x + 0.085, y + 0.085)
        if len(rows) > 1:
            low, high = rail_y(0, kind), rail_y(1, kind)
            _box(cell, layout, "li1.drawing", strap_x - 0.15, low - 0.15, strap_x + 0.15, high + 0.15)

    # labels on row 0's rails
    text_layer = layout.layer(*layer("met1.label"))
    for kind, name in NETS.items():
        if name in labels:
            cell.shapes(text_layer).insert(db.DText(name, db.DTrans(db.DVector(left, rail_y(0, kind)))))

    layout.write(str(path))
    return path


def centre(rows, side, shift=None):
    """Expected centroid of one side's equal units, from the pitch and the pattern."""
    shift = shift or {}
    points = []
    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            if kind == side:
                dx, dy = shift.get((r, c), (0.0, 0.0))
                points.append((c * PITCH + dx, r * ROW_PITCH + WIDTH / 2 + dy))
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


ROW = ["DABBAD"]
ARRAY = ["DABBAD", "DBAABD"]


# matched patterns

@pytest.mark.parametrize("rows", [ROW, ARRAY], ids=["abba", "abba_over_baab"])
def test_matched_pattern(tmp_path, rows):
    result = centroid.measure(draw(tmp_path / "pair.gds", rows))

    units = sum(row.count("A") for row in rows)
    assert (result.a.gates, result.b.gates, result.dummies) == (units, units, 2 * len(rows))
    assert result.a.area == pytest.approx(units * LENGTH * WIDTH, abs=1e-9)
    for side, expected in ((result.a, centre(rows, "A")), (result.b, centre(rows, "B"))):
        assert side.x == pytest.approx(expected[0], abs=1e-6)
        assert side.y == pytest.approx(expected[1], abs=1e-6)
    assert result.error_x == 0 and result.error_y == 0
    assert centroid.check(result) is result


def test_array_centroid_sits_between_rows(tmp_path):
    result = centroid.measure(draw(tmp_path / "pair.gds", ARRAY))
    # (2 * 0.5 + 2 * 3.5) / 4 for A and B alike
    assert result.a.y == pytest.approx(2.0, abs=1e-6)
    assert result.a.x == pytest.approx((1 + 4 + 2 + 3) / 4, abs=1e-6)


def test_units_in_a_subcell(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "flat.gds", ARRAY)))
    block = layout.cell("nespi_ccpair")
    block.name = "nespi_ccpair_units"
    top = layout.create_cell("nespi_ccpair")
    top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(10.0, 0.0))))

    # labels stay with the top cell
    text_layer = layout.layer(*layer("met1.label"))
    for shape in block.shapes(text_layer).each():
        top.shapes(text_layer).insert(shape.dtext.moved(db.DVector(10.0, 0.0)))
    block.shapes(text_layer).clear()
    layout.write(str(tmp_path / "pair.gds"))

    result = centroid.measure(tmp_path / "pair.gds")
    assert (result.a.gates, result.b.gates, result.dummies) == (4, 4, 4)
    assert result.a.x == pytest.approx(10.0 + centre(ARRAY, "A")[0], abs=1e-6)
    assert result.worst_error == pytest.approx(0, abs=1e-9)


# shifted units

def test_shifted_unit_fails(tmp_path):
    shift = {(0, 1): (0.5, 0.0)}
    result = centroid.measure(draw(tmp_path / "pair.gds", ROW, shift=shift))

    assert result.a.x == pytest.approx(centre(ROW, "A", shift)[0], abs=1e-6)
    assert result.worst_axis == "x"
    assert result.worst_error == pytest.approx(0.5 / 2, abs=1e-6)
    with pytest.raises(centroid.CheckFailure, match=r"x: .* 0\.25 um .* 0\.005 um limit"):
        centroid.check(result)


@pytest.mark.parametrize("offset, axis, error", [
    ((0.4, 0.1), "x", 0.4 / 2),
    ((0.1, 0.4), "y", 0.4 / 2),
], ids=["x_worse", "y_worse"])
def test_worst_axis(tmp_path, offset, axis, error):
    result = centroid.measure(draw(tmp_path / "pair.gds", ROW, shift={(0, 4): offset}))

    assert result.error_x == pytest.approx(offset[0] / 2, abs=1e-6)
    assert result.error_y == pytest.approx(offset[1] / 2, abs=1e-6)
    assert (result.worst_axis, result.worst_error) == (axis, pytest.approx(error, abs=1e-6))
    with pytest.raises(centroid.CheckFailure, match=f"^{axis}: "):
        centroid.check(result)


@pytest.mark.parametrize("dx, passes", [(0.010, True), (0.012, False)], ids=["at_limit", "one_dbu_over"])
def test_limit_edge(tmp_path, dx, passes):
    # two A units, so the A centroid moves by half the shift
    result = centroid.measure(draw(tmp_path / "pair.gds", ROW, shift={(0, 1): (dx, 0.0)}))
    assert result.error_x == pytest.approx(dx / 2, abs=1e-9)
    if passes:
        centroid.check(result, limit=0.005)
    else:
        with pytest.raises(centroid.CheckFailure, match=r"x: .* 0\.006 um"):
            centroid.check(result, limit=0.005)


def test_wider_gate_fails_on_area(tmp_path):
    result = centroid.measure(draw(tmp_path / "pair.gds", ROW, length={(0, 1): 0.18}))

    # the wider unit also pulls the A centroid towards itself
    x_a = (1 * 0.18 + 4 * LENGTH) / (0.18 + LENGTH)
    assert result.area_ratio == pytest.approx((0.18 + LENGTH) / (2 * LENGTH), abs=1e-6)
    assert result.error_x == pytest.approx(2.5 - x_a, abs=1e-6)
    with pytest.raises(centroid.CheckFailure) as failure:
        centroid.check(result)
    assert [line.split(":")[0] for line in failure.value.failures] == ["x", "area"]


def test_wider_side_fails_on_area_alone(tmp_path):
    result = centroid.measure(draw(tmp_path / "pair.gds", ROW, length={(0, 1): 0.18, (0, 4): 0.18}))

    assert result.worst_error == pytest.approx(0, abs=1e-9)
    with pytest.raises(centroid.CheckFailure, match="^area: .* ratio of 1.2,") as failure:
        centroid.check(result)
    assert len(failure.value.failures) == 1


# area ratio at its tolerance

TALL = 5.0   # um of diff, so that one dbu more on one unit moves the ratio by 1e-4


@pytest.mark.parametrize("side, extra, ratio, passes", [
    ("A", 0.009, 1.0009, True),
    ("A", 0.010, 1.0010, True),
    ("A", 0.011, 1.0011, False),
    ("B", 0.009, 1 / 1.0009, True),
    ("B", 0.011, 1 / 1.0011, False),
], ids=["a_1.0009", "a_at_limit", "a_1.0011", "b_1.0009", "b_1.0011"])
def test_area_ratio_edge(tmp_path, side, extra, ratio, passes):
    width = {(0, column): TALL for column in range(len(ROW[0]))}
    width[(0, ROW[0].index(side))] += extra
    result = centroid.measure(draw(tmp_path / "pair.gds", ROW, width=width))

    # two units of 0.15 x 5 um a side, one of them taller by extra
    assert result.area_ratio == pytest.approx(ratio, abs=1e-9)
    assert result.worst_error < centroid.LIMIT
    if passes:
        assert centroid.check(result) is result
    else:
        with pytest.raises(centroid.CheckFailure, match=r"^area: .* past the 0\.1 % limit") as failure:
            centroid.check(result)
        assert len(failure.value.failures) == 1


# gate with a hole

def _cut_poly(path, x1, y1, x2, y2):
    """Cut a hole in the cell's poly. The GDS writer splits the holed polygon, and measure merges it back."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("nespi_ccpair")
    index = layout.layer(*layer("poly.drawing"))
    poly = db.Region(cell.shapes(index)) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(poly)
    layout.write(str(path))
    return path


def test_gate_with_a_hole(tmp_path):
    # The A unit at x = 1 is 0.6 um long with a 0.2 x 0.3 um hole right of and above its centre.
    path = _cut_poly(draw(tmp_path / "pair.gds", ROW, length={(0, 1): 0.6}), 1.0, 0.5, 1.2, 0.8)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("nespi_ccpair")
    gates = (db.Region(cell.begin_shapes_rec(layout.layer(*layer("poly.drawing"))))
             & db.Region(cell.begin_shapes_rec(layout.layer(*layer("diff.drawing"))))).merged()
    assert sorted(polygon.holes() for polygon in gates.each()) == [0, 0, 0, 0, 0, 1]
    result = centroid.measure(path)

    # Moments worked out here: the 0.6 x 1 um gate at (1, 0.5), less the hole at (1.1, 0.65),
    # plus the plain unit at (4, 0.5), give 0.69 um2 at (1.643478, 0.486957).
    area = 0.6 * 1.0 - 0.2 * 0.3 + LENGTH * WIDTH
    x = (0.6 * 1.0 - 0.06 * 1.1 + LENGTH * WIDTH * 4.0) / area
    y = (0.6 * 0.5 - 0.06 * 0.65 + LENGTH * WIDTH * 0.5) / area
    assert result.a.gates == 2
    assert result.a.area == pytest.approx(0.69, abs=1e-9)
    assert (result.a.x, result.a.y) == (pytest.approx(x, abs=1e-6), pytest.approx(y, abs=1e-6))


# cannot measure

def test_missing_label(tmp_path):
    path = draw(tmp_path / "pair.gds", ROW, labels=("GA", "VSS"))
    with pytest.raises(centroid.MeasureError, match="no GB label"):
        centroid.measure(path)


def test_missing_gds(tmp_path):
    with pytest.raises(centroid.MeasureError, match="no such GDS"):
        centroid.measure(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(centroid.MeasureError, match="cannot read"):
        centroid.measure(path)


def test_missing_cell(tmp_path):
    path = draw(tmp_path / "pair.gds", ROW)
    with pytest.raises(centroid.MeasureError, match="no cell nespi_other"):
        centroid.measure(path, cell="nespi_other")


def test_side_without_gates(tmp_path):
    path = draw(tmp_path / "pair.gds", ["DAAD"])
    with pytest.raises(centroid.MeasureError, match="no gates on net GB"):
        centroid.measure(path)


def test_check_refuses_bad_limit(tmp_path):
    result = centroid.measure(draw(tmp_path / "pair.gds", ROW))
    with pytest.raises(centroid.CentroidError):
        centroid.check(result, limit=float("nan"))


# command line

def _run(*arguments):
    return subprocess.run([sys.executable, "-m", "nespi.cells.centroid", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def _figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_cli_pass(tmp_path):
    run = _run(draw(tmp_path / "pair.gds", ARRAY))
    assert run.returncode == 0, run.stderr
    figures = _figures(run.stdout)
    assert figures["centroid_error_um"] == 0
    assert figures["centroid_x_um"] == 0 and figures["centroid_y_um"] == 0
    assert figures["area_ratio"] == 1


def test_cli_fail(tmp_path):
    run = _run(draw(tmp_path / "pair.gds", ROW, shift={(0, 1): (0.5, 0.0)}), "--limit", 0.005)
    assert run.returncode == 1
    assert _figures(run.stdout)["centroid_error_um"] == pytest.approx(0.25)
    assert "x: " in run.stderr


# extracted netlist

DECK = """* nespi_ccpair extracted
.subckt nespi_ccpair DA DB GA GB S VSS
X0 DA GA S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.72 w=2.5 l=2.5
X1 DA GA S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.72 w=2.5 l=2.5
X2 DB GB S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.72 w=2.5 l=2.5
X3 DB GB S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.72
+ w=2 l=3
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
.ends
"""


def _pair_deck(ga, gb):
    lines = [f"X{n} DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5" for n in range(ga)]
    lines += [f"X{ga + n} DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5" for n in range(gb)]
    return "\n".join([".subckt nespi_ccpair DA DB GA GB S VSS", *lines, ".ends", ""])


@pytest.fixture(scope="module")
def drawn_pair(tmp_path_factory):
    from nespi.cells import ccpair

    path = tmp_path_factory.mktemp("ccpair") / "nespi_ccpair.gds"
    ccpair.write(path)
    return centroid.measure(path)


def test_netlist_gates(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(DECK)
    sides = centroid.netlist_gates(path, ("GA", "GB"))
    assert sides["GA"] == (2, pytest.approx(2 * 2.5 * 2.5))
    assert sides["GB"] == (2, pytest.approx(2.5 * 2.5 + 2 * 3))


def test_netlist_without_transistors(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt nespi_ccpair DA DB GA GB S VSS\nR0 DA DB 1k\n.ends\n")
    with pytest.raises(centroid.MeasureError, match="no transistor"):
        centroid.netlist_gates(path, ("GA", "GB"))


def test_netlist_transistor_without_w(tmp_path):
    path = tmp_path / "now.spice"
    path.write_text(DECK.replace("+ w=2 l=3", "+ l=3"))
    with pytest.raises(centroid.MeasureError, match="without a readable w and l"):
        centroid.netlist_gates(path, ("GA", "GB"))


def test_against_netlist_passes(drawn_pair, tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(_pair_deck(4, 4))
    assert centroid.against_netlist(drawn_pair, path)["GA"] == (4, pytest.approx(4 * 2.5 * 2.5))


def test_against_netlist_one_ga_short(drawn_pair, tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(_pair_deck(3, 4))
    with pytest.raises(centroid.MeasureError, match="GA: the GDS holds 4 gates .* 3 of"):
        centroid.against_netlist(drawn_pair, path)
