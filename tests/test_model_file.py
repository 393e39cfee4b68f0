import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nespi import cli
from nespi.spiral import compare, netlist, ngspice
from nespi.spiral.layout import Params
from nespi.spiral.model import F_MODEL, Geometry, PiModel

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE_DECK = ROOT / "examples/coil_lq.sp"
EXAMPLE_NAME = "coil_n8_w6_s2_r136p935"
EXAMPLE_MODEL = ROOT / f"examples/{EXAMPLE_NAME}.spice"
# the 20 nH coil that nespi spiral size --l 20e-9 --freq 0.85e9 --area 100000 puts first
EXAMPLE_COIL = Params(n=8, w=6.0, s=2.0, r=136.935)
EXAMPLE_COMMAND = ["spiral", "model", "--n", "8", "--w", "6", "--s", "2", "--r", "136.935", "-o"]
LIMIT_PCT = 1.0


def _elements(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}$", text, re.M | re.S).group(0)
    return {line.split()[0]: line.split()[1:] for line in body.splitlines()[1:-1] if not line.startswith("*")}


@pytest.fixture(scope="module")
def example_model(stack):
    return PiModel(Geometry.from_params(EXAMPLE_COIL, stack), stack)


# the subcircuit

def test_holds_the_inductor_and_the_extraction(model):
    whole = _elements(netlist.coil_subckt(model, "test"), "coil_n8_w10_s2_r190")
    inductor = _elements(netlist.model_subckt(model, "test"), "inductor")
    extracted = _elements(netlist.extracted(model, "test"), "nespi_spiral")
    assert set(whole) == set(inductor) | set(extracted) - {"xL1"}
    for name, fields in inductor.items():
        assert whole[name] == fields
    assert whole["Cox1"] == ["P1", "S1", f"{model.cox1:.6g}"]
    assert whole["Cox2"] == ["P2", "S2", f"{model.cox2:.6g}"]
    assert whole["Cp"] == ["P1", "P2", f"{model.cp:.6g}"]


def test_ports_and_name(model):
    text = netlist.coil_subckt(model, "test")
    assert ".subckt coil_n8_w10_s2_r190 P1 P2 VSS\n" in text
    assert text.endswith(".ends coil_n8_w10_s2_r190\n")
    assert ".subckt named P1 P2 VSS\n" in netlist.coil_subckt(model, "test", "named")


def test_names_follow_the_coil(stack):
    assert netlist.coil_name(Geometry.from_params(Params(), stack)) == "coil_n10_w6_s2_r140"
    assert netlist.coil_name(Geometry.from_params(EXAMPLE_COIL, stack)) == EXAMPLE_NAME
    bare = Params(n=8, w=6.0, s=2.0, r=136.935, shield=False)
    assert netlist.coil_name(Geometry.from_params(bare, stack)) == f"{EXAMPLE_NAME}_noshield"


@pytest.mark.parametrize("name", ["", "1coil", "coil one", "coil.one", "c" * 65, None, 7])
def test_bad_name_is_refused(name):
    with pytest.raises(ValueError, match="subcircuit name"):
        netlist.check_name(name)


def test_longest_name_is_taken():
    assert netlist.check_name("c" * 64) == "c" * 64


# the command

def test_command_writes_the_file(tmp_path, capsys):
    path = tmp_path / "deep/coil.spice"
    assert cli.main(["spiral", "model", "-o", str(path)]) == 0
    assert "subcircuit coil_n10_w6_s2_r140 on P1, P2 and VSS" in capsys.readouterr().out
    assert ".subckt coil_n10_w6_s2_r140 P1 P2 VSS" in path.read_text()


def test_command_takes_a_name(tmp_path):
    path = tmp_path / "coil.spice"
    assert cli.main(["spiral", "model", "-o", str(path), "--name", "lmatch"]) == 0
    assert ".subckt lmatch P1 P2 VSS" in path.read_text()


def test_command_refuses_a_bad_name(tmp_path, capsys):
    assert cli.main(["spiral", "model", "-o", str(tmp_path / "coil.spice"), "--name", "9lives"]) == 2
    assert "subcircuit name '9lives'" in capsys.readouterr().err
    assert not (tmp_path / "coil.spice").exists()


def test_output_under_a_file_fails(tmp_path, capsys):
    (tmp_path / "plain").write_text("")
    assert cli.main(["spiral", "model", "-o", str(tmp_path / "plain/coil.spice")]) == 2
    assert f"{tmp_path / 'plain'} is a file, not a folder" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{not json", '{"n": 10}'])
def test_garbled_geometry_fails(tmp_path, text, capsys):
    geometry = tmp_path / "measured.json"
    geometry.write_text(text)
    with pytest.raises(SystemExit) as caught:
        status = cli.main(["spiral", "model", "--geometry", str(geometry), "-o", str(tmp_path / "c.spice")])
        raise SystemExit(status)
    assert caught.value.code not in (0, None)
    assert "measure" in f"{caught.value.code} {capsys.readouterr().err}"
    assert not (tmp_path / "c.spice").exists()


# the example deck

def test_example_model_is_what_the_command_writes(tmp_path):
    assert " ".join(EXAMPLE_COMMAND) in EXAMPLE_DECK.read_text()
    written = tmp_path / EXAMPLE_MODEL.name
    assert cli.main(EXAMPLE_COMMAND + [str(written)]) == 0
    assert written.read_text() == EXAMPLE_MODEL.read_text()


def test_example_deck_names_the_kit_library():
    lines = [line.split() for line in EXAMPLE_DECK.read_text().splitlines() if line.startswith(".lib")]
    assert lines == [[".lib", str(ngspice.kit_library()), "tt"]]


def test_example_deck_matches_the_model(tmp_path, example_model):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", str(EXAMPLE_DECK)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    found = ngspice.read_values(done.stdout, ["l_diff_nh", "q_diff", "l_se_nh", "q_se"])
    figures = example_model.figures(F_MODEL, 27.0)
    errors = {
        "l_diff": 100 * abs(found["l_diff_nh"] * 1e-9 / figures["l_diff"] - 1),
        "q_diff": 100 * abs(found["q_diff"] / figures["q_diff"] - 1),
        "l_se": 100 * abs(found["l_se_nh"] * 1e-9 / figures["l_se"] - 1),
        "q_se": 100 * abs(found["q_se"] / figures["q_se"] - 1),
    }
    name, worst = compare.hold(errors, LIMIT_PCT)
    print(f"worst: {name} off by {worst:.3g} %")
    assert 19.9 < found["l_diff_nh"] < 20.1
