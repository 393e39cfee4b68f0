import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nespi.cells import ccpair, centroid, devices, mirror, mos
from nespi.cells.params import (MirrorParams, PairParams, check_mirror, check_pair, interdigitate,
                                mirror_ports, pair_ports)
from nespi.layers import layer
from nespi.stack import StackError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/ccpair_unit_shifted.patch"

CELLS = {
    "nespi_nmirror": (mirror.DEFAULTS["nespi_nmirror"], mirror_ports),
    "nespi_pmirror": (mirror.DEFAULTS["nespi_pmirror"], mirror_ports),
    "nespi_ccpair": (PairParams(), pair_ports),
}


def _draw(name):
    params = CELLS[name][0]
    return ccpair.draw(params) if name == "nespi_ccpair" else mirror.draw(params)


@pytest.fixture(scope="module")
def drawn():
    return {name: _draw(name) for name in CELLS}


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    paths = {}
    for name, params in (("abba", PairParams(pattern="abba", units=2)), ("2d", PairParams())):
        paths[name] = folder / f"{name}.gds"
        ccpair.write(paths[name], params)
    return paths


# refusals

@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_width_at_kit_minimum(device):
    with pytest.raises(ValueError, match=r"w = 0\.415 um .* minimum of 0\.42 um"):
        check_mirror(MirrorParams(device=device, w=0.415))
    check_mirror(MirrorParams(device=device, w=0.42))


def test_length_at_kit_minimum():
    with pytest.raises(ValueError, match=r"l = 0\.145 um .* minimum of 0\.15 um"):
        check_mirror(MirrorParams(l=0.145, long_channel=False))
    check_mirror(MirrorParams(l=0.15, long_channel=False))


def test_length_at_long_channel_minimum():
    with pytest.raises(ValueError, match=r"l = 1\.995 um .* long-channel minimum of 2 um"):
        check_mirror(MirrorParams(l=1.995))
    check_mirror(MirrorParams(l=2.0))


def test_fractional_ratio_needs_fingers():
    with pytest.raises(ValueError, match=r"ratio of OUT1 = 1\.5 .* whole number"):
        check_mirror(MirrorParams(ratio=(1.5,), fingers=1))
    check_mirror(MirrorParams(ratio=(1.5,), fingers=2))


@pytest.mark.parametrize("params, message", [
    (MirrorParams(fingers=0), r"fingers = 0: .* at least 1"),
    (MirrorParams(fingers=1.0), r"fingers = 1\.0 must be a whole number"),
    (MirrorParams(dummies=0), r"dummies = 0 .* minimum of 1"),
    (MirrorParams(device="nokit"), r"'nokit' .* nfet_01v8, pfet_01v8"),
    (MirrorParams(w=2.001), r"w = 2\.001 um is off the 5 nm grid"),
    (MirrorParams(w=float("inf")), r"w = inf"),
    (MirrorParams(l=float("inf")), r"l = inf"),
    (MirrorParams(ratio=(float("inf"),)), r"ratio of OUT1 = inf"),
], ids=["fingers_zero", "fingers_float", "dummies_zero", "nokit", "w_off_grid", "w_inf", "l_inf", "ratio_inf"])
def test_mirror_refuses(params, message):
    with pytest.raises(ValueError, match=message):
        check_mirror(params)


def test_pair_units_even():
    with pytest.raises(ValueError, match=r"units = 3 per side must be even"):
        check_pair(PairParams(units=3))
    check_pair(PairParams(units=2))


def test_pair_pattern():
    with pytest.raises(ValueError, match=r"pattern = 'diagonal' must be one of abba, 2d"):
        check_pair(PairParams(pattern="diagonal"))


# kit minimum sizes

NFET_DEFAULTS = "proc sky130::sky130_fd_pr__nfet_01v8_defaults {} {\n    return {w 0.5 l 0.2 %s}\n}\n"


def _kit(root, text):
    path = root / "sky130A/libs.tech/magic/sky130A.tcl"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return str(root)


def test_kit_sizes_come_from_magic(tmp_path):
    device = devices.mos("nfet_01v8", pdk_root=_kit(tmp_path, NFET_DEFAULTS % "lmin 0.2 wmin 0.5"), pdk="sky130A")
    assert (device.wmin, device.lmin) == (0.5, 0.2)


def test_kit_missing(tmp_path):
    with pytest.raises(StackError, match="cannot read"):
        devices.mos("nfet_01v8", pdk_root=str(tmp_path), pdk="sky130A")


def test_kit_without_nfet_defaults(tmp_path):
    root = _kit(tmp_path, NFET_DEFAULTS.replace("nfet", "pfet") % "lmin 0.15 wmin 0.42")
    with pytest.raises(StackError, match="no defaults for sky130_fd_pr__nfet_01v8"):
        devices.mos("nfet_01v8", pdk_root=root, pdk="sky130A")


def test_kit_defaults_without_wmin(tmp_path):
    root = _kit(tmp_path, NFET_DEFAULTS % "lmin 0.15")
    with pytest.raises(StackError, match="give no wmin"):
        devices.mos("nfet_01v8", pdk_root=root, pdk="sky130A")


# interdigitation

COUNTS = [
    {"IREF": 1, "OUT1": 1, "OUT2": 4},
    {"IREF": 2, "OUT1": 2},
    {"IREF": 4, "OUT1": 4},
    {"IREF": 2, "OUT1": 2, "OUT2": 8},
]


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("counts", COUNTS, ids=lambda counts: "_".join(map(str, counts.values())))
def test_interdigitate_centres_even_nets(counts, order):
    if order == "reversed":
        counts = dict(reversed(counts.items()))
    row = interdigitate(counts)

    assert {net: row.count(net) for net in counts} == counts
    assert len(row) == sum(counts.values())

    # Twice the centroid's place against the row's last place keeps this in whole numbers.
    for net, count in counts.items():
        if count % 2 == 0:
            places = [place for place, name in enumerate(row) if name == net]
            assert 2 * sum(places) == count * (len(row) - 1), (net, row)


# default cells

def _region(layout, cell, name):
    index = layout.find_layer(*layer(name))
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


@pytest.mark.parametrize("name, gates", [
    ("nespi_nmirror", 1 + 1 + 4 + 2 * 1),
    ("nespi_pmirror", 1 + 1 + 4 + 2 * 1),
    ("nespi_ccpair", 2 * 4 + 2 * 2 * 1),
])
def test_gate_count(drawn, name, gates):
    layout, cell, _ = drawn[name]
    found = (_region(layout, cell, "poly.drawing") & _region(layout, cell, "diff.drawing")).merged()
    assert found.count() == gates


@pytest.mark.parametrize("name", CELLS)
def test_port_labels(drawn, name):
    layout, cell, _ = drawn[name]
    params, ports = CELLS[name]
    index = layout.find_layer(*layer("met1.label"))
    texts = {shape.text.string for shape in cell.shapes(index).each(db.Shapes.STexts)}
    assert set(ports(params)) <= texts


@pytest.mark.parametrize("name", CELLS)
def test_on_grid(drawn, name):
    layout, cell, _ = drawn[name]
    off = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = [edge.p1 for edge in shape.polygon.each_edge()]
            off += [(layout.get_info(index).to_s(), point.x, point.y) for point in points
                    if point.x % 5 or point.y % 5]
    assert not off


# Regression pins: these areas were read from the generator's own output, so they
# only hold it still. test_bbox_from_the_row_constants works the same boxes out
# from the row builder's constants.
@pytest.mark.parametrize("name, area", [
    ("nespi_nmirror", 332.1339),
    ("nespi_pmirror", 337.7736),
    ("nespi_ccpair", 456.6004),
])
def test_bbox_area_regression_pin(drawn, name, area):
    _, cell, _ = drawn[name]
    assert cell.dbbox().area() == pytest.approx(area, abs=0.01)


def _outline(w, l, columns, rows, rails, polarity):
    """Width and height of a cell's box, worked out from the row builder's constants."""
    pitch = 2 * max(mos.SD, 2 * (mos.STRAP + mos.LI) - l) + l + mos.ISLAND_GAP
    right = columns * pitch - mos.ISLAND_GAP
    if rows > 1:
        # a met2 jumper for every rail but the body's, right of the rows
        right += 0.6 + (rails - 2) * mos.JUMPER_PITCH + mos.JUMPER
    band = (rails - 1) * mos.RAIL_PITCH + mos.RAIL
    top = rows * (w + mos.BAND_GAP + band) + (rows - 1) * mos.ROW_GAP

    # Rails start 0.3 um left of the first island. Then the ring gap, the ring, and
    # the tap implant (nfet) or the nwell (pfet) outside the ring.
    outside = mos.RING + (mos.NWELL_DIFF if polarity == "p" else mos.IMPLANT_DIFF)
    width = right + 0.3 + 2 * mos.RING_GAP + 2 * outside
    height = top + mos.ENDCAP + 2 * mos.RING_GAP + 2 * outside
    return width, height


@pytest.mark.parametrize("name, outline, area", [
    # eight units of 2 / 4 um, rails VSS IREF OUT1 OUT2: 43.53 x 7.63 um
    ("nespi_nmirror", (2.0, 4.0, 8, 1, 4, "n"), 332.1339),
    # the same in an nwell 0.18 um outside the ring: 43.64 x 7.74 um
    ("nespi_pmirror", (2.0, 4.0, 8, 1, 4, "p"), 337.7736),
    # two rows of six units of 2.5 / 2.5 um, rails VSS S GA DA GB DB: 27.74 x 16.46 um
    ("nespi_ccpair", (2.5, 2.5, 6, 2, 6, "n"), 456.6004),
])
def test_bbox_from_the_row_constants(drawn, name, outline, area):
    _, cell, _ = drawn[name]
    width, height = _outline(*outline)
    assert cell.dbbox().width() == pytest.approx(width, abs=1e-9)
    assert cell.dbbox().height() == pytest.approx(height, abs=1e-9)
    assert width * height == pytest.approx(area, abs=1e-6)


# centroids of the drawn pair

def _gate_x(column, l):
    pitch = 2 * 0.36 + l + 0.4
    return column * pitch + 0.36 + l / 2


def _expected(places, w, l):
    """Mean gate centre of units at (column, row y0)."""
    x = sum(_gate_x(column, l) for column, _ in places) / len(places)
    y = sum(y0 + w / 2 for _, y0 in places) / len(places)
    return x, y


def _assert_matched(result, a, b):
    assert (result.a.x, result.a.y) == (pytest.approx(a[0], abs=1e-6), pytest.approx(a[1], abs=1e-6))
    assert (result.b.x, result.b.y) == (pytest.approx(b[0], abs=1e-6), pytest.approx(b[1], abs=1e-6))
    assert result.error_x == 0 and result.error_y == 0


def test_abba_row_centroid(pair_gds):
    w = l = 2.5
    # D A B B A D
    a = _expected([(1, 0), (4, 0)], w, l)
    b = _expected([(2, 0), (3, 0)], w, l)
    _assert_matched(centroid.measure(pair_gds["abba"]), a, b)


def test_2d_array_centroid(pair_gds):
    w = l = 2.5
    # Second row's diffusion: band gap, six rails (VSS, S, GA, DA, GB, DB) on a 0.6 um
    # pitch, the last rail's 0.33 um, then the row gap.
    y1 = w + 0.7 + (6 - 1) * 0.6 + 0.33 + 0.6

    # D A B B A D over D B A A B D
    a = _expected([(1, 0), (4, 0), (2, y1), (3, y1)], w, l)
    b = _expected([(2, 0), (3, 0), (1, y1), (4, y1)], w, l)
    _assert_matched(centroid.measure(pair_gds["2d"]), a, b)


# planted fault

def test_shifted_unit_fails(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the planted fault cannot be applied")
    shutil.copytree(ROOT / "nespi", tmp_path / "nespi", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # Run from tmp_path, so the copy is imported ahead of the checkout.
    gds = tmp_path / "pair.gds"
    code = "import sys\nfrom nespi.cells import ccpair, mos\nccpair.write(sys.argv[1])\nprint(mos.__file__)\n"
    environment = {**os.environ, "PYTHONPATH": str(tmp_path)}
    run = subprocess.run([sys.executable, "-c", code, str(gds)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert Path(run.stdout.strip()).is_relative_to(tmp_path)

    # one of the four A units moved 0.1 um
    result = centroid.measure(gds)
    assert result.error_x == pytest.approx(0.1 / 4, abs=1e-9)
    with pytest.raises(centroid.CheckFailure, match="^x: "):
        centroid.check(result)
