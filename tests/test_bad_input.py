import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nespi import cli, configs
from nespi.cells import centroid, variants
from nespi.cells.mim_array_params import MimParams
from nespi.cells.params import PairParams
from nespi.cells.xres_params import Params as XresParams
from nespi.spiral import ladder, sizer
from nespi.spiral.model import check_frequency

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"
SPIRAL_GDS = ROOT / "build/gds/nespi_spiral.gds"


def _run(python, *arguments, env=None):
    assert Path(python).is_file(), f"{python} is missing"
    return subprocess.run([str(python), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT), **(env or {})))


def _message(code, stderr):
    """The one line of a clean refusal: non-zero exit, no traceback, argparse's usage lines aside."""
    assert code not in (0, None), "the bad input was taken"
    assert "Traceback" not in stderr, stderr
    lines = [line for line in stderr.splitlines() if line.strip() and not line.startswith(("usage:", " "))]
    assert len(lines) == 1, stderr
    return lines[0]


def _refused(result, *words):
    line = _message(result.returncode, result.stderr)
    for word in words:
        assert word in line, line
    return line


def _nespi(capsys, *arguments):
    code = cli.main(list(map(str, arguments)))
    return _message(code, capsys.readouterr().err)


@pytest.fixture
def blocker(tmp_path):
    """A regular file that an output path runs through. Root writes into
    read-only folders, so this is the unwritable case that holds for every user."""
    path = tmp_path / "afile"
    path.write_text("not a folder\n")
    return path


# kit and output of the generators' entry points

GENERATORS = [
    (sys.executable, "nespi.cells", "nespi_ccpair"),
    (sys.executable, "nespi.cells.mim_array", None),
    (sys.executable, "nespi.cells.bias", None),
    (HDL21_PYTHON, "nespi.netlists", "nespi_ccpair"),
    (HDL21_PYTHON, "nespi.netlists.mim_array", None),
]
GENERATOR_IDS = ["cells", "cells.mim_array", "cells.bias", "netlists", "netlists.mim_array"]


def _generator(python, module, cell, output, env=None):
    return _run(python, "-m", module, *([cell] if cell else []), "-o", output, env=env)


@pytest.mark.parametrize("python, module, cell", GENERATORS, ids=GENERATOR_IDS)
def test_generator_without_the_kit(tmp_path, python, module, cell):
    result = _generator(python, module, cell, tmp_path / "out", env={"PDK": "nokit"})
    _refused(result, module.removeprefix("python -m "), "nokit")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("python, module, cell", GENERATORS, ids=GENERATOR_IDS)
def test_generator_on_an_empty_pdk_root(tmp_path, python, module, cell):
    (tmp_path / "empty").mkdir()
    result = _generator(python, module, cell, tmp_path / "out", env={"PDK_ROOT": str(tmp_path / "empty")})
    _refused(result, str(tmp_path / "empty"), "cannot read the kit")


@pytest.mark.parametrize("python, module, cell", GENERATORS, ids=GENERATOR_IDS)
def test_generator_output_under_a_file(blocker, python, module, cell):
    _refused(_generator(python, module, cell, blocker / "out.gds"), f"{blocker} is a file, not a folder")


# variants that a generator or the size bounds refuse

def _cases(tmp_path, generator, params, name="v_bad"):
    path = tmp_path / "cases.toml"
    path.write_text(f'[[variant]]\nname = "{name}"\ngenerator = "{generator}"\nparams = {params}\n')
    return path


@pytest.mark.parametrize("generator, params, message", [
    ("ccpair", "{w = nan}", "w = nan must be a positive, finite number"),
    ("ccpair", "{w = 0.0}", "w = 0.0 must be a positive, finite number"),
    ("ccpair", "{w = 2.001}", "w = 2.001 um is off the 5 nm grid"),
    ("ccpair", "{w = 1e7}", "w = 10000000.0 um is over the variants' bound of 1000 um"),
    ("ccpair", "{w = 1000.005}", "w = 1000.005 um is over the variants' bound of 1000 um"),
    ("ccpair", "{units = 3}", "units = 3 per side must be even"),
    ("mirror", "{ratio = [inf]}", "ratio of OUT1 = inf must be a positive, finite number"),
    ("ccpair", "{units = 20000}", "ccpair would draw 40004 devices, over the variants' bound of 2000"),
    ("xres_array", "{units = 1999}", "xres_array would draw 2001 devices, over the variants' bound of 2000"),
    ("mim_array", "{unit = 2.0, rows = 50, columns = 50, units = 2500}", "mim_array would draw 2704 devices"),
], ids=["w_nan", "w_0", "w_off_grid", "w_1e7", "w_past_bound", "units_odd", "ratio_inf", "units_20000",
        "devices_past_bound", "mim_devices"])
def test_refused_variant(tmp_path, generator, params, message):
    with pytest.raises(SystemExit, match=re.escape(f"variant v_bad: {message}")):
        variants.read(_cases(tmp_path, generator, params))


@pytest.mark.parametrize("generator, params", [
    ("ccpair", PairParams(w=1000.0, l=2.0, units=2, pattern="abba")),
    ("xres_array", XresParams(units=1998)),
    ("mim_array", MimParams(unit=2.0, rows=38, columns=48, units=1824)),
], ids=["w_at_bound", "devices_at_bound", "mim_at_bound"])
def test_variant_at_the_bounds(generator, params):
    variants.bound(generator, params)


@pytest.mark.parametrize("python, option", [(sys.executable, "--gds"), (HDL21_PYTHON, "--netlists")],
                         ids=["gds", "netlists"])
def test_variant_command_refuses(tmp_path, python, option):
    cases = _cases(tmp_path, "ccpair", "{units = 3}")
    result = _run(python, "-m", "nespi.cells.variants", cases, option, tmp_path / "out")
    _refused(result, str(cases), "units = 3")
    assert not any((tmp_path / "out").glob("*"))


def test_drawn_cell_past_the_side_bound(tmp_path):
    # 272 units a side draw 997.90 um across, 274 draw 1005.14 um
    variants.write_gds({"v_pair_272": ("ccpair", PairParams(units=272))}, tmp_path)
    assert (tmp_path / "v_pair_272.gds").is_file()
    with pytest.raises(ValueError, match=r"1005.14 x \S+ um, over the variants' bound of 1000 um on a side"):
        variants.write_gds({"v_pair_274": ("ccpair", PairParams(units=274))}, tmp_path)
    assert not (tmp_path / "v_pair_274.gds").exists()


@pytest.mark.parametrize("python, option", [(sys.executable, "--gds"), (HDL21_PYTHON, "--netlists")],
                         ids=["gds", "netlists"])
def test_variant_folder_under_a_file(blocker, python, option):
    result = _run(python, "-m", "nespi.cells.variants", ROOT / "tests/cases/primitive_variants.toml", option,
                  blocker / "out")
    _refused(result, f"{blocker} is a file, not a folder")


# spiral outputs

def test_gds_needs_an_output(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["spiral", "gds"])
    assert caught.value.code == 2
    assert "-o/--output" in _message(caught.value.code, capsys.readouterr().err)


def test_gds_under_a_file(capsys, blocker):
    assert f"{blocker} is a file, not a folder" in _nespi(capsys, "spiral", "gds", "-o", blocker / "out.gds")


def test_gds_onto_a_folder(capsys, tmp_path):
    assert f"{tmp_path} is a folder, not a file" in _nespi(capsys, "spiral", "gds", "-o", tmp_path)


@pytest.mark.parametrize("arguments", [
    ["measure", SPIRAL_GDS, "-o", "{blocker}/out.json"],
    ["model", "--spice", "{blocker}/out.sp"],
    ["kit-coils", "--folder", "{blocker}/runs"],
], ids=["measure", "model_spice", "kit_coils_folder"])
def test_spiral_output_under_a_file(capsys, blocker, arguments):
    line = _nespi(capsys, "spiral", *[str(argument).format(blocker=blocker) for argument in arguments])
    assert str(blocker) in line and "is a file" in line


def test_spiral_command_line_without_traceback(blocker):
    result = _run(sys.executable, "-m", "nespi", "spiral", "measure", SPIRAL_GDS, "-o", blocker / "out.json")
    _refused(result, str(blocker))


# the output check itself

def test_prepare_makes_the_folders(tmp_path):
    path = configs.prepare(tmp_path / "a/b/out.gds")
    assert path.parent.is_dir() and not path.exists()
    assert configs.prepare(tmp_path / "c/d", folder=True).is_dir()


def test_prepare_refuses_a_folder_that_cannot_be_written(tmp_path, monkeypatch):
    # root writes anyway, so the answer of os.access is what is tested here
    monkeypatch.setattr(configs.os, "access", lambda path, mode: False)
    with pytest.raises(configs.OutputError, match="is not writable"):
        configs.prepare(tmp_path / "out.gds")


def test_describe_names_the_file_in_the_way(blocker):
    with pytest.raises(OSError) as caught:
        (blocker / "out.json").parent.mkdir(parents=True, exist_ok=True)
    assert configs.describe(caught.value) == f"{blocker} is a file, so no folder can be made there"
    with pytest.raises(OSError) as caught:
        (blocker / "deeper" / "out.json").parent.mkdir(parents=True)
    assert configs.describe(caught.value) == f"{blocker}/deeper: {blocker} is a file, not a folder"
    with pytest.raises(OSError) as caught:
        (blocker / "out.json").write_text("")
    assert configs.describe(caught.value) == f"{blocker}/out.json: {blocker} is a file, not a folder"


# ladder sections

@pytest.mark.parametrize("sections", [20000, 100000000, ladder.MAX_SECTIONS + 1])
def test_ladder_sections_past_the_bound(capsys, sections):
    line = _nespi(capsys, "spiral", "ladder", "--sections", sections)
    assert line == f"nespi: sections = {sections} is over the ladder's bound of {ladder.MAX_SECTIONS}"
    assert "pi model against" not in capsys.readouterr().out


def test_ladder_sections_at_the_bound():
    assert ladder.check_sections(ladder.MAX_SECTIONS) == 1024


# kit coils

@pytest.mark.parametrize("freq", ["0", "-1", "nan", "inf", "10.001e9", "0.999999e6"])
def test_kit_coils_frequency(capsys, freq):
    assert "is outside the model's range, 1 MHz to 10 GHz" in _nespi(capsys, "spiral", "kit-coils",
                                                                             f"--freq={freq}")


def test_kit_coils_frequency_at_the_bounds():
    assert check_frequency(10e9) == 10e9
    assert check_frequency(1e6) == 1e6


# sizer

@pytest.mark.parametrize("spacing, message", [
    ("0", "s = 0 um is under met5's minimum spacing of 1.6 um"),
    ("-1", "s = -1 um is under met5's minimum spacing of 1.6 um"),
    ("1.595", "s = 1.595 um is under met5's minimum spacing of 1.6 um"),
    ("nan", "s = nan must be a finite number of um"),
    ("inf", "s = inf must be a finite number of um"),
    ("2.001", "s = 2.001 um is off the 5 nm grid"),
])
def test_size_spacing(capsys, spacing, message):
    assert _nespi(capsys, "spiral", "size", "--l", "20e-9", f"--s={spacing}") == f"nespi: {message}"


def test_size_spacing_at_the_minimum(stack):
    assert sizer.check_spacing(1.6, stack) == 1.6


@pytest.mark.parametrize("top", ["-1", "0"])
def test_size_top(capsys, top):
    assert _nespi(capsys, "spiral", "size", "--l", "20e-9", f"--top={top}") == \
        f"nespi: top = {top} must be at least 1 coil"


# centroid nets

@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    from nespi.cells import ccpair

    path = tmp_path_factory.mktemp("pair") / "nespi_ccpair.gds"
    ccpair.write(path, PairParams())
    return path


@pytest.mark.parametrize("a, b, named", [("DA", "DB", "DA"), ("GA", "DB", "DB"), ("S", "GB", "S")])
def test_centroid_drain_or_source_is_not_a_gate(capsys, pair_gds, a, b, named):
    code = centroid.main([str(pair_gds), "--a", a, "--b", b])
    line = _message(code, capsys.readouterr().err)
    assert f"{named} is not a gate net in cell nespi_ccpair" in line
    assert "so it is a source or drain" in line
