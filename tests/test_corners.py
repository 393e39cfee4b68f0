import pytest

from nespi import corners
from nespi.spiral import compare


@pytest.mark.parametrize("res, cap, expected", [
    ("typ", "typ", ("nom", "nom")),
    ("high", "low", ("high", "low")),
    ("low", "high", ("low", "high")),
])
def test_signoff_names(res, cap, expected):
    found = corners.from_environment({"SIGNOFF_RES": res, "SIGNOFF_CAP": cap})
    assert (found.res, found.cap) == expected


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_RES": "nokit", "SIGNOFF_CAP": "typ"}, "resistor corner 'nokit'"),
    ({"SIGNOFF_RES": "typ", "SIGNOFF_CAP": "nokit"}, "MiM corner 'nokit'"),
    ({"SIGNOFF_RES": "nom", "SIGNOFF_CAP": "typ"}, "resistor corner 'nom'"),
    ({"SIGNOFF_RES": "", "SIGNOFF_CAP": "typ"}, "resistor corner ''"),
    ({"SIGNOFF_CAP": "typ"}, "resistor corner None"),
    ({"SIGNOFF_RES": "typ"}, "MiM corner None"),
])
def test_unknown_names_fail(environment, message):
    with pytest.raises(ValueError, match=message):
        corners.from_environment(environment)


def test_bench_refuses_an_unknown_corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_RES", "nokit"), ("SIGNOFF_CAP", "typ")):
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit, match="resistor corner 'nokit'"):
        compare.main([])
