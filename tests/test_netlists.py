import subprocess
from pathlib import Path

import pytest

from nespi.cells.mirror import DEFAULTS
from nespi.cells.params import PairParams, mirror_ports, pair_ports

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"

CELLS = {
    # ports, units, dummies, model, w, l, body
    "nespi_nmirror": (mirror_ports(DEFAULTS["nespi_nmirror"]), 8, 2, "sky130_fd_pr__nfet_01v8", "2", "4", "VSS"),
    "nespi_pmirror": (mirror_ports(DEFAULTS["nespi_pmirror"]), 8, 2, "sky130_fd_pr__pfet_01v8", "2", "4", "VDD"),
    "nespi_ccpair": (pair_ports(PairParams()), 12, 4, "sky130_fd_pr__nfet_01v8", "2.5", "2.5", "VSS"),
}


def _hdl21(*arguments):
    assert HDL21_PYTHON.is_file(), f"{HDL21_PYTHON} is missing, so the Hdl21 netlists cannot be written"
    return [str(HDL21_PYTHON), *map(str, arguments)]


def _statements(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")

    # The three writers start together, because each spends a second importing Hdl21.
    runs = {name: subprocess.Popen(_hdl21("-m", "nespi.netlists", name, "-o", folder / f"{name}.spice"),
                                   cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for name in CELLS}
    for name, run in runs.items():
        _, stderr = run.communicate(timeout=120)
        assert run.returncode == 0, f"{name}: {stderr}"
    return {name: _statements((folder / f"{name}.spice").read_text()) for name in CELLS}


def _instances(statements):
    return [tokens for tokens in statements if tokens[0].lower().startswith("x")]


def _parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


@pytest.mark.parametrize("name", CELLS)
def test_subckt_ports(netlists, name):
    heads = [tokens for tokens in netlists[name] if tokens[0].upper() == ".SUBCKT"]
    assert [tokens[1:] for tokens in heads] == [[name, *CELLS[name][0]]]


@pytest.mark.parametrize("name", CELLS)
def test_one_instance_per_unit(netlists, name):
    assert len(_instances(netlists[name])) == CELLS[name][1]


@pytest.mark.parametrize("name", CELLS)
def test_kit_device_and_size(netlists, name):
    _, _, _, model, w, l, _ = CELLS[name]
    for tokens in _instances(netlists[name]):
        parameters = _parameters(tokens)
        assert tokens[5] == model, tokens[0]
        assert (parameters["w"], parameters["l"]) == (f"'{w}'", f"'{l}'"), tokens[0]


@pytest.mark.parametrize("name", CELLS)
def test_flat_and_single(netlists, name):
    for tokens in _instances(netlists[name]):
        assert not any(token.startswith("nespi_") for token in tokens), tokens[0]
        assert _parameters(tokens).get("m", "'1'") == "'1'", tokens[0]


@pytest.mark.parametrize("name", CELLS)
def test_dummies_on_body(netlists, name):
    _, _, count, _, _, _, body = CELLS[name]
    dummies = [tokens for tokens in _instances(netlists[name]) if tokens[2] == body]
    assert len(dummies) == count
    for tokens in dummies:
        assert tokens[1:5] == [body] * 4, tokens[0]


def test_refusal_reaches_hdl21():
    code = ("from nespi.cells.params import MirrorParams\n"
            "from nespi.netlists import mos\n"
            "mos.mirror(MirrorParams(device='nokit'))\n")
    run = subprocess.run(_hdl21("-c", code), cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "nokit" in run.stderr
