import copy
import json
from pathlib import Path

import pytest

from nespi.spiral import layout
from nespi.spiral.check import DIAGONAL, DIAGONAL_TOLERANCE, ORTHOGONAL, check, main
from nespi.spiral.layout import Params
from nespi.spiral.measure import measure

CASES = Path(__file__).parent / "cases" / "measure"
W, S, R, STRIP, SLOT = 10.0, 2.0, 190.0, 1.5, 0.5


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("check") / "nespi_spiral.gds"
    record = layout.write(path, Params(n=8, w=W, s=S, r=R, strip=STRIP, slot=SLOT))
    return path, measure(path), record


@pytest.fixture(scope="module")
def spiral(built):
    return built[1], built[2]


# the top-level figures that measure copies from the rays
SUMMARY = {"rays.up.n": "n", "rays.up.outer": "r", "rays.left.outer": "r_left", "rays.right.outer": "r_right"}


def _nudged(measured, changes):
    result = copy.deepcopy(measured)
    changes = {**changes, **{SUMMARY[key]: value for key, value in changes.items() if key in SUMMARY}}
    for key, value in changes.items():
        *path, last = key.split(".")
        entry = result
        for part in path:
            entry = entry[int(part)] if isinstance(entry, list) else entry[part]
        if isinstance(entry, list):
            entry[int(last)] = value
        else:
            entry[last] = value
    return result


def test_drawn_spiral_passes(spiral):
    measured, record = spiral
    assert set(measured["rays"]) == set(ORTHOGONAL + DIAGONAL)
    assert check(measured, record) == []


# Each case moves one figure just inside and just past its tolerance.
EDGES = [
    ("rays.up.widths.3", W, 0.001, "w:"),
    ("rays.left.widths.0", W, -0.001, "w:"),
    ("rays.right.spacings.2", S, 0.001, "s:"),
    ("rays.up_left.widths.5", W, -DIAGONAL_TOLERANCE, "w at 45 degrees:"),
    ("rays.down_right.spacings.0", S, DIAGONAL_TOLERANCE, "s at 45 degrees:"),
    ("rays.left.outer", R, 0.01, "r:"),
    ("rays.up.outer", R, -0.01, "r:"),
    ("shield.strip_max", STRIP, 0.001, "shield strip:"),
    ("shield.slot_min", SLOT, -0.001, "shield slot:"),
]


@pytest.mark.parametrize("key, target, tolerance, figure", EDGES, ids=[edge[0] for edge in EDGES])
def test_tolerance_edges(spiral, key, target, tolerance, figure):
    measured, record = spiral
    sign = 1 if tolerance > 0 else -1
    inside = target + tolerance - sign * 0.0001
    past = target + tolerance + sign * 0.0001
    assert check(_nudged(measured, {key: inside}), record) == []
    failures = check(_nudged(measured, {key: past}), record)
    assert len(failures) == 1 and failures[0].startswith(figure), failures
    assert f"recorded {target:g} um" in failures[0]


def test_turn_count_names_the_ray(spiral):
    measured, record = spiral
    assert check(_nudged(measured, {"rays.up.n": 7}), record) == [
        "n: measured 7 turns on the top ray, recorded 8"]
    assert check(_nudged(measured, {"rays.down_left.n": 9}), record) == [
        "n: measured 9 turns on the lower-left ray, recorded 8"]


# The worst value must be reported whichever order the values come in.
WORST = [
    ({"rays.up.widths.0": W + 0.0005, "rays.up.widths.1": W + 0.002}, "10.002 um"),
    ({"rays.left.widths.4": W + 0.002, "rays.right.widths.4": W - 0.003}, "9.997 um"),
    ({"rays.up.spacings.1": S - 0.004, "rays.up.spacings.2": S + 0.0015}, "1.996 um"),
    ({"rays.up.outer": R + 0.02, "rays.right.outer": R - 0.03}, "189.97 um"),
    ({"shield.strip_min": STRIP - 0.0015, "shield.strip_max": STRIP + 0.003}, "1.503 um"),
    ({"shield.slot_min": SLOT - 0.005, "shield.slot_max": SLOT + 0.002}, "0.495 um"),
]


def _swapped(changes):
    (first, a), (second, b) = changes.items()
    return {first: b, second: a}


@pytest.mark.parametrize("changes, worst", WORST, ids=[next(iter(c)) for c, _ in WORST])
def test_worst_in_either_order(spiral, changes, worst):
    measured, record = spiral
    for order in (changes, _swapped(changes)):
        failures = check(_nudged(measured, order), record)
        assert len(failures) == 1 and f"measured {worst}" in failures[0], failures


SHIELD_FAULTS = [
    ({"shield.present": False, "shield.strips": 0}, "shield: measured no poly strips"),
    ({"shield.orientation.top": "horizontal"}, "shield: top quadrant strips measured horizontal"),
    ({"shield.frame.closed_loop": True}, "shield frame: measured a closed loop"),
    ({"ports.VSS.shield": False}, "VSS: measured on net"),
    ({"ports.P1.net": None}, "P1: label at"),
    ({"ports.P2": None}, "P2: no label measured"),
    ({"nets.distinct": False}, "nets: the spiral and the shield"),
    ({"nets.strips_off_vss": 4}, "shield: measured 4 poly strips off the VSS net"),
]


@pytest.mark.parametrize("changes, message", SHIELD_FAULTS, ids=[m.split(":")[0] for _, m in SHIELD_FAULTS])
def test_shield_and_net_faults(spiral, changes, message):
    measured, record = spiral
    failures = check(_nudged(measured, changes), record)
    assert any(failure.startswith(message) for failure in failures), failures


def test_incomplete_inputs_fail(spiral):
    measured, record = spiral
    assert check({}, record)
    assert check(measured, [])
    without_w = {key: value for key, value in record.items() if key != "w"}
    assert "recorded: no 'w' entry" in check(measured, without_w)
    assert check(_nudged(measured, {"rays.up.widths": "10"}), record) == [
        "measured: 'rays.up.widths' is not a list of numbers"]


def _json_files(tmp_path, measured, record):
    good, inputs = tmp_path / "measured.json", tmp_path / "inputs.json"
    good.write_text(json.dumps(measured))
    inputs.write_text(json.dumps(record))
    return good, inputs


def test_main_exit_status(built, tmp_path, capsys):
    gds, measured, record = built
    good, inputs = _json_files(tmp_path, measured, record)
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(_nudged(measured, {"rays.up.n": 7})))

    assert main([str(good), str(inputs), str(gds)]) == 0
    assert "pass" in capsys.readouterr().out
    assert main([str(wrong), str(inputs), str(gds)]) == 1
    assert "n: measured 7 turns on the top ray, recorded 8" in capsys.readouterr().out


@pytest.mark.parametrize("which", ["measured", "inputs"])
@pytest.mark.parametrize("bad", ["missing.json", "garbled.json"])
def test_unreadable_inputs_never_pass(built, tmp_path, capsys, which, bad):
    gds, measured, record = built
    if bad == "garbled.json":
        assert (CASES / bad).is_file(), f"test input {CASES / bad} is missing"
    good = dict(zip(("measured", "inputs"), _json_files(tmp_path, measured, record)))
    good[which] = CASES / bad

    assert main([str(good["measured"]), str(good["inputs"]), str(gds)]) == 2
    captured = capsys.readouterr()
    assert bad in captured.err and "pass" not in captured.out


def test_main_needs_the_gds(built, tmp_path, capsys):
    gds, measured, record = built
    good, inputs = _json_files(tmp_path, measured, record)
    assert main([str(good), str(inputs), str(tmp_path / "none.gds")]) == 1
    assert "no such GDS file" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        main([str(good), str(inputs)])


# Shield as drawn: strip counts, each quadrant and the covered extent.
def test_strip_counts_are_held(spiral):
    measured, record = spiral
    assert record["shield"]["strips"] == measured["shield"]["strips"] == 768
    assert check(_nudged(measured, {"shield.strips": 767}), record) == [
        "shield: measured 767 poly strips, recorded 768"]
    assert check(_nudged(measured, {"shield.quadrant_strips.top": 191}), record) == [
        "shield: measured 191 strips in the top quadrant, recorded 192"]
    assert check(_nudged(measured, {"shield.quadrant_strips": {}}), record) == [
        f"shield: no strip count for the {quadrant} quadrant" for quadrant in ("left", "right", "top", "bottom")]


def test_extent_tolerance(spiral):
    measured, record = spiral
    target = record["shield"]["extent_um2"]
    tolerance = 0.001 * measured["shield"]["extent_edge_um"]
    assert tolerance == pytest.approx(4.6484)
    inside = check(_nudged(measured, {"shield.extent_um2": target - tolerance + 0.001}), record)
    past = check(_nudged(measured, {"shield.extent_um2": target - tolerance - 0.001}), record)
    assert inside == []
    assert len(past) == 1 and past[0].startswith("shield extent: measured"), past
    above = check(_nudged(measured, {"shield.extent_um2": target + tolerance + 0.001}), record)
    assert len(above) == 1 and above[0].startswith("shield extent: measured"), above


# Missing, empty, garbled and short fields each fail with the field's name.
FIELDS = [
    ({"rays.up.widths": []}, "measured: 'rays.up.widths' holds 0 values, recorded n = 8 needs 8"),
    ({"rays.left.spacings": [S] * 6}, "measured: 'rays.left.spacings' holds 6 values, recorded n = 8 needs 7"),
    ({"rays.right.widths": [W] * 9}, "measured: 'rays.right.widths' holds 9 values, recorded n = 8 needs 8"),
    ({"rays.up.widths.2": float("nan")}, "measured: 'rays.up.widths' is not a list of numbers"),
    ({"rays.up.widths.0": float("nan")}, "measured: 'rays.up.widths' is not a list of numbers"),
    ({"rays.up.widths.7": "10"}, "measured: 'rays.up.widths' is not a list of numbers"),
    ({"rays.up.n": None}, "measured: 'rays.up.n' is None, not a number"),
    ({"shield.extent_um2": "many"}, "measured: 'shield.extent_um2' is 'many', not a number"),
    ({"shield.strip_min": float("nan")}, "shield strip: nothing measured, recorded 1.5 um"),
]


@pytest.mark.parametrize("changes, message", FIELDS, ids=[m for _, m in FIELDS])
def test_bad_fields_fail(spiral, changes, message):
    measured, record = spiral
    assert message in check(_nudged(measured, changes), record)


def test_no_values_is_never_a_pass(spiral):
    measured, record = spiral
    emptied = {f"rays.{name}.widths": [] for name in ORTHOGONAL}
    failures = check(_nudged(measured, emptied), record)
    assert "w: no values measured on any ray, recorded 10 um" in failures
    without = copy.deepcopy(measured)
    del without["shield"]["extent_um2"]
    assert "measured: no 'shield.extent_um2' entry" in check(without, record)
