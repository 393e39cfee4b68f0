import math

import numpy as np
import pytest

from nespi.spiral import ladder, ngspice
from nespi.spiral.layout import Params
from nespi.spiral.model import F_MODEL, Geometry, PiModel


@pytest.fixture(scope="module")
def found(model):
    return ladder.compare(model)


def test_figures_from_y_match_the_pi_model(model):
    figures = model.figures(F_MODEL)
    ours = ladder.figures_from_y(model.y_matrix(F_MODEL), F_MODEL)
    for name in ladder.FIGURES:
        assert ours[name] == pytest.approx(figures[name], rel=1e-9, abs=0)


@pytest.mark.parametrize("f", [F_MODEL, 5e9])
def test_one_section_is_the_pi_model(stack, f):
    # With equal port elements the two end shares of one section are the pi model's own.
    symmetric = PiModel(Geometry.from_params(Params(), stack), stack)
    symmetric.cox2 = symmetric.cox1
    symmetric.rsub2 = symmetric.rsub1
    symmetric.csub2 = symmetric.csub1
    np.testing.assert_allclose(ladder.ladder_y(symmetric, f, sections=1), symmetric.y_matrix(f), rtol=1e-9)


def test_ladder_converges(model, found):
    finer = ladder.compare(model, sections=128)
    for name in ladder.FIGURES + ladder.RESONANCES:
        assert finer["ladder"][name] == pytest.approx(found["ladder"][name], rel=0.005)


def test_ngspice_agrees_with_the_ladder(model, found, tmp_path):
    (tmp_path / "ladder.spice").write_text(ladder.spice(model, sections=64, f=F_MODEL))
    z_diff, z_se = ngspice.ac([".include ladder.spice"], tmp_path, F_MODEL)
    w = 2 * math.pi * F_MODEL
    simulated = {
        "l_diff": z_diff.imag / w, "q_diff": z_diff.imag / z_diff.real,
        "l_se": z_se.imag / w, "q_se": z_se.imag / z_se.real,
    }
    for name in ladder.FIGURES:
        assert simulated[name] == pytest.approx(found["ladder"][name], rel=0.01)


def test_pi_resonance_by_hand(model, found):
    # Cp in parallel with the two Cox in series through the shield, its loss left out
    c_eff = model.cp + model.cox1 * model.cox2 / (model.cox1 + model.cox2)
    hand = 1 / (2 * math.pi * math.sqrt(model.ls * c_eff))
    assert found["pi"]["srf_diff"] == pytest.approx(hand, rel=0.10)


def test_ladder_resonates_above_the_pi_model(found):
    assert found["ladder"]["srf_diff"] > found["pi"]["srf_diff"]
    assert found["ladder"]["srf_se"] > found["pi"]["srf_se"]


def test_no_resonance_is_refused():
    def coil(f):
        series = 1 / (1 + 2j * math.pi * f * 1e-9)
        return np.array([[series + 1e-3, -series], [-series, series + 1e-3]])

    with pytest.raises(ValueError, match="does not cross zero"):
        ladder.self_resonance(coil)


class ListedMiss(AssertionError):
    """The listed miss still missing, which the strict xfail expects."""


# first cut, pi model against the ladder in percent, when listed
LISTED = {"l_diff": 9.7, "q_diff": -10.7, "l_se": 9.5, "q_se": -9.9}


@pytest.mark.xfail(strict=True, raises=ListedMiss, reason="listed miss nespi:stretch:ladder: at 0.85 GHz the pi "
                   "model is 9.7 % high on L and 10.7 % low on Q differentially (9.5 % and 9.9 % single-ended) "
                   "against the 64-section ladder")
def test_pi_model_matches_the_ladder(found):
    errors = {name: 100 * (found["pi"][name] / found["ladder"][name] - 1) for name in ladder.FIGURES}
    for name, listed in LISTED.items():
        assert errors[name] == pytest.approx(listed, abs=1.0), \
            f"{name}: listed at {listed:+.1f} %, now {errors[name]:+.2f} %"
    if max(abs(error) for error in errors.values()) > 3.0:
        raise ListedMiss(", ".join(f"{name} {error:+.2f} %" for name, error in errors.items()))


@pytest.mark.parametrize("arguments, name", [
    ({"sections": 0}, "sections"),
    ({"sections": 2.5}, "sections"),
    ({"f": -1e9}, "f"),
    ({"f": 0.0}, "f"),
    ({"f": math.nan}, "f"),
    ({"temp": math.nan}, "temp"),
    ({"temp": 150.0}, "temp"),
    ({"f": 20e9}, "f"),
])
def test_refused_inputs(model, arguments, name):
    with pytest.raises(ValueError, match=rf"^{name} = "):
        ladder.compare(model, **arguments)


def test_bench_runs_only_under_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="ladder: SIGNOFF_DIR is not set"):
        ladder.main([])
