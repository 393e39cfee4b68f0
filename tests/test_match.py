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
# worst |S11| and gain of that centring over the 27 points (nespi spiral match --coil 10,6,140 rounds them)
WORST_S11, WORST_GAIN = -10.2598, 7.3517    # dB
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
    assert centred.worst_s11 == pytest.approx(WORST_S11, abs=0.001)
    assert centred.worst_gain == pytest.approx(WORST_GAIN, abs=0.001)
    assert centred.c_trim * 1e15 == pytest.approx(TRIM, abs=0.5)
    assert centred.c_series * 1e15 == pytest.approx(SERIES, abs=2.0)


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


# a coil from `nespi spiral size --l 10e-9 --freq 2.4e9` (its first row), matched there
FAST = layout.Params(n=6, w=6.0, s=2.0, r=106.03)
FAST_FREQUENCY = 2.4e9
# a coil whose centring holds a floor of 6.47 dB but not 6.48 dB
LOSSY = "6,6,175"


def run(capsys, *arguments):
    code = cli.main(["spiral", "match", *arguments])
    out, err = capsys.readouterr()
    return code, out, err


def reported_mims(out):
    line = next(line for line in out.splitlines() if line.startswith("trim MiM"))
    words = line.replace(",", "").split()
    return float(words[2]), float(words[6])


def test_default_coil_centred_without_mims(capsys):
    code, out, _ = run(capsys, "--coil", "10,6,140")
    assert code == 0
    assert f"worst |S11| {WORST_S11:.2f} dB, worst gain {WORST_GAIN:.2f} dB" in out.splitlines()
    trim, series = reported_mims(out)
    assert trim == pytest.approx(TRIM, abs=0.5)
    assert series == pytest.approx(SERIES, abs=0.5)
    assert "centred" in out
    assert sum(line.startswith("MiM ") for line in out.splitlines()) == len(match.POINTS)
    assert out.splitlines()[-1] == "0 of 27 points miss the -10 dB |S11| limit"


def test_centred_gate_range_uses_the_centred_mims(capsys):
    code, out, _ = run(capsys, "--coil", "10,6,140", "--gate-range")
    assert code == 0
    low, high = (float(word) for word in out.splitlines()[-1].split()[2:5:2])
    assert low == pytest.approx(SPAN[0], abs=0.1)
    assert high == pytest.approx(SPAN[1], abs=0.1)


@pytest.mark.parametrize("coil, best", [(LOSSY, "-10.47 dB"), ("3,12,110", "-0.87 dB")],
                         ids=["floor", "no_nominal_match"])
def test_coil_that_misses_the_floor_says_so(capsys, coil, best):
    code, out, err = run(capsys, "--coil", coil)
    assert code == 2
    assert out == ""
    assert len(err.splitlines()) == 1
    assert "holds the 7 dB gain floor" in err
    assert f"best worst |S11| is {best}" in err


@pytest.mark.parametrize("margin, held", [("0.47", True), ("0.48", False)])
def test_floor_just_either_side_of_a_coils_reach(capsys, margin, held):
    code, out, err = run(capsys, "--coil", LOSSY, "--gain-margin", margin)
    assert (code == 0) is held
    if held:
        assert min(float(line.split()[-1]) for line in out.splitlines() if line.startswith("MiM ")) >= 6.47
    else:
        assert "holds the 6.48 dB gain floor" in err


@pytest.fixture(scope="module")
def fast(kit):
    circuit = match.Circuit(frequency=FAST_FREQUENCY)
    return circuit, match.centre_coil(FAST, kit, circuit, 7.0)[0]


def test_fast_coil_is_the_sizers_pick(kit):
    from nespi.spiral import sizer

    assert sizer.size(10e-9, FAST_FREQUENCY, 155000.0, kit.stack)[0].params == FAST


def test_fast_coil_centres_at_its_own_frequency(kit, fast):
    circuit, found = fast
    assert found.worst_gain >= 7.0
    assert found.s11_db[TYPICAL] < -20.0

    # the same MiMs at 0.85 GHz are nowhere near a match
    slow = match.Circuit()
    y_coil = match.coil_admittances(FAST, kit, slow, exact=True)
    assert match.response(y_coil, found.c_trim, found.c_series, kit, slow)[0][TYPICAL] > -1.0
    with pytest.raises(ValueError, match="holds the 7 dB gain floor"):
        match.centre_coil(FAST, kit, slow, 7.0)


def test_fast_coil_against_ngspice(tmp_path, kit, fast):
    circuit, found = fast
    s11, gain = match.simulate(found, CORNERS["tt"], kit, circuit, tmp_path)
    compare.hold({"s11_db": abs(s11 - found.s11_db[TYPICAL]), "gain_db": abs(gain - found.gain_db[TYPICAL])},
                 SPICE_LIMIT, unit="dB")
    assert f"ac lin 1 {FAST_FREQUENCY:g} {FAST_FREQUENCY:g}" in match.deck(found, CORNERS["tt"], kit, circuit)


def test_fast_coil_on_the_command_line(capsys, fast):
    code, out, _ = run(capsys, "--coil", "6,6,106.03", "--freq", "2.4e9")
    assert code == 0
    assert out.startswith("at 2.4 GHz")
    assert reported_mims(out) == (round(fast[1].c_trim * 1e15, 1), round(fast[1].c_series * 1e15, 1))


def test_spacing_reaches_the_coil(capsys):
    code, out, _ = run(capsys, "--coil", "10,6,140", "--s", "1.6", "--trim", str(TRIM), "--series", str(SERIES))
    assert code == 0
    assert "coil n 10, w 6 um, s 1.6 um, r 140 um" in out


GIVEN = ["--coil", "10,6,140", "--trim", str(TRIM), "--series", str(SERIES)]


@pytest.mark.parametrize("arguments, words", [
    (["--trim=-100"], "--trim must be finite and at least 0 fF"),
    (["--trim=-0.001"], "--trim must be finite and at least 0 fF"),
    (["--trim", "nan"], "--trim must be finite"),
    (["--trim", "0", "--series", "0"], "--series must be finite and above 0 fF"),
    (["--series", "inf"], "--series must be finite"),
    (["--gate", "nan"], "--gate must be finite and at least 0 fF"),
    (["--gate=-0.001"], "--gate must be finite and at least 0 fF"),
    (["--freq", "0"], "--freq = 0.0 Hz is outside the model's range, 1 MHz to 10 GHz"),
    (["--freq", "nan"], "--freq = nan Hz is outside"),
    (["--freq", "10.001e9"], "--freq = 10001000000.0 Hz is outside"),
    (["--s", "0"], "--s must be finite and at least 1.6 um"),
    (["--s", "1.595"], "--s must be finite and at least 1.6 um"),
    (["--s", "nan"], "--s must be finite"),
    (["--s", "2.001"], "--s = 2.001 um is off the 5 nm grid"),
    (["--bypass", "0"], "--bypass must be finite and above 0 pF"),
    (["--pad=-0.001"], "--pad must be finite and at least 0 fF"),
    (["--area", "0"], "--area must be finite and above 0 um2"),
    (["--area", "200000.5"], "at most 200000 um2"),
    (["--gain-margin=-0.01"], "--gain-margin must be finite and at least 0 dB"),
    (["--top=-1"], "--top must be finite and at least 0"),
])
def test_bad_input_refused(capsys, arguments, words):
    code, out, err = run(capsys, *GIVEN, *arguments)
    assert code == 2
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("nespi: ")
    assert words in err


@pytest.mark.parametrize("arguments", [
    ["--trim", "0"], ["--series", "0.001"], ["--gate", "0"], ["--freq", "10e9"], ["--s", "1.6"], ["--s", "2.005"],
    ["--bypass", "0.001"], ["--pad", "0"], ["--area", "200000"], ["--gain-margin", "0"], ["--top", "0"],
], ids=lambda arguments: "".join(arguments))
def test_input_at_each_limit_taken(capsys, arguments):
    code, out, _ = run(capsys, *GIVEN, *arguments)
    assert code == 0
    rows = [line.split() for line in out.splitlines() if line.startswith("MiM ")]
    assert len(rows) == len(match.POINTS)
    assert all(math.isfinite(float(row[-1])) and math.isfinite(float(row[-2])) for row in rows)


@pytest.mark.parametrize("arguments", [["--s", "0"], ["--freq", "nan"], ["--area", "nan"], ["--trim", "10"],
                                       ["--series", "1000"]])
def test_search_refuses_bad_input_before_searching(capsys, arguments):
    code, out, err = run(capsys, *arguments)
    assert code == 2 and out == ""
    assert err.startswith("nespi: --")


def test_match_plot_over_every_point(kit, circuit, centred):
    from nespi.views import spiral_plots

    pick = centred["default"]
    s11, gain = spiral_plots.match_band(pick, kit, circuit, [0.8e9, circuit.frequency])
    assert s11.shape == gain.shape == (2, len(match.POINTS))
    assert s11[1] == pytest.approx(pick.s11_db, abs=1e-9)
    assert gain[1] == pytest.approx(pick.gain_db, abs=1e-9)


def test_match_plot_written(tmp_path, capsys):
    from nespi.views import spiral_plots

    assert spiral_plots.main(["--folder", str(tmp_path)]) == 0
    assert (tmp_path / "match_corners.png").stat().st_size > 0
    assert f"wrote {tmp_path / 'match_corners.png'}" in capsys.readouterr().out


def test_match_plot_refuses_missing_limits(tmp_path):
    from nespi.views import spiral_plots

    with pytest.raises(ValueError, match="cannot read the s11 and match_gain rows"):
        spiral_plots.main(["--folder", str(tmp_path), "--limits", str(tmp_path / "none.toml")])
