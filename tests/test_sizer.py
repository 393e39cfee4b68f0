import dataclasses
import math

import pytest

from nespi.spiral import layout, sizer
from nespi.spiral.layout import Params


@pytest.fixture(scope="module")
def found(stack):
    return sizer.size(24e-9, 0.85e9, 155000.0, stack)


# coil article

def test_article_case_is_recomputed(stack):
    case = sizer.article_case(stack)
    assert case["expected"] == 209.5
    assert case["gates"] == sizer.article_gates(case["d_out"])
    print("\n".join(sizer.article_report(case)))

    # the sizer's figure, listed in signoff/pending as nespi:check:article
    assert case["d_out"] == pytest.approx(200.13, abs=0.005)

    # formula 1 alone, across the flats, as in the architecture's feasibility note
    assert case["formula_flats"] == pytest.approx(202.6, abs=0.05)
    assert case["formula_corners"] == pytest.approx(209.4, abs=0.05)


class ListedMiss(AssertionError):
    """The article case still short of the article, which the strict xfail expects."""


@pytest.mark.xfail(strict=True, raises=ListedMiss, reason="listed compared case: the sizer gives 200.13 um across "
                   "the flats against the article's 209.5 um; formula 1 alone gives 202.58 um across the flats and "
                   "209.41 um across the corners, and the model adds the leads and underpass")
def test_article_case_gates(stack):
    case = sizer.article_case(stack)

    # within a point of the -4.47 % it is listed with
    error = 100 * case["error"] / case["expected"]
    assert error == pytest.approx(100 * (200.13 / 209.5 - 1), abs=1.0), f"now {error:+.2f} %"
    if not case["gates"]:
        raise ListedMiss(f"{case['d_out']:.2f} um against {case['expected']:g} um")


@pytest.mark.parametrize("d_out, gates", [(209.5, True), (209.99, True), (209.01, True),
                                          (210.01, False), (208.99, False)])
def test_article_tolerance(d_out, gates):
    assert sizer.article_gates(d_out) is gates


# the search

def test_best_q_first(found, stack):
    assert len(found) > 3
    qs = [coil.q for coil in found]
    assert qs == sorted(qs, reverse=True)
    best = found[0]
    assert best.l == pytest.approx(24e-9, rel=sizer.L_TOLERANCE)
    assert best.area <= 155000.0
    layout.check_params(best.params, stack)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_higher_q(stack, order):
    coils = [sizer.Coil(Params(n=8, w=9, r=171.82), 24e-9, q, 1.0) for q in (4.5, 3.1)]
    ordered = [coils[index] for index in order]
    assert sizer.best_of(ordered).q == 4.5


def test_every_coil_reaches_the_target(found):
    for coil in found:
        assert abs(coil.l / 24e-9 - 1) <= sizer.L_TOLERANCE


def test_single_ended_target(stack):
    coil = sizer.size(24e-9, 0.85e9, 155000.0, stack, port="se")[0]
    assert coil.l == pytest.approx(24e-9, rel=sizer.L_TOLERANCE)


def test_search_shield_moves_q_little(stack):
    params = Params(n=8, w=9, r=171.82)
    searched = sizer.evaluate(params, stack, 0.85e9, "diff")
    exact = sizer.evaluate(params, stack, 0.85e9, "diff", exact=True)
    assert searched.q == pytest.approx(exact.q, rel=1e-3)
    assert searched.l == pytest.approx(exact.l, rel=1e-3)


def test_low_frequency_radius_gives_the_series_inductance(stack):
    r = sizer.radius_for(10e-9, 5, 8.0, 2.0, stack, sizer.LOW_FREQUENCY)
    assert sizer._ls(5, 8.0, 2.0, r, stack) == pytest.approx(10e-9, rel=1e-3)


# impossible targets

@pytest.mark.parametrize("target, words", [
    (0.0, "target L = 0.0 must be a positive number"),
    (-5e-9, "target L = -5e-09 must be a positive number"),
    (math.nan, "target L = nan must be a positive number"),
    ("24n", "target L = '24n' must be a positive number"),
    (500e-9, "out of reach inside an area bound of 155000 um2: the largest series L there is"),
])
def test_impossible_target(stack, target, words):
    with pytest.raises(sizer.SizeError, match=words.replace("(", r"\(")):
        sizer.size(target, 0.85e9, 155000.0, stack)


def test_just_past_the_largest_target(stack):
    with pytest.raises(sizer.SizeError, match="out of reach inside an area bound of 40000 um2"):
        sizer.size(24e-9, 0.85e9, 40000.0, stack)


@pytest.mark.parametrize("changes, words", [
    ({"area_bound": 250000.0}, "above the largest cell of 200000 um2"),
    ({"area_bound": -1.0}, "area bound = -1.0 must be a positive number"),
    ({"frequency": 20e9}, "outside the model's range"),
    ({"port": "both"}, "port = 'both' must be diff or se"),
])
def test_bad_inputs(stack, changes, words):
    arguments = dict(target=24e-9, frequency=0.85e9, area_bound=155000.0, stack=stack)
    arguments.update(changes)
    with pytest.raises(ValueError, match=words):
        sizer.size(**arguments)


def test_undrawable_coil_is_skipped(stack):
    assert not sizer.drawable(Params(n=15, w=10, r=190), stack)
    assert sizer.drawable(dataclasses.replace(Params(), n=8, w=10, r=190), stack)
