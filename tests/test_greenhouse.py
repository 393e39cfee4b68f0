import math
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from scipy import integrate

from nespi.layers import layer
from nespi.spiral import layout
from nespi.spiral.greenhouse import (GreenhouseError, Segment, error_pct, gmd, inclined_mutual, main, meets,
                                     model_ls, mutual, read_cases, segments, table, total)
from nespi.spiral.layout import Params
from nespi.spiral.model import greenhouse_self

from conftest import FIRST_CUT

CASES_FILE = Path(__file__).parent / "cases" / "greenhouse.toml"
PARAMS, TOLERANCE, MISSES = read_cases(CASES_FILE)


def _bar(x0, y0, x1, y1, width=10.0, z=6.0, thickness=1.2):
    return Segment("bar", "met5", (x0, y0, z), (x1, y1, z), width, thickness)


# formulas

def test_parallel_bars_by_hand():
    # Two bars 100 um long and 10 um wide, 20 um apart centre to centre, so d/w = 2.
    # eq. 6.8: ln GMD = ln 20 - (1/48 + 1/960 + 1/10752 + 1/92160 + 1/675840)
    #                 = 2.9957323 - 0.0219803 = 2.9737519, GMD = 19.56519 um
    # eq. 6.4: l/GMD = 5.111118, ln(5.111118 + sqrt(1 + 26.12353)) = ln(10.31914) = 2.334001
    #          K = 2.334001 - sqrt(1 + 0.0382797) + 0.1956519 = 2.334001 - 1.018960 + 0.195652 = 1.510693
    # eq. 6.3: M = 2 * 100 * 1.510693 * 1e-4 nH = 0.0302139 nH
    assert gmd(20.0, 0.0, 10.0, 10.0) == pytest.approx(19.56519, rel=1e-6)
    first, second = _bar(0, 0, 100, 0), _bar(0, 20, 100, 20)
    assert mutual(first, second) * 1e9 == pytest.approx(0.0302139, rel=1e-5)

    # The pair sums to both eq. 6.1 self terms plus the mutual counted both ways.
    hand = 2 * greenhouse_self(100.0, 10.0, 1.2) + 2 * 0.0302139e-9
    assert total([first, second]) * 1e9 == pytest.approx(hand * 1e9, rel=1e-5)


def test_sign_follows_current():
    forward, beside = _bar(0, 0, 100, 0), _bar(0, 20, 100, 20)
    backward = _bar(100, 20, 0, 20)
    assert mutual(forward, beside) > 0
    assert mutual(forward, backward) == pytest.approx(-mutual(forward, beside), rel=1e-12, abs=0)
    assert total([forward, backward]) < total([forward, beside])


def _neumann(first, second):
    """Neumann integral of two centreline filaments, by adaptive quadrature, H."""
    u, v = np.array(first.direction), np.array(second.direction)
    a, b = np.array(first.start), np.array(second.start)

    def inverse_distance(t, s):
        return 1 / np.linalg.norm(a + s * u - b - t * v)

    value, _ = integrate.dblquad(inverse_distance, 0, first.length, 0, second.length, epsrel=1e-10)
    return 1e-7 * 1e-6 * float(u @ v) * value


@pytest.mark.parametrize("second", [
    _bar(120, 10, 170, 60),                    # 45 degrees, one plane
    _bar(-40, 30, -90, 80),                    # 135 degrees, one plane
    _bar(30, 40, 80, -10, z=4.4),              # met4 crossing under at 45 degrees
], ids=["45", "135", "skew"])
def test_inclined_pair_against_neumann(second):
    first = _bar(0, 0, 100, 0)
    assert inclined_mutual(first, second) * 1e9 == pytest.approx(_neumann(first, second) * 1e9, rel=1e-7)


def test_perpendicular_pair_is_zero():
    assert mutual(_bar(0, 0, 100, 0), _bar(120, 10, 120, 110)) == 0.0
    assert mutual(_bar(0, 0, 100, 0), _bar(50, 10, 50, 110, z=4.4)) == 0.0


def test_tolerance_edges():
    assert meets(error_pct(104.99, 100.0), 5.0)
    assert not meets(error_pct(105.01, 100.0), 5.0)
    assert meets(error_pct(95.01, 100.0), 5.0)
    assert not meets(error_pct(94.99, 100.0), 5.0)


# reading the GDS

@pytest.fixture(scope="session")
def first_cut_gds(tmp_path_factory, stack):
    path = tmp_path_factory.mktemp("greenhouse") / "first_cut.gds"
    layout.write(path, FIRST_CUT, stack)
    return path


def test_path_runs_from_p1_to_p2(first_cut_gds, stack):
    found = segments(first_cut_gds, stack)
    band = [segment for segment in found if segment.metal == "met5"][:-1]
    underpass, lead = found[-2:]
    n = FIRST_CUT.n

    # P1 lead, nine runs a turn and a jog between turns
    assert len(band) == 10 * n
    for before, after in zip(found, found[1:]):
        assert math.dist(before.end[:2], after.start[:2]) < 1e-6
    assert underpass.metal == "met4" and underpass.start[2] < band[0].start[2]
    assert found[0].start[1] == found[-1].end[1] == pytest.approx(-220.0)


def test_main_prints_the_sum(first_cut_gds, capsys):
    assert main([str(first_cut_gds)]) == 0
    assert f"nH from {10 * FIRST_CUT.n + 2} segments" in capsys.readouterr().out


def _gds(path, boxes):
    drawing = db.Layout()
    drawing.dbu = 0.001
    cell = drawing.create_cell("nespi_spiral")
    for name, box in boxes:
        cell.shapes(drawing.layer(*layer(name))).insert(box)
    drawing.write(str(path))
    return path


@pytest.mark.parametrize("kind, message", [
    ("missing", "no such GDS file"),
    ("garbled", "cannot read this GDS"),
    ("met1 only", "no met5"),
    ("bare met5", "no P1 label"),
])
def test_bad_gds_is_refused(tmp_path, stack, kind, message):
    path = tmp_path / "bad.gds"
    if kind == "garbled":
        path.write_bytes(bytes(range(256)) * 4)
    elif kind == "met1 only":
        _gds(path, [("met1.drawing", db.Box(0, 0, 10000, 10000))])
    elif kind == "bare met5":
        _gds(path, [("met5.drawing", db.Box(0, 0, 10000, 10000))])
    with pytest.raises(ValueError, match=message) as error:
        segments(path, stack)
    assert str(path) in str(error.value)
    assert main([str(path)]) == 2


# cases file

GOOD_CASE = '{ name = "a", n = 3, w = 10.0, s = 2.0, r = 104.75 }'


@pytest.mark.parametrize("text, message", [
    (f"case = [{GOOD_CASE}]", "no 'tolerance_pct'"),
    ('tolerance_pct = 5.0\ncase = [{ name = "a", n = 3, w = 10.0, r = 104.75 }]', "case 1 has no 's'"),
    ('tolerance_pct = 5.0\ncase = [{ name = "a", n = 3, w = "ten", s = 2.0, r = 104.75 }]',
     "'w' is 'ten', not a number"),
    ('tolerance_pct = 5.0\ncase = [{ name = "a", n = 3.5, w = 10.0, s = 2.0, r = 104.75 }]', "'n' is 3.5"),
    (f'tolerance_pct = 5.0\ncase = [{GOOD_CASE}]\nmiss = [{{ name = "b", error_pct = 7.0 }}]', "'b' is no case"),
    (f'tolerance_pct = 5.0\ncase = [{GOOD_CASE}]\nmiss = [{{ name = "a", error_pct = 2.0 }}]', "within the 5 %"),
    ("tolerance_pct = 5.0\ncase = [", "not TOML"),
], ids=["tolerance", "missing field", "not a number", "fraction of a turn", "unknown miss", "miss within",
        "not toml"])
def test_garbled_cases_file_is_refused(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text + "\n")
    with pytest.raises(GreenhouseError, match=message) as error:
        read_cases(path)
    assert str(path) in str(error.value)


def test_cases_span_the_sizer_range():
    values = {name: [getattr(p, name) for p in PARAMS.values()] for name in ("n", "w", "s", "r")}
    assert len(PARAMS) >= 12
    assert (min(values["n"]), max(values["n"])) == (2, 12)
    assert (min(values["w"]), max(values["w"])) == (2, 20)
    assert (min(values["s"]), max(values["s"])) == (2, 4)
    assert min(values["r"]) == 60 and max(values["r"]) >= 200
    assert FIRST_CUT in PARAMS.values()
    assert Params() in PARAMS.values()
    assert Params(n=3, w=10, s=2, r=104.75) in PARAMS.values()


# model against the sum

@pytest.fixture(scope="session")
def compared(tmp_path_factory, stack):
    """(params, model Ls, Greenhouse sum) of every case, each GDS drawn once."""
    from nespi.spiral.greenhouse import inductance

    folder = tmp_path_factory.mktemp("greenhouse_cases")
    found = {}
    for name, params in PARAMS.items():
        path = folder / f"{name}.gds"
        layout.write(path, params, stack)
        found[name] = (params, model_ls(path, stack), inductance(path, stack))
    return found


class ListedMiss(AssertionError):
    """A listed miss that still misses, which its strict xfail expects."""


# A listed miss must stay within a point of the error it was listed with, so a
# miss that drifts fails as an ordinary AssertionError rather than as the miss.
DRIFT = 1.0     # percentage points


def _case(name):
    if name in MISSES:
        return pytest.param(name, marks=pytest.mark.xfail(
            strict=True, raises=ListedMiss, reason=f"listed miss, {MISSES[name]:+.2f} % when listed"))
    return name


@pytest.mark.parametrize("name", [_case(name) for name in PARAMS])
def test_model_tracks_greenhouse(compared, name):
    _, ls, reference = compared[name]
    error = error_pct(ls, reference)
    if name in MISSES:
        assert error == pytest.approx(MISSES[name], abs=DRIFT), \
            f"{name}: listed at {MISSES[name]:+.2f} %, now {error:+.2f} %"
    if not meets(error, TOLERANCE):
        raise ListedMiss(f"{name}: model Ls {ls * 1e9:.3f} nH is {error:+.2f} % off the "
                         f"Greenhouse sum {reference * 1e9:.3f} nH")


@pytest.mark.parametrize("error, drifted", [(-12.24, False), (-11.25, False), (-11.23, True), (31.6, True)])
def test_drift_bound(error, drifted):
    assert (abs(error - MISSES["n2-w2-s4-r200"]) > DRIFT) is drifted


def test_table(compared, capsys):
    rows = [(name, params, ls, reference, name in MISSES) for name, (params, ls, reference) in compared.items()]
    lines = table(rows, TOLERANCE)
    with capsys.disabled():
        print("\n" + "\n".join(lines))
    assert len(lines) == len(PARAMS) + 1
