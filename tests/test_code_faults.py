"""Planted code bugs, each on a copy of the project, that the tests named in tests/cases/code_faults.toml must catch."""

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/code_faults.toml"
PATCHES = ROOT / "tests/faults/code"
KEYS = {"name", "patch", "tests", "about"}

# The venvs are linked into each copy rather than copied, because they are large
# and the tests only run them.
SHARED = (".venv", ".venv-hdl21")
LEFT_OUT = {".git", "__pycache__", ".pytest_cache"}
TIMEOUT = 1800      # s, one pytest run on a copy

# Loaded into pytest on the copy with -p, from a folder outside it. It records
# every test's outcome by node id and where nespi was imported from.
PLUGIN = '''import json, os, sys

outcomes = {}


def pytest_collectreport(report):
    if report.failed:
        outcomes[report.nodeid or "collection"] = "error"


def pytest_runtest_logreport(report):
    before = outcomes.get(report.nodeid)
    if before in ("failed", "error"):
        return
    if report.failed:
        outcomes[report.nodeid] = "failed" if report.when == "call" else "error"
    elif report.skipped:
        outcomes[report.nodeid] = "xfailed" if hasattr(report, "wasxfail") else "skipped"
    elif report.when == "call":
        outcomes[report.nodeid] = "xpassed" if hasattr(report, "wasxfail") else "passed"


def pytest_sessionfinish(session, exitstatus):
    module = sys.modules.get("nespi")
    with open(os.environ["CODE_FAULT_OUTCOMES"], "w") as file:
        json.dump({"outcomes": outcomes, "nespi": getattr(module, "__file__", None)}, file)
'''


class FaultError(AssertionError):
    pass


# the cases

def read_cases(path=CASES):
    """The [[fault]] entries, each checked for its keys, patch and node ids."""
    try:
        faults = tomllib.loads(Path(path).read_text())["fault"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise FaultError(f"{path}: cannot read the [[fault]] entries ({error!r})") from None
    if not isinstance(faults, list) or not faults:
        raise FaultError(f"{path}: no [[fault]] entry")
    for fault in faults:
        keys = set(fault) if isinstance(fault, dict) else set()
        if keys != KEYS:
            raise FaultError(f"{path}: an entry has the keys {sorted(keys)}, expected {sorted(KEYS)}")
        name = fault["name"]
        for key in ("name", "patch", "about"):
            if not isinstance(fault[key], str) or not fault[key].strip():
                raise FaultError(f"{path}: {key} of {name!r} is not a string")
        tests = fault["tests"]
        if not isinstance(tests, list) or not tests:
            raise FaultError(f"{path}: {name} names no tests")
        for node in tests:
            if not isinstance(node, str) or not node.startswith("tests/") or "::" not in node:
                raise FaultError(f"{path}: {name} names {node!r}, not a node id such as tests/test_x.py::test_y")
    names = [fault["name"] for fault in faults]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise FaultError(f"{path}: {', '.join(twice)} named more than once")
    return faults


def _cases():
    try:
        return read_cases(), None
    except FaultError as error:
        return [], str(error)


FAULTS, UNREAD = _cases()
# An unread file still gives each test below one case, which fails, rather than
# the skip that pytest makes of an empty parameter list.
ENTRIES = [pytest.param(fault, id=fault["name"]) for fault in FAULTS] or [pytest.param(None, id="unread")]


def entry(fault):
    if fault is None:
        raise FaultError(UNREAD)
    return fault


def patched_files(text):
    """Paths that a -p1 patch writes, from its +++ lines."""
    found = []
    for line in text.splitlines():
        if line.startswith("+++ "):
            path = line[4:].split("\t")[0].strip()
            found.append(path.split("/", 1)[1] if "/" in path else path)
    return found


def check_patch(path):
    """A patch file that opens with the words saying it is a planted bug and changes no test."""
    path = Path(path)
    if not path.is_file():
        raise FaultError(f"{path}: no such patch")
    text = path.read_text()
    header = []
    for line in text.splitlines():
        if line.startswith(("--- ", "diff ")):
            break
        header.append(line)
    if "deliberate test bug" not in " ".join(header).lower():
        raise FaultError(f"{path}: the lines before the first header must say it is a deliberate test bug")
    files = patched_files(text)
    if not files:
        raise FaultError(f"{path}: changes no file")
    tests = [name for name in files if name.startswith("tests/")]
    if tests:
        raise FaultError(f"{path}: changes the tests ({', '.join(tests)}), not the product")
    return text


# copies and runs

def copy_project(destination, root=ROOT):
    """The project without its git folder, caches and signoff's own run, the venvs linked."""
    def left_out(folder, names):
        top = Path(folder) == root
        return [name for name in names if name in LEFT_OUT or name.endswith(".egg-info")
                or (top and name in SHARED) or (Path(folder) == root / "build" and name == "signoff")]

    shutil.copytree(root, destination, symlinks=True, ignore=left_out)
    for name in SHARED:
        if (root / name).exists():
            (destination / name).symlink_to(root / name)
    return destination


def apply(copy, patch, dry_run=False):
    """Apply a patch to a copy exactly as written: no fuzz, no reversed hunks."""
    check_patch(patch)
    if not shutil.which("patch"):
        raise FaultError("patch is not on PATH, so no fault can be planted")
    command = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)]
    done = subprocess.run(command + (["--dry-run"] if dry_run else []), cwd=copy, capture_output=True,
                          text=True, timeout=60)
    if done.returncode != 0:
        raise FaultError(f"{Path(patch).name} does not apply cleanly:\n{done.stdout}{done.stderr}")


def run_tests(copy, nodes, folder):
    """Outcome of every test case run from the node ids, by node id, with pytest in the copy."""
    plugin = folder / "plugin"
    plugin.mkdir(parents=True, exist_ok=True)
    (plugin / "code_fault_outcomes.py").write_text(PLUGIN)
    result = folder / "outcomes.json"

    # the copy's nespi first, for the benches that signoff starts too
    environment = dict(os.environ)
    kept = [entry for entry in environment.get("PYTHONPATH", "").split(os.pathsep)
            if entry and Path(entry).resolve() != ROOT]
    environment.update(PYTHONPATH=os.pathsep.join([str(copy), str(plugin), *kept]),
                       CODE_FAULT_OUTCOMES=str(result))
    command = [sys.executable, "-m", "pytest", "-q", "-p", "code_fault_outcomes", "-p", "no:cacheprovider",
               "--basetemp", str(folder / "basetemp"), *nodes]
    try:
        done = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FaultError(f"pytest on {copy} ran over {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    if not result.is_file():
        raise FaultError(f"pytest on {copy} wrote no outcomes (exit {done.returncode}):\n{output[-4000:]}")
    found = json.loads(result.read_text())
    imported = found["nespi"]
    if imported is None or not Path(imported).resolve().is_relative_to(Path(copy).resolve()):
        raise FaultError(f"the tests on {copy} imported nespi from {imported}, not from the copy")
    return found["outcomes"], output


def cases(outcomes, node):
    """The outcomes of the cases that one node id ran: itself, its parameters or its methods."""
    return {name: outcome for name, outcome in outcomes.items()
            if name == node or name.startswith((node + "[", node + "::"))}


def passed(outcomes, node):
    found = cases(outcomes, node)
    if not found:
        raise FaultError(f"{node} ran no test")
    missed = {name: outcome for name, outcome in found.items() if outcome != "passed"}
    if missed:
        raise FaultError(f"{node} did not pass: {missed}")


def caught(outcomes, node):
    found = cases(outcomes, node)
    if not found:
        raise FaultError(f"{node} ran no test")
    if not any(outcome in ("failed", "error") for outcome in found.values()):
        raise FaultError(f"{node} did not fail: {found}")

# the entries


def test_cases_are_read():
    assert UNREAD is None, UNREAD
    assert FAULTS


def test_every_patch_has_an_entry():
    named = {(ROOT / fault["patch"]).resolve() for fault in FAULTS}
    stray = sorted(path.name for path in PATCHES.glob("*.patch") if path.resolve() not in named)
    assert not stray, f"patches without an entry in {CASES.name}: {stray}"


@pytest.mark.parametrize("fault", ENTRIES)
def test_entry_names_a_patch_and_tests_that_exist(fault):
    fault = entry(fault)
    assert (ROOT / fault["patch"]).resolve().parent == PATCHES.resolve(), fault["patch"]
    check_patch(ROOT / fault["patch"])
    for node in fault["tests"]:
        assert (ROOT / node.split("::")[0]).is_file(), node

# on copies


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("clean") / "project")


@pytest.fixture(scope="module")
def clean(clean_copy):
    """One run on the unpatched copy of every node id that any entry names."""
    nodes = list(dict.fromkeys(node for fault in FAULTS for node in fault["tests"]))
    if not nodes:
        raise FaultError(f"no entry of {CASES} names a test")
    return run_tests(clean_copy, nodes, clean_copy.parent)


@pytest.mark.parametrize("fault", ENTRIES)
def test_patch_applies_cleanly(fault, clean_copy):
    apply(clean_copy, ROOT / entry(fault)["patch"], dry_run=True)


@pytest.mark.parametrize("fault", ENTRIES)
def test_named_tests_pass_unpatched(fault, clean):
    outcomes, output = clean
    for node in entry(fault)["tests"]:
        try:
            passed(outcomes, node)
        except FaultError as error:
            raise FaultError(f"{error}\n{output[-4000:]}") from None


@pytest.mark.parametrize("fault", ENTRIES)
def test_named_tests_fail_on_the_patched_copy(fault, tmp_path):
    fault = entry(fault)
    copy = copy_project(tmp_path / "project")
    apply(copy, ROOT / fault["patch"])
    outcomes, output = run_tests(copy, fault["tests"], tmp_path)
    for node in fault["tests"]:
        try:
            caught(outcomes, node)
        except FaultError as error:
            raise FaultError(f"{fault['name']} planted: {error}\n{output[-4000:]}") from None

# the harness itself


GOOD = "Deliberate test bug: one word changed.\n\n--- a/nespi/one.py\n+++ b/nespi/one.py\n@@ -1,3 +1,3 @@\n" \
       " first = 1\n-second = 2\n+second = 3\n third = 3\n"


@pytest.fixture
def small(tmp_path):
    project = tmp_path / "project"
    (project / "nespi").mkdir(parents=True)
    (project / "nespi/one.py").write_text("first = 1\nsecond = 2\nthird = 3\n")
    return project


def test_a_patch_applies_to_a_small_copy(small, tmp_path):
    patch = tmp_path / "good.patch"
    patch.write_text(GOOD)
    apply(small, patch)
    assert (small / "nespi/one.py").read_text() == "first = 1\nsecond = 3\nthird = 3\n"


def test_a_missing_patch_fails(small, tmp_path):
    with pytest.raises(FaultError, match="no such patch"):
        apply(small, tmp_path / "none.patch")


@pytest.mark.parametrize("old, new", [(" first = 1\n", " first = 0\n"), ("-second = 2\n", "-second = 4\n")],
                         ids=["context_one_line_off", "removed_line_off"])
def test_a_patch_that_does_not_apply_cleanly_fails(small, tmp_path, old, new):
    patch = tmp_path / "stale.patch"
    patch.write_text(GOOD.replace(old, new))
    with pytest.raises(FaultError, match="does not apply cleanly"):
        apply(small, patch)
    assert (small / "nespi/one.py").read_text() == "first = 1\nsecond = 2\nthird = 3\n"


def test_a_patch_applied_twice_fails(small, tmp_path):
    patch = tmp_path / "good.patch"
    patch.write_text(GOOD)
    apply(small, patch)
    with pytest.raises(FaultError, match="does not apply cleanly"):
        apply(small, patch)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("Deliberate test bug", "A change"), "must say it is a deliberate test bug"),
    (GOOD.replace("nespi/one.py", "tests/test_one.py"), r"changes the tests \(tests/test_one.py\)"),
    ("Deliberate test bug: nothing.\n", "changes no file"),
], ids=["no_header", "test_changed", "empty"])
def test_a_patch_that_is_not_a_planted_bug_fails(tmp_path, text, message):
    patch = tmp_path / "odd.patch"
    patch.write_text(text)
    with pytest.raises(FaultError, match=message):
        check_patch(patch)


ENTRY = '[[fault]]\nname = "one"\npatch = "tests/faults/code/one.patch"\ntests = ["tests/test_one.py::test_one"]\n' \
        'about = "one word changed"\n'


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("not toml [", "cannot read"),
    ("", "cannot read"),
    (ENTRY.replace('about = "one word changed"\n', ""), "has the keys"),
    (ENTRY.replace('["tests/test_one.py::test_one"]', "[]"), "names no tests"),
    (ENTRY.replace("tests/test_one.py::test_one", "test_one"), "not a node id"),
    (ENTRY.replace('"tests/faults/code/one.patch"', "3"), "patch of 'one' is not a string"),
    (ENTRY + ENTRY, "one named more than once"),
], ids=["missing", "garbled", "empty", "no_about", "no_tests", "not_a_node", "patch_number", "twice"])
def test_garbled_cases_fail(tmp_path, text, message):
    path = tmp_path / "code_faults.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FaultError, match=message):
        read_cases(path)


def test_a_good_entry_is_read(tmp_path):
    path = tmp_path / "code_faults.toml"
    path.write_text(ENTRY)
    assert read_cases(path)[0]["tests"] == ["tests/test_one.py::test_one"]


OUTCOMES = {"tests/test_a.py::test_b[x]": "passed", "tests/test_a.py::test_b[y]": "failed",
            "tests/test_a.py::test_bc": "passed", "tests/test_a.py::test_d": "skipped",
            "tests/test_a.py::test_e": "error", "tests/test_a.py::test_f": "xfailed"}


def test_cases_of_a_node_are_its_own():
    assert set(cases(OUTCOMES, "tests/test_a.py::test_b")) == {"tests/test_a.py::test_b[x]",
                                                                "tests/test_a.py::test_b[y]"}
    assert cases(OUTCOMES, "tests/test_a.py::test_b[x]") == {"tests/test_a.py::test_b[x]": "passed"}


@pytest.mark.parametrize("node, unpatched, patched", [
    ("tests/test_a.py::test_bc", True, False),
    ("tests/test_a.py::test_b", False, True),
    ("tests/test_a.py::test_b[x]", True, False),
    ("tests/test_a.py::test_d", False, False),
    ("tests/test_a.py::test_e", False, True),
    ("tests/test_a.py::test_f", False, False),
    ("tests/test_a.py::test_none", False, False),
], ids=["passed", "one_case_failed", "one_case", "skipped", "error", "xfailed", "not_run"])
def test_outcomes_read_as_pass_and_catch(node, unpatched, patched):
    for check, expected in ((passed, unpatched), (caught, patched)):
        if expected:
            check(OUTCOMES, node)
        else:
            with pytest.raises(FaultError):
                check(OUTCOMES, node)
