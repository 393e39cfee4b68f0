import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff/wakeup.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_planted_fault_applies_to_the_tree(fault):
    """A fault patch that no longer applies would void its signoff item, so each must apply as it stands."""
    patch = ROOT / fault["patch"]
    assert patch.read_text().lower().startswith("deliberate test bug"), patch
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("Deliberate test bug: stale.\n\n--- a/README.md\n+++ b/README.md\n@@ -1,1 +1,1 @@\n"
                     "-no such line in the readme\n+a line\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
