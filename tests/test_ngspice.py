import math

import pytest

from nespi.spiral import ngspice
from nespi.spiral.model import F_MODEL


def test_series_resistance_follows_temperature(model, tmp_path):
    # DR-3: the kit's met5 and met4 devices carry the temperature into the coil
    cold = ngspice.series_resistance(model, 27.0, folder=tmp_path / "t27")
    hot = ngspice.series_resistance(model, 85.0, folder=tmp_path / "t85")
    assert cold == pytest.approx(model.rs(F_MODEL, 27.0), rel=1e-4)
    assert hot / cold == pytest.approx(1.20, abs=0.02)


@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_ac_matches_the_model(model, tmp_path, temp):
    z_diff, z_se = ngspice.impedance(model, temp, folder=tmp_path)
    figures = model.figures(F_MODEL, temp)
    w = 2 * math.pi * F_MODEL
    assert z_diff.imag / w == pytest.approx(figures["l_diff"], rel=0.01)
    assert z_diff.imag / z_diff.real == pytest.approx(figures["q_diff"], rel=0.01)
    assert z_se.imag / w == pytest.approx(figures["l_se"], rel=0.01)
    assert z_se.imag / z_se.real == pytest.approx(figures["q_se"], rel=0.01)


def test_read_values_refuses_missing_and_repeated_lines():
    assert ngspice.read_values("real(zd) = 3.2e+01\n", ["real(zd)"]) == {"real(zd)": 32.0}
    with pytest.raises(ngspice.SimulationError, match="0 lines for imag"):
        ngspice.read_values("real(zd) = 3.2e+01\n", ["imag(zd)"])
    with pytest.raises(ngspice.SimulationError, match="2 lines"):
        ngspice.read_values("real(zd) = 1\nreal(zd) = 2\n", ["real(zd)"])
    with pytest.raises(ngspice.SimulationError, match="0 lines"):
        ngspice.read_values("real(zd) = nan\n", ["real(zd)"])


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run("* broken\nx1 a b nosuchcell\n.end\n", tmp_path)
