import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NEED = "hdl21 7 needs Python 3.7 to 3.12"


@pytest.fixture
def project(tmp_path):
    for name in ("Makefile", "requirements-hdl21.txt"):
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def _make(folder, *assignments):
    return subprocess.run(["make", "--no-print-directory", ".venv-hdl21/installed", *assignments], cwd=folder,
                          capture_output=True, text=True, timeout=60)


def test_no_interpreter_that_hdl21_accepts(project):
    found = _make(project, "HDL21_CANDIDATES=nopython3")
    assert found.returncode != 0
    assert NEED in found.stderr and "set HDL21_BASE_PYTHON" in found.stderr


def test_refused_interpreter_installs_nothing(project):
    """A stand-in interpreter that fails the version test is refused before pip runs."""
    fake = project / "python3.13"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    (project / ".venv-hdl21").mkdir()
    found = _make(project, f"HDL21_BASE_PYTHON={fake}")
    assert found.returncode != 0
    assert f"'{fake}' is not one" in found.stderr
    assert not (project / ".venv-hdl21/installed").exists()


def test_first_accepted_interpreter_is_picked(project):
    found = subprocess.run(["make", "-n", "--no-print-directory", ".venv-hdl21/installed"], cwd=project,
                           capture_output=True, text=True, timeout=60)
    assert found.returncode == 0
    assert "rm -rf .venv-hdl21" in found.stdout
    assert " -m venv .venv-hdl21" in found.stdout
