"""The nespi command as a new user meets it, in a shell with nothing set."""

import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nespi import cli, drawing, outputs
from nespi.spiral import check, match
from nespi.views import coil_plot

ROOT = Path(__file__).resolve().parents[1]
NESPI = Path(sys.executable).parent / "nespi"
HUGE = "1" + "0" * 400


def _clean(home, **extra):
    """No PDK_ROOT, no PDK and an empty HOME, as in a new user's shell."""
    return {"PATH": os.environ["PATH"], "HOME": str(home), **extra}


def _nespi(home, *arguments, cwd=ROOT, **extra):
    assert NESPI.is_file(), f"{NESPI} is missing; make builds it"
    return subprocess.run([str(NESPI), *map(str, arguments)], cwd=cwd, capture_output=True, text=True,
                          timeout=300, env=_clean(home, **extra))


def _line(code, stderr):
    """The one line of a clean refusal: non-zero exit, no traceback, argparse's usage lines aside."""
    assert code not in (0, None), "the bad input was taken"
    assert "Traceback" not in stderr and "Warning" not in stderr, stderr
    lines = [line for line in stderr.splitlines() if line.strip() and not line.startswith(("usage:", " "))]
    assert len(lines) == 1, stderr
    return lines[0]


def _refused(capsys, *arguments):
    code = cli.main(list(map(str, arguments)))
    return _line(code, capsys.readouterr().err)


def _argparse_refused(capsys, *arguments):
    with pytest.raises(SystemExit) as caught:
        cli.main(list(map(str, arguments)))
    return _line(caught.value.code, capsys.readouterr().err)


def _files(folder):
    return sorted(path.relative_to(folder) for path in Path(folder).rglob("*"))


def _stamps(folder):
    return {path: (path.stat().st_mtime_ns, path.stat().st_size) for path in folder.rglob("*")}


@pytest.fixture
def home(tmp_path):
    path = tmp_path / "home"
    path.mkdir()
    return path


@pytest.fixture
def blocker(tmp_path):
    path = tmp_path / "afile"
    path.write_text("not a folder\n")
    return path


def _copy_of_the_project(folder):
    project = folder / "project"
    (project / "signoff").mkdir(parents=True)
    for name in ("Makefile", "requirements.txt", "pyproject.toml", "signoff/wakeup.toml"):
        shutil.copy(ROOT / name, project / name)
    # The venv is order-only in make spiral, so a marker newer than its
    # requirements stands in for it.
    (project / ".venv").mkdir()
    (project / ".venv/installed").touch()
    return project


def _make_spiral(project):
    return subprocess.run(["make", "--no-print-directory", "spiral", f"PYTHON={sys.executable}"], cwd=project,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A copy of the project whose build/ holds what make spiral writes and a ccpair GDS,
    so that nothing here waits on the project's own build."""
    from nespi.cells import ccpair
    from nespi.cells.params import PairParams

    project = _copy_of_the_project(tmp_path_factory.mktemp("built"))
    done = _make_spiral(project)
    assert done.returncode == 0, done.stderr
    ccpair.write(project / "build/gds/nespi_ccpair.gds", PairParams())
    return project / "build"


def _paths(built):
    return {"gds": built / "gds/nespi_spiral.gds", "inputs": built / "gds/nespi_spiral.inputs.json",
            "measured": built / "spiral/nespi_spiral.measured.json"}


def _filled(arguments, **names):
    return [str(argument).format(**names) for argument in arguments]


# the kit, with nothing set

def test_stack_names_the_default_kit(home):
    done = _nespi(home, "stack")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "kit /opt/pdk/sky130A (PDK_ROOT not set, so /opt/pdk, PDK not set, so sky130A)"
    assert "  read /opt/pdk/sky130A/libs.tech/magic/sky130A.tech" in lines


@pytest.mark.parametrize("arguments", [
    ["spiral", "model"],
    ["spiral", "size", "--l", "20e-9", "--top", "1"],
    ["spiral", "sweep", "--points", "3"],
], ids=["model", "size", "sweep"])
def test_commands_run_with_nothing_set(home, arguments):
    done = _nespi(home, *arguments)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


@pytest.mark.parametrize("arguments", [
    ["stack"],
    ["spiral", "gds", "-o", "{out}/coil.gds"],
    ["spiral", "model", "-o", "{out}/coil.spice"],
    ["spiral", "sweep", "--touchstone", "{out}/coil.s2p"],
    ["spiral", "size", "--l", "20e-9"],
    ["spiral", "ladder"],
    ["spiral", "match", "--coil", "10,6,140"],
    ["spiral", "measure", "{gds}", "-o", "{out}/measured.json"],
    ["spiral", "check", "{measured}", "{inputs}", "{gds}"],
    ["spiral", "greenhouse", "{gds}"],
    ["spiral", "kit-coils", "--folder", "{out}/runs"],
], ids=["stack", "gds", "model", "sweep", "size", "ladder", "match", "measure", "check", "greenhouse", "kit_coils"])
def test_a_kit_that_is_not_there(built, home, tmp_path, arguments):
    out = tmp_path / "out"
    out.mkdir()
    done = _nespi(home, *_filled(arguments, out=out, **_paths(built)), PDK="nokit")
    assert "/opt/pdk/nokit" in _line(done.returncode, done.stderr)
    assert _files(out) == []


# build/ is make's

BUILD_CASES = {
    "gds_over_ccpair": ["gds", "-o", "{build}/gds/nespi_ccpair.gds"],
    "gds_over_spiral": ["gds", "-o", "{build}/gds/nespi_spiral.gds"],
    "gds_new_folder": ["gds", "-o", "{build}/trial/coil.gds"],
    "gds_dotdot": ["gds", "-o", "{build}/gds/../gds/nespi_spiral.gds"],
    "model_spice": ["model", "--spice", "{build}/models/inductor.spice"],
    "model_extracted": ["model", "--extracted", "{build}/extracted/nespi_spiral.spice"],
    "model_over_ccpair": ["model", "-o", "{build}/gds/nespi_ccpair.gds"],
    "measure_over_measured": ["measure", "{build}/gds/nespi_spiral.gds", "-o",
                              "{build}/spiral/nespi_spiral.measured.json"],
    "measure_over_inputs": ["measure", "{build}/gds/nespi_spiral.gds", "-o", "{build}/gds/nespi_spiral.inputs.json"],
    "sweep_touchstone": ["sweep", "--touchstone", "{build}/coil.s2p"],
    "sweep_plot": ["sweep", "--plot", "{build}/coil.png"],
    "kit_coils_folder": ["kit-coils", "--folder", "{build}"],
}


@pytest.mark.parametrize("arguments", BUILD_CASES.values(), ids=BUILD_CASES.keys())
def test_output_inside_build_is_refused(built, capsys, arguments):
    before = _stamps(built)
    line = _refused(capsys, "spiral", *_filled(arguments, build=built))
    assert f"lies inside {built}, which only make writes because signoff judges it" in line
    assert _stamps(built) == before


def test_the_project_build_is_refused(capsys):
    """This tree's own build/, whether or not make has run."""
    assert f"lies inside {ROOT / 'build'}" in _refused(capsys, "spiral", "gds", "-o",
                                                       ROOT / "build/gds/nespi_ccpair.gds")


def test_relative_build_path_is_refused(home):
    done = _nespi(home, "spiral", "gds", "-o", "build/gds/nespi_ccpair.gds", cwd=ROOT)
    assert _line(done.returncode, done.stderr).startswith("nespi: -o build/gds/nespi_ccpair.gds lies inside")


def test_link_into_build_is_refused(built, capsys, tmp_path):
    (tmp_path / "gds").symlink_to(built / "gds")
    before = _stamps(built)
    assert "lies inside" in _refused(capsys, "spiral", "gds", "-o", tmp_path / "gds/nespi_ccpair.gds")
    assert _stamps(built) == before


def test_make_spiral_writes_build(built):
    """make spiral in a copy, as signoff's faults run it, with the command taken from this tree."""
    for path in _paths(built).values():
        assert path.is_file(), path
    for name in ("models/inductor.spice", "extracted/nespi_spiral.spice"):
        assert (built / name).is_file(), name
    assert not [path for path in built.rglob(".*")]


def test_into_build_writes_there(capsys, tmp_path):
    project = _copy_of_the_project(tmp_path)
    path = project / "build/gds/nespi_spiral.gds"
    assert "lies inside" in _refused(capsys, "spiral", "gds", "-o", path)
    assert not (project / "build").exists()
    assert cli.main(["spiral", "gds", "--into-build", "-o", str(path)]) == 0
    assert path.is_file() and path.with_suffix(".inputs.json").is_file()


def test_a_folder_named_build_elsewhere_is_a_user_folder(tmp_path):
    path = tmp_path / "build/coil.gds"
    assert cli.main(["spiral", "gds", "-o", str(path)]) == 0
    assert path.is_file()


# empty values

EMPTY_CASES = [
    (["gds", "-o", ""], "-o/--output"),
    (["model", "-o", ""], "-o/--output"),
    (["model", "--name", ""], "--name"),
    (["model", "--spice", ""], "--spice"),
    (["model", "--extracted", ""], "--extracted"),
    (["model", "--geometry", ""], "--geometry"),
    (["sweep", "--touchstone", ""], "--touchstone"),
    (["sweep", "--plot", ""], "--plot"),
    (["sweep", "--name", " "], "--name"),
    (["match", "--coil", ""], "--coil"),
    (["match", "--limits", ""], "--limits"),
    (["kit-coils", "--folder", ""], "--folder"),
    (["measure", "coil.gds", "-o", ""], "-o/--output"),
    (["greenhouse", "--cases", ""], "--cases"),
    (["check", "", "coil.inputs.json", "coil.gds"], "measured"),
]


@pytest.mark.parametrize("arguments, option", EMPTY_CASES, ids=[f"{a[0]}_{o}" for a, o in EMPTY_CASES])
def test_empty_value_is_refused(capsys, arguments, option):
    blank = next(argument for argument in arguments if not str(argument).strip())
    line = _argparse_refused(capsys, "spiral", *arguments)
    assert line.endswith(f"argument {option}: the value {blank!r} is empty"), line


# values the arithmetic cannot take

COIL = ["match", "--coil", "10,6,140"]
SIDE = "is more than the largest cell's side of 447 um"
FF = "at least 0 fF and at most 100000 fF"
RANGE = "is outside the model's range, 1 MHz to 10 GHz"
LIMIT_CASES = {
    "model_r_huge": (["model", "--r", "1e308"], "r = 1e+308 um makes a cell of inf um2, more than the largest "
                                                "cell of 200000 um2, so r can be at most 208.66 um"),
    "gds_r_huge": (["gds", "--r", "1e308", "-o", "{tmp}/coil.gds"], "r = 1e+308 um makes a cell of inf um2"),
    "gds_slot_huge": (["gds", "--slot", "1e308", "-o", "{tmp}/coil.gds"], f"slot = 1e+308 um {SIDE}"),
    "strip_huge": (["model", "--strip", "1e300"], f"strip = 1e+300 um {SIDE}"),
    "w_past_side": (["model", "--w", "448"], f"w = 448 um {SIDE}"),
    "n_huge": (["model", "--n", HUGE], f"n = {HUGE} turns of w = 6 um and s = 2 um cannot fit inside r = 140 um"),
    "coil_n_huge": (["match", "--coil", f"{HUGE},6,140"], f"n = {HUGE} turns"),
    "coil_r_huge": (["match", "--coil", "10,6,1e308"], "r = 1e+308 um makes a cell of inf um2"),
    "top_huge": (["match", "--top", HUGE], "--top must be finite and at least 0 coils"),
    "gate_huge": ([*COIL, "--gate", "1e300"], f"--gate must be finite and {FF}, not 1e+300"),
    "gate_past": ([*COIL, "--gate", "100000.1"], f"--gate must be finite and {FF}, not 100000.1"),
    "pad_huge": ([*COIL, "--pad", "1e300"], f"--pad must be finite and {FF}, not 1e+300"),
    "bypass_past": ([*COIL, "--bypass", "100.1"], "--bypass must be finite and above 0 pF and at most 100 pF"),
    "trim_huge": ([*COIL, "--trim", "1e300", "--series", "1000"], f"--trim must be finite and {FF}, not 1e+300"),
    "series_huge": ([*COIL, "--trim", "10", "--series", "1e300"], "--series must be finite and above 0 fF"),
    "match_freq_tiny": ([*COIL, "--freq", "1e-300"], f"--freq = 1e-300 Hz {RANGE}"),
    "model_freq_past": (["model", "--freq", "0.999999e6"], f"freq = 999999.0 Hz {RANGE}"),
    "sweep_start_tiny": (["sweep", "--start", "1e-300"], f"start = 1e-300 Hz {RANGE}"),
    "size_freq_tiny": (["size", "--l", "20e-9", "--freq", "1e-300"], f"frequency = 1e-300 Hz {RANGE}"),
    "ladder_freq_tiny": (["ladder", "--freq", "1e-300"], f"freq = 1e-300 Hz {RANGE}"),
}


@pytest.mark.parametrize("arguments, message", LIMIT_CASES.values(), ids=LIMIT_CASES.keys())
def test_value_past_a_limit_is_refused(capsys, tmp_path, arguments, message):
    line = _refused(capsys, "spiral", *[argument.format(tmp=tmp_path) for argument in arguments])
    assert message in line
    assert _files(tmp_path) == []


@pytest.mark.parametrize("arguments", [
    ["--gate", "100000"], ["--pad", "100000"], ["--bypass", "100"], ["--trim", "100000", "--series", "100000"],
    ["--freq", "1e6"],
], ids=["gate", "pad", "bypass", "trim_series", "freq"])
def test_values_at_the_limits_run_without_warnings(capsys, arguments):
    code = cli.main(["spiral", "match", "--coil", "10,6,140", *arguments])
    error = capsys.readouterr().err
    assert "Warning" not in error
    assert code == 0 or "no centring of the trim and series MiM holds" in error


def test_length_under_the_side_goes_on_to_the_area(stack):
    from nespi.spiral import layout

    with pytest.raises(ValueError, match="makes a cell of"):
        layout.check_params(layout.Params(lead=447.0), stack)
    with pytest.raises(ValueError, match="lead = 448 um is more than the largest cell's side"):
        layout.check_params(layout.Params(lead=448.0), stack)


def test_arithmetic_warning_is_one_line(capsys, monkeypatch):
    from nespi.spiral.model import PiModel

    def overflowing(self, *arguments):
        return {"l": np.float64(1e308) * 10}

    monkeypatch.setattr(PiModel, "figures", overflowing)
    assert "the arithmetic failed on these inputs (overflow" in _refused(capsys, "spiral", "model")


# the GDS check and the match limits

@pytest.fixture(scope="module")
def measured(built):
    return json.loads(_paths(built)["measured"].read_text())


def _changed(measured, tmp_path, path, value):
    changed = copy.deepcopy(measured)
    *parents, last = path.split(".")
    entry = changed
    for part in parents:
        entry = entry[part]
    entry[last] = value
    written = tmp_path / "measured.json"
    written.write_text(json.dumps(changed))
    return written


@pytest.mark.parametrize("path, value, message", [
    ("r", float("nan"), "measured: 'r' is nan, not a number"),
    ("n", "ten", "measured: 'n' is 'ten', not a number"),
    ("n", 11, "measured: 'n' is 11, but 'rays.up.n' reads 10"),
    ("r", 140.001, "measured: 'r' is 140.001, but 'rays.up.outer' reads 140"),
    ("r_left", float("inf"), "measured: 'r_left' is inf, not a number"),
    ("r_right", None, "measured: 'r_right' is None, not a number"),
    ("underpass.width", float("nan"), "measured: the pi model cannot read it"),
    ("leads.P1.length", "long", "measured: the pi model cannot read it"),
], ids=["r_nan", "n_ten", "n_other", "r_other", "r_left_inf", "r_right_none", "underpass_nan", "lead_text"])
def test_check_refuses_a_garbled_summary(built, capsys, measured, tmp_path, path, value, message):
    written = _changed(measured, tmp_path, path, value)
    code = check.main([str(written), str(_paths(built)["inputs"]), str(_paths(built)["gds"])])
    captured = capsys.readouterr()
    assert f"check: 1 failure(s) in {written}" == _line(code, captured.err)
    assert message in captured.out


def test_check_passes_the_built_measurement(capsys, built):
    paths = _paths(built)
    assert check.main([str(paths["measured"]), str(paths["inputs"]), str(paths["gds"])]) == 0
    assert "check: pass" in capsys.readouterr().out


def _limits(tmp_path, s11, gain):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "s11"\nmax = {s11}\n\n[[spec]]\nname = "match_gain"\nmin = {gain}\n')
    return path


@pytest.mark.parametrize("s11, gain, message", [
    ("nan", "6.0", "s11 max = nan is not a finite number of dB"),
    ("-10.0", "nan", "match_gain min = nan is not a finite number of dB"),
    ("-inf", "6.0", "s11 max = -inf is not a finite number of dB"),
    ('"ten"', "6.0", "s11 max = 'ten' is not a finite number of dB"),
    ("true", "6.0", "s11 max = True is not a finite number of dB"),
], ids=["s11_nan", "gain_nan", "s11_inf", "s11_text", "s11_bool"])
def test_match_refuses_a_limit_that_is_not_a_number(capsys, tmp_path, s11, gain, message):
    path = _limits(tmp_path, s11, gain)
    assert _refused(capsys, "spiral", "match", "--limits", path) == f"nespi: {path}: {message}"


def test_match_reads_finite_limits(tmp_path):
    assert match.read_limits(_limits(tmp_path, "-10.0", "6")) == (-10.0, 6.0)


# where the files go

@pytest.mark.parametrize("arguments, message", [
    (["sweep", "--plot", "{tmp}/plots"], "--plot {tmp}/plots is a folder, not a file"),
    (["sweep", "--plot", "{tmp}/coil"], "--plot {tmp}/coil: the file must end in .png"),
    (["sweep", "--plot", "{tmp}/plots.png"], "--plot {tmp}/plots.png is a folder, not a file"),
    (["sweep", "--touchstone", "{tmp}/coil.txt"], "--touchstone {tmp}/coil.txt: the file must end in .s2p"),
    (["gds", "-o", "{tmp}/coil"], "-o {tmp}/coil: the file must end in .gds"),
    (["model", "--spice", "{tmp}/same.sp", "--extracted", "{tmp}/same.sp"], "--spice and --extracted both name"),
    (["sweep", "--touchstone", "{tmp}/coil.s2p", "--plot", "{tmp}/afile/coil.png"],
     "--plot {tmp}/afile/coil.png: {tmp}/afile is a file, not a folder"),
    (["model", "--spice", "{tmp}/new/coil.sp", "--extracted", "{tmp}/afile/x.sp"],
     "--extracted {tmp}/afile/x.sp: {tmp}/afile is a file, not a folder"),
    (["kit-coils", "--folder", "{tmp}/afile"], "--folder {tmp}/afile is a file, not a folder"),
], ids=["plot_folder", "plot_no_suffix", "plot_folder_png", "touchstone_suffix", "gds_suffix", "same_file",
        "second_of_two", "second_of_model", "folder_is_file"])
def test_output_path_is_refused_before_the_run(capsys, tmp_path, blocker, arguments, message):
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots.png").mkdir()
    before = _files(tmp_path)
    line = _refused(capsys, "spiral", *[argument.format(tmp=tmp_path) for argument in arguments])
    assert message.format(tmp=tmp_path) in line
    assert _files(tmp_path) == before


def test_failed_plot_leaves_no_touchstone(capsys, tmp_path, monkeypatch):
    def failing(*arguments, **options):
        raise ValueError("plot failed")

    monkeypatch.setattr(coil_plot, "plot", failing)
    assert _refused(capsys, "spiral", "sweep", "--points", "3", "--touchstone", tmp_path / "new/coil.s2p",
                    "--plot", tmp_path / "new/coil.png") == "nespi: plot failed"
    assert _files(tmp_path) == []


def test_failed_inputs_leave_no_gds(capsys, tmp_path, monkeypatch):
    def half(path, layout, record):
        layout.write(str(path))
        raise OSError(28, "No space left on device", str(path.with_suffix(".inputs.json")))

    monkeypatch.setattr(drawing, "write", half)
    assert "No space left on device" in _refused(capsys, "spiral", "gds", "-o", tmp_path / "a/b/coil.gds")
    assert _files(tmp_path) == []


def test_failed_name_leaves_no_spice(capsys, tmp_path):
    assert "subcircuit name '9lives'" in _refused(capsys, "spiral", "model", "--spice", tmp_path / "inductor.sp",
                                                  "-o", tmp_path / "coil.sp", "--name", "9lives")
    assert _files(tmp_path) == []


def test_sweep_writes_both_where_it_says(capsys, tmp_path):
    assert cli.main(["spiral", "sweep", "--points", "3", "--touchstone", str(tmp_path / "coil.s2p"),
                     "--plot", str(tmp_path / "coil.png")]) == 0
    out = capsys.readouterr().out
    assert f"wrote {tmp_path / 'coil.s2p'}" in out and f"wrote {tmp_path / 'coil.png'}" in out
    assert _files(tmp_path) == [Path("coil.png"), Path("coil.s2p")]


def test_model_writes_every_view(capsys, tmp_path):
    views = {"--spice": "inductor.spice", "--extracted": "nespi_spiral.spice", "-o": "coil.spice"}
    arguments = [word for option, name in views.items() for word in (option, str(tmp_path / "views" / name))]
    assert cli.main(["spiral", "model", *arguments]) == 0
    assert _files(tmp_path / "views") == sorted(Path(name) for name in views.values())


def test_together_removes_what_it_made(tmp_path):
    with pytest.raises(RuntimeError):
        with outputs.together([tmp_path / "a/one.txt", tmp_path / "a/b/two.txt"]) as (one, two):
            one.write_text("1")
            two.write_text("2")
            raise RuntimeError("stop")
    assert _files(tmp_path) == []


def test_together_keeps_a_file_it_replaces_until_the_end(tmp_path):
    kept = tmp_path / "one.txt"
    kept.write_text("old")
    with pytest.raises(RuntimeError):
        with outputs.together([kept]) as (one,):
            one.write_text("new")
            raise RuntimeError("stop")
    assert kept.read_text() == "old" and _files(tmp_path) == [Path("one.txt")]


# the README's account of the example deck

def test_readme_names_the_lines_of_the_example_deck():
    readme = (ROOT / "README.md").read_text()
    assert "edit line 6 (the `.include` of that file) and lines 10 and 15 (the subcircuit name on `xdiff` and " \
           "`xse`). Lines 20 and 21 hold the frequency, line 7 the temperature and line 5 the kit's library" in readme
    lines = (ROOT / "examples/coil_lq.sp").read_text().splitlines()
    name = "coil_n8_w6_s2_r136p935"
    assert lines[5] == f".include {name}.spice"
    assert lines[9].startswith("xdiff ") and lines[9].endswith(f" {name}")
    assert lines[14].startswith("xse ") and lines[14].endswith(f" {name}")
    assert "0.85e9" in lines[19] and "0.85e9" in lines[20]
    assert lines[6] == ".temp 27"
    assert lines[4].startswith(".lib /opt/pdk/sky130A/")
