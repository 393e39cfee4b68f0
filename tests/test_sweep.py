import copy
import math
import re

import numpy as np
import pytest
import skrf

from nespi import cli
from nespi.spiral import compare, netlist, ngspice, sweep
from nespi.spiral.layout import Params
from nespi.spiral.model import F_MAX, F_MIN, Geometry, PiModel
from nespi.views import coil_plot

COIL = Params(n=8, w=6.0, s=2.0, r=136.935)
COIL_ARGUMENTS = ["--n", "8", "--w", "6", "--s", "2", "--r", "136.935"]
# 0.05 GHz steps, so that the three checked frequencies are points of the file
BAND = ["--start", "0.05e9", "--stop", "3e9", "--points", "60"]
CHECKED = [0.3e9, 0.85e9, 1.5e9]
LIMIT_PCT = 1.0


@pytest.fixture(scope="module")
def coil(stack):
    return PiModel(Geometry.from_params(COIL, stack), stack)


# the band

def test_band_takes_both_ends():
    found = sweep.band(0.1e9, 3e9, 30)
    assert len(found) == 30 and found[0] == 0.1e9 and found[-1] == 3e9


def test_band_reaches_the_model_range():
    assert sweep.band(F_MIN, F_MAX, 2).tolist() == [F_MIN, F_MAX]
    assert len(sweep.band(0.1e9, 1e9, sweep.MAX_POINTS)) == sweep.MAX_POINTS


@pytest.mark.parametrize("start, stop", [(1e9, 1e9), (1.000001e9, 1e9)])
def test_start_not_below_stop_fails(start, stop):
    with pytest.raises(ValueError, match="must lie below stop"):
        sweep.band(start, stop, 10)


@pytest.mark.parametrize("points", [1, 0, -5, sweep.MAX_POINTS + 1, 2.0, True, None])
def test_points_past_the_limits_fail(points):
    with pytest.raises(ValueError, match="points"):
        sweep.band(0.1e9, 1e9, points)


@pytest.mark.parametrize("start, stop, name", [
    (0.0, 1e9, "start"), (-1e6, 1e9, "start"), (math.nan, 1e9, "start"), (math.inf, 1e9, "start"),
    (0.1e9, math.nan, "stop"), (0.1e9, math.inf, "stop"), (0.1e9, F_MAX * 1.000001, "stop"), (0.1e9, 0.0, "stop"),
])
def test_frequency_past_the_limits_fails(start, stop, name):
    with pytest.raises(ValueError, match=f"^{name} = "):
        sweep.band(start, stop, 10)


# self-resonance

def test_resonance_is_where_the_reactance_falls_through_zero(coil):
    for port in sweep.PORTS:
        frequency = sweep.resonance(coil, port)
        assert sweep.impedance(coil, 0.999 * frequency, port).imag > 0
        assert sweep.impedance(coil, 1.001 * frequency, port).imag < 0


def test_resonances_of_the_20nh_coil(coil):
    found = sweep.resonances(coil)
    assert found["se"] == pytest.approx(2.515e9, rel=1e-3)
    assert found["diff"] == pytest.approx(3.428e9, rel=1e-3)
    assert sweep.lowest(found) == ("se", found["se"])


def test_lowest_in_either_order():
    assert sweep.lowest({"diff": 3.4e9, "se": 2.5e9}) == ("se", 2.5e9)
    assert sweep.lowest({"se": 2.5e9, "diff": 3.4e9}) == ("se", 2.5e9)
    assert sweep.lowest({"diff": 2.5e9, "se": 3.4e9}) == ("diff", 2.5e9)
    assert sweep.lowest({"se": 3.4e9, "diff": 2.5e9}) == ("diff", 2.5e9)


def test_lowest_skips_a_port_without_resonance():
    assert sweep.lowest({"diff": None, "se": 2.5e9}) == ("se", 2.5e9)
    assert sweep.lowest({"diff": 2.5e9, "se": None}) == ("diff", 2.5e9)
    assert sweep.lowest({"diff": None, "se": None}) is None


@pytest.mark.parametrize("found", [{}, {"diff": math.nan, "se": 2e9}, {"diff": 0.0, "se": 2e9},
                                   {"diff": -1e9, "se": 2e9}, {"diff": "2e9", "se": 2e9}])
def test_lowest_of_nothing_or_garbage_fails(found):
    with pytest.raises(ValueError):
        sweep.lowest(found)


def test_unknown_port_fails(coil):
    with pytest.raises(ValueError, match="neither diff nor se"):
        sweep.impedance(coil, 1e9, "common")


# the plot's breaks

def test_line_breaks_where_l_changes_sign():
    x, l_values, q_values = coil_plot.broken([1, 2, 3, 4], [5.0, 2.0, -1.0, -3.0], [4.0, 1.0, -0.5, -2.0])
    assert np.isnan(x[2]) and np.isnan(l_values[2]) and np.isnan(q_values[2])
    assert np.count_nonzero(np.isnan(x)) == 1
    assert l_values[[0, 1, 3, 4]].tolist() == [5.0, 2.0, -1.0, -3.0]


def test_line_breaks_both_ways():
    x, l_values = coil_plot.broken([1, 2, 3, 4], [-1.0, 2.0, 3.0, -1.0])
    assert np.isnan(x).tolist() == [False, True, False, False, True, False]


def test_line_without_a_resonance_is_whole():
    x, l_values = coil_plot.broken([1, 2, 3], [1.0, 2.0, 3.0])
    assert not np.isnan(x).any()


def test_curves_of_unequal_length_fail():
    with pytest.raises(ValueError, match="one value for each frequency"):
        coil_plot.broken([1, 2, 3], [1.0, 2.0], [1.0, 2.0, 3.0])


# the command

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    touchstone, plot, spice = folder / "coil.s2p", folder / "coil.png", folder / "coil.spice"
    assert cli.main(["spiral", "sweep", *COIL_ARGUMENTS, *BAND, "--touchstone", str(touchstone),
                     "--plot", str(plot)]) == 0
    assert cli.main(["spiral", "model", *COIL_ARGUMENTS, "-o", str(spice)]) == 0
    return folder, touchstone, plot, spice


def test_command_writes_touchstone_and_plot(written):
    _, touchstone, plot, _ = written
    network = skrf.Network(str(touchstone))
    assert network.nports == 2 and len(network.f) == 60
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_prints_the_table_and_resonances(capsys):
    assert cli.main(["spiral", "sweep", *COIL_ARGUMENTS, "--start", "0.85e9", "--stop", "0.9e9",
                     "--points", "2"]) == 0
    out = capsys.readouterr().out
    assert "coil_n8_w6_s2_r136p935" in out
    assert re.search(r"0\.8500 \|\s+20\.014\s+3\.465 .*\|\s+21\.067\s+3\.241 ", out)
    assert re.search(r"lowest\s+2\.515 GHz \(single-ended\)", out)


@pytest.mark.parametrize("arguments, message", [
    (["--start", "3e9", "--stop", "3e9"], "must lie below stop"),
    (["--points", "1"], "points = 1"),
    (["--start", "0"], "start = 0"),
    (["--stop", "nan"], "stop = nan"),
    (["--name", "two words"], "subcircuit name"),
])
def test_command_refuses_past_a_limit(arguments, message, capsys):
    assert cli.main(["spiral", "sweep", *arguments]) == 2
    error = capsys.readouterr().err
    assert message in error and "Traceback" not in error


def test_touchstone_needs_its_extension(tmp_path, capsys):
    assert cli.main(["spiral", "sweep", "--touchstone", str(tmp_path / "coil.txt")]) == 2
    assert "must end in .s2p" in capsys.readouterr().err


def test_outputs_under_a_file_fail(tmp_path, capsys):
    (tmp_path / "plain").write_text("")
    assert cli.main(["spiral", "sweep", "--touchstone", str(tmp_path / "plain/coil.s2p")]) == 2
    assert f"{tmp_path / 'plain'} is a file, not a folder" in capsys.readouterr().err
    assert cli.main(["spiral", "sweep", "--plot", str(tmp_path / "plain/coil.png")]) == 2
    assert f"{tmp_path / 'plain'} is a file, not a folder" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{not json", '{"n": 10}', ""])
def test_garbled_geometry_fails(tmp_path, text, capsys):
    geometry = tmp_path / "measured.json"
    geometry.write_text(text)
    with pytest.raises(SystemExit) as caught:
        raise SystemExit(cli.main(["spiral", "sweep", "--geometry", str(geometry),
                                   "--touchstone", str(tmp_path / "coil.s2p")]))
    assert caught.value.code not in (0, None)
    assert "measure" in f"{caught.value.code} {capsys.readouterr().err}"
    assert not (tmp_path / "coil.s2p").exists()


def test_missing_geometry_fails(tmp_path):
    with pytest.raises(SystemExit) as caught:
        raise SystemExit(cli.main(["spiral", "sweep", "--geometry", str(tmp_path / "none.json")]))
    assert "cannot read the measured geometry" in str(caught.value.code)


# Touchstone against ngspice

def _held(touchstone_z, spice_z):
    z_errors = sweep.z_errors(touchstone_z, spice_z, CHECKED)
    figures = {}
    for index, f in enumerate(CHECKED):
        for source, z in (("touchstone", touchstone_z[index]), ("spice", spice_z[index])):
            figures[source] = {
                "z_diff": z[0, 0] + z[1, 1] - z[0, 1] - z[1, 0],
                "z_se": 1 / np.linalg.inv(z)[0, 0],
            }
        w = 2 * np.pi * f
        reference = {name: value for port in ("diff", "se") for name, value in (
            (f"l_{port}", figures["touchstone"][f"z_{port}"].imag / w),
            (f"q_{port}", figures["touchstone"][f"z_{port}"].imag / figures["touchstone"][f"z_{port}"].real))}
        found = compare.errors(figures["spice"]["z_diff"], figures["spice"]["z_se"], reference, f)
        z_errors.update({f"{name} at {f / 1e9:g} GHz": value for name, value in found.items()})
    return compare.hold(z_errors, LIMIT_PCT)


@pytest.fixture(scope="module")
def checked(written):
    folder, touchstone, _, spice = written
    network = skrf.Network(str(touchstone))
    rows = [int(np.argmin(abs(network.f - f))) for f in CHECKED]
    assert np.allclose(network.f[rows], CHECKED, rtol=1e-9)
    spice_z = sweep.spice_z(spice, "coil_n8_w6_s2_r136p935", CHECKED, folder / "ac")
    return network.z[rows], spice_z


def test_touchstone_holds_against_ngspice(checked):
    name, worst = _held(*checked)
    print(f"worst: {name} off by {worst:.3g} %")
    assert worst < LIMIT_PCT


def test_doubled_ls_is_caught(written, coil, tmp_path):
    folder, touchstone, _, _ = written
    doubled = copy.copy(coil)
    doubled.ls = 2 * coil.ls
    spice = tmp_path / "doubled.spice"
    netlist.write_coil(spice, doubled, "test")
    network = skrf.Network(str(touchstone))
    rows = [int(np.argmin(abs(network.f - f))) for f in CHECKED]
    with pytest.raises(compare.ToleranceError, match="past the 1 % limit"):
        _held(network.z[rows], sweep.spice_z(spice, "coil_n8_w6_s2_r136p935", CHECKED, tmp_path / "ac"))


@pytest.mark.parametrize("row, column", [(0, 0), (0, 1), (1, 0), (1, 1)], ids=["z11", "z12", "z21", "z22"])
def test_every_z_entry_is_compared(coil, row, column):
    reference = np.array([np.linalg.inv(coil.y_matrix(f)) for f in CHECKED])
    simulated = reference.copy()
    simulated[:, row, column] *= 1.1
    found = sweep.z_errors(reference, simulated, CHECKED)
    entry = f"z{row + 1}{column + 1}"
    assert max(found.values()) == pytest.approx(10.0, rel=1e-9)
    assert sorted(name for name, value in found.items() if value > 0) == \
        sorted(f"{entry} at {f / 1e9:g} GHz" for f in CHECKED)
    assert len(found) == 4 * len(CHECKED)
    with pytest.raises(compare.ToleranceError, match=f"{entry} at"):
        compare.hold(found, LIMIT_PCT)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no model file"):
        sweep.spice_z(tmp_path / "none.spice", "coil", CHECKED, tmp_path / "ac")


def test_missing_ngspice_line_fails():
    text = "re11_0 = 1.0\nim11_0 = 2.0\nre21_0 = 1.0\nim21_0 = 2.0\n"
    with pytest.raises(ngspice.SimulationError, match="re12_0"):
        sweep.read_z(text, 1)


def test_z_of_the_wrong_shape_fails(checked):
    with pytest.raises(ValueError, match="do not fit"):
        sweep.z_errors(checked[0][:2], checked[1][:2], CHECKED)
