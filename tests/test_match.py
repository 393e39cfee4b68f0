import math
import tomllib
from pathlib import Path

import pytest

from nespi import cli
from nespi.spiral import compare, layout, match
from nespi.spiral.ngspice import SimulationError, read_values

# the first cut of the architecture's own search
DESIGN = layout.Params(n=8, w=8.0, s=2.0, r=180.0)
# The design's margin on |S11| is a few tenths of a dB, so the search must agree
# with ngspice to a few hundredths.
SPICE_LIMIT = 0.02   # dB

# the default coil, and the gate above which its exact match at tt needs a negative trim
COIL = layout.Params(n=10, w=6.0, s=2.0, r=140.0)
NO_TRIM_GATE = 69.01    # fF
GATE = 119.3            # fF, benches/tb_det_cap.sp on the extracted nespi_detector at tt

# the default coil's MiMs centred on GATE, and the gates over which they hold -10 dB and 7 dB
TRIM, SERIES = 28.9, 1323.8     # fF
SPAN = (112.38, 140.76)         # fF
TYPICAL = match.POINTS.index(match.Point("nom", 27.0, "nom"))


def signoff_corners():
    """The sign-off corners of signoff/wakeup.limits.toml as points of the search."""
    path = Path(__file__).resolve().parents[1] / "signoff/wakeup.limits.toml"
    names = {None: "nom", "high": "high", "low": "low"}
    corners = tomllib.loads(path.read_text())["corner"]
    return {corner["name"]: match.Point(names[corner.get("cap")], float(corner["temp"]), names[corner.get("res")])
            for corner in corners}


CORNERS = signoff_corners()


@pytest.fixture(scope="module")
def kit():
    return match.Kit()


@pytest.fixture(scope="module")
def circuit():
    return match.Circuit()


@pytest.fixture(scope="module")
def design(kit, circuit):
    y_coil = match.coil_admittances(DESIGN, kit, circuit, exact=True)
    return match.centre(DESIGN, kit, circuit, 7.0, y_coil)


def test_mim_corners_come_from_the_kit(kit):
    assert kit.mims["high"].area_cap / kit.mims["nom"].area_cap == pytest.approx(1.115)
    assert kit.mims["low"].area_cap / kit.mims["nom"].area_cap == pytest.approx(0.89)
    assert len(match.POINTS) == 27


def test_signoff_corners_are_read():
    assert len(CORNERS) == 7
    assert CORNERS["tt"] == match.Point("nom", 27.0, "nom")
    assert CORNERS["ff_cold"] == match.Point("low", -40.0, "low")
    assert CORNERS["sf"] == match.Point("low", 27.0, "high")
    assert CORNERS["fs"] == match.Point("high", 27.0, "low")
    assert all(point in match.POINTS for point in CORNERS.values())


@pytest.fixture(scope="module")
def centred(kit, circuit):
    return {name: match.centre(params, kit, circuit, 7.0, match.coil_admittances(params, kit, circuit, exact=True))
            for name, params in (("first_cut", DESIGN), ("default", COIL))}


@pytest.mark.parametrize("coil", ["first_cut", "default"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_search_against_ngspice(tmp_path, kit, circuit, centred, coil, corner):
    found = centred[coil]
    point = CORNERS[corner]
    index = match.POINTS.index(point)
    s11, gain = match.simulate(found, point, kit, circuit, tmp_path)
    compare.hold({"s11_db": abs(s11 - found.s11_db[index]), "gain_db": abs(gain - found.gain_db[index])},
                 SPICE_LIMIT, unit="dB")


@pytest.mark.parametrize("difference, holds", [(0.0199, True), (0.0201, False)])
def test_spice_tolerance(difference, holds):
    found = {"s11_db": 0.01, "gain_db": difference}
    if holds:
        assert compare.hold(found, SPICE_LIMIT, unit="dB") == ("gain_db", difference)
    else:
        with pytest.raises(compare.ToleranceError, match="gain_db is off by 0.0201 dB"):
            compare.hold(found, SPICE_LIMIT, unit="dB")


def test_centred_is_better_than_the_start_over_the_corners(kit, circuit, design):
    y_coil = match.coil_admittances(DESIGN, kit, circuit, exact=True)
    c_trim, c_series = match.start(y_coil, kit, circuit)
    s11, gain = match.response(y_coil, c_trim, c_series, kit, circuit)
    assert s11[TYPICAL] < design.s11_db[TYPICAL]
    assert design.worst_s11 < s11.max()
    assert design.worst_gain >= 7.0


def test_default_gate_is_the_bench_figure(capsys):
    assert match.Circuit().c_gate * 1e15 == pytest.approx(GATE)
    assert cli.main(["spiral", "match", "--coil", "10,6,140", "--trim", str(TRIM), "--series", str(SERIES)]) == 0
    assert f"gate {GATE:g} fF" in capsys.readouterr().out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks(order):
    s11, gain = [(-12.0, 8.5), (-9.0, 6.5)], [(-12.0, 8.5), (-9.0, 6.5)]
    picked = match.Match(DESIGN, 0.1e-12, 1e-12, tuple(s11[i][0] for i in order), tuple(gain[i][1] for i in order))
    assert picked.worst_s11 == -9.0
    assert picked.worst_gain == 6.5


def test_search_orders_by_worst_s11(kit, circuit):
    found = match.search(kit, circuit, 7.0, 155000.0, turns=[8], widths=[6.0, 8.0])
    assert len(found) > 2
    worst = [item.worst_s11 for item in found]
    assert worst == sorted(worst)


def at_gate(kit, gate):
    circuit = match.Circuit(c_gate=gate * 1e-15)
    return circuit, match.coil_admittances(COIL, kit, circuit, exact=True)


@pytest.mark.parametrize("gate, trim", [(NO_TRIM_GATE - 0.5, 0.5), (NO_TRIM_GATE + 0.5, 0.0)])
def test_exact_trim_reaches_zero_at_the_threshold(kit, gate, trim):
    circuit, y_coil = at_gate(kit, gate)
    c_trim, c_series = match.start(y_coil, kit, circuit)
    assert c_trim * 1e15 == pytest.approx(trim, abs=0.02)
    assert match.response(y_coil, c_trim, c_series, kit, circuit)[0][TYPICAL] < -30


@pytest.mark.parametrize("gate", [NO_TRIM_GATE - 0.5, NO_TRIM_GATE + 0.5, GATE])
def test_centres_either_side_of_the_threshold(kit, gate):
    circuit, y_coil = at_gate(kit, gate)
    centred = match.centre(COIL, kit, circuit, 7.0, y_coil)
    assert len(centred.s11_db) == len(match.POINTS)
    assert centred.worst_s11 <= -10.0
    assert centred.worst_gain >= 7.0


def test_centres_the_default_gate_with_a_positive_trim(kit):
    circuit, y_coil = at_gate(kit, GATE)
    centred = match.centre(COIL, kit, circuit, 7.0, y_coil)
    assert centred.c_trim * 1e15 == pytest.approx(TRIM, abs=0.5)
    assert centred.c_series * 1e15 == pytest.approx(SERIES, abs=2.0)
    assert centred.worst_s11 == pytest.approx(-10.26, abs=0.01)
    assert centred.worst_gain == pytest.approx(7.35, abs=0.01)


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_no_trim_start_takes_the_best_series(kit, scale):
    circuit, y_coil = at_gate(kit, GATE)
    c_trim, c_series = match.start(y_coil, kit, circuit)
    assert c_trim == 0.0
    s11 = match.response(y_coil, 0.0, [c_series, scale * c_series], kit, circuit)[0][:, TYPICAL]
    assert s11[0] < s11[1]


def test_no_match_once_det_is_too_little_inductive(kit):
    circuit, y_coil = at_gate(kit, GATE)
    y = y_coil[TYPICAL]
    w = 2 * math.pi * circuit.frequency

    # c_fixed where x_det falls to the reactance the source and pad ask for
    x_target = (1 / (1 / match.Z0 - 1j * w * circuit.pad(kit.stack))).imag
    b = (-1 + math.sqrt(1 - 4 * (x_target * y.real) ** 2)) / (2 * x_target)
    limit = (b - y.imag) / w
    assert match.nominal(y, kit, circuit, 0.999 * limit)[1] > 100e-12
    assert match.nominal(y, kit, circuit, 1.001 * limit) is None


@pytest.fixture(scope="module")
def span(kit):
    circuit, y_coil = at_gate(kit, GATE)
    return match.gate_span(y_coil, TRIM * 1e-15, SERIES * 1e-15, kit, circuit, -10.0, 7.0)


def test_gate_span_of_the_default_match(span):
    assert span[0] * 1e15 == pytest.approx(SPAN[0], abs=0.01)
    assert span[1] * 1e15 == pytest.approx(SPAN[1], abs=0.01)


@pytest.mark.parametrize("edge", [0, 1], ids=["low", "high"])
def test_gate_span_holds_just_inside_each_edge(kit, span, edge):
    inward = 1.0 if edge == 0 else -1.0
    for offset, held in ((0.01e-15, True), (-0.01e-15, False)):
        circuit, y_coil = at_gate(kit, (span[edge] + inward * offset) * 1e15)
        assert match.holds(y_coil, TRIM * 1e-15, SERIES * 1e-15, kit, circuit, -10.0, 7.0) is held


@pytest.mark.parametrize("s11_limit, gain_floor", [(-10.0, 7.4), (-10.3, 7.0)], ids=["gain", "s11"])
def test_gate_span_none_when_the_given_gate_misses(kit, s11_limit, gain_floor):
    circuit, y_coil = at_gate(kit, GATE)
    assert match.gate_span(y_coil, TRIM * 1e-15, SERIES * 1e-15, kit, circuit, s11_limit, gain_floor) is None


def test_gate_span_none_for_a_garbled_mim(kit):
    circuit, y_coil = at_gate(kit, GATE)
    assert match.gate_span(y_coil, math.nan, SERIES * 1e-15, kit, circuit, -10.0, 7.0) is None


def test_gate_span_refuses_an_edge_past_its_reach(kit):
    circuit, y_coil = at_gate(kit, GATE)
    with pytest.raises(ValueError, match="still holds at a gate of"):
        match.gate_span(y_coil, TRIM * 1e-15, SERIES * 1e-15, kit, circuit, 0.0, -100.0, step=5e-15)


def test_gate_range_printed(capsys):
    assert cli.main(["spiral", "match", "--coil", "10,6,140", "--trim", str(TRIM), "--series", str(SERIES),
                     "--gate-range"]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith(f"gate range {SPAN[0]:.2f} to {SPAN[1]:.2f} fF")


@pytest.mark.parametrize("arguments, words", [
    (["--gate-range"], "needs --coil"),
    (["--coil", "10,6,140", "--trim", str(TRIM), "--series", str(SERIES), "--gate", "95", "--gate-range"],
     "no gate range"),
])
def test_gate_range_refused(capsys, arguments, words):
    assert cli.main(["spiral", "match"] + arguments) == 2
    assert words in capsys.readouterr().err


def test_too_small_a_coil_has_no_match(kit, circuit):
    assert match.centre(layout.Params(n=3, w=12.0, r=110.0), kit, circuit, 6.0) is None
    pick, found = match.best(kit, circuit, -10.0, 7.0, 155000.0, turns=[3], widths=[12.0])
    assert pick is None and found == []


def test_too_lossy_a_coil_reports_no_match(kit, circuit):
    pick, found = match.best(kit, circuit, -10.0, 7.0, 155000.0, turns=[9], widths=[7.0])
    assert pick is None
    assert found and found[0].worst_s11 > -10.0


def test_no_kit_section_for_a_crossed_corner(kit, circuit, design):
    with pytest.raises(ValueError, match="no library section for metal nom with MiM high"):
        match.deck(design, match.Point("high", 27.0, "nom"), kit, circuit)


def test_garbled_ngspice_output_fails():
    with pytest.raises(SimulationError, match="gain_db"):
        read_values("s11_db = -12.5\n", ["s11_db", "gain_db"])
    with pytest.raises(SimulationError, match="s11_db"):
        read_values("s11_db = lots\ngain_db = 8.1\n", ["s11_db", "gain_db"])


@pytest.mark.parametrize("text, words", [
    ("[[spec]]\nname = 's11'\nmax = -10.0\n", "match_gain"),
    ("[[spec]]\nname = 's11'\nmax = 'low'\n[[spec]]\nname = 'match_gain'\nmin = 6.0\n", "s11"),
    ("not toml [", "cannot read"),
])
def test_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        cli._match_limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        cli._match_limits(tmp_path / "none.toml")


def test_evaluate_a_given_coil(capsys):
    assert cli.main(["spiral", "match", "--coil", "8,8,180", "--trim", "100", "--series", "1100"]) == 0
    out = capsys.readouterr().out
    assert "coil n 8, w 8 um, s 2 um, r 180 um" in out
    assert sum(line.startswith("MiM ") for line in out.splitlines()) == len(match.POINTS)


@pytest.mark.parametrize("arguments, words", [
    (["--coil", "8,8"], "must be n,w,r"),
    (["--coil", "8,eight,180", "--trim", "100", "--series", "1100"], "must be n,w,r"),
    (["--coil", "8,8,180", "--trim", "100"], "needs --trim and --series"),
])
def test_evaluate_refuses_bad_arguments(capsys, arguments, words):
    assert cli.main(["spiral", "match"] + arguments) == 2
    assert words in capsys.readouterr().err
