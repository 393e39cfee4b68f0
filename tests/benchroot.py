"""One cell and its bench in a project root of their own, run through signoff sim."""

import shutil
import subprocess
import sys
from pathlib import Path

from nespi.spiral.ngspice import read_values

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"

LIBRARY = """include = "signoff/wakeup.limits.toml"

[library]
cells = ["{cell}"]
layout = {layout}
schematic = "build/netlists/{{cell}}.spice"

[[cell]]
name = "{cell}"
ports = "{ports}"
"""


def _run(command, folder):
    done = subprocess.run(list(map(str, command)), cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def configure(root, name, cell, ports, decks=(), commands=(), layout=True):
    """Write signoff/NAME.toml with the cell, a deck bench for each (bench, deck) and a command bench for each
    (bench, command), and copy the limits and the decks into root."""
    assert shutil.which("signoff"), "signoff is not on PATH, so the bench cannot run"
    (root / "signoff").mkdir(exist_ok=True)
    (root / "benches").mkdir(exist_ok=True)
    shutil.copy(ROOT / "signoff/wakeup.limits.toml", root / "signoff")
    text = LIBRARY.format(cell=cell, ports=ports, layout='"build/gds/{cell}.gds"' if layout else '""')
    for bench, deck in decks:
        shutil.copy(ROOT / "benches" / deck, root / "benches")
        text += f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/{deck}"\n'
    for bench, command in commands:
        text += f'\n[[bench]]\nname = "{bench}"\ncommand = "{command}"\ncell = "{cell}"\n'
    (root / f"signoff/{name}.toml").write_text(text)
    return root


def build(root, cell, ports, bench, deck, layout, schematic):
    """Write the configuration, and the cell's GDS and schematic from the module argument lists given."""
    assert HDL21_PYTHON.is_file(), f"{HDL21_PYTHON} is missing, so the schematic cannot be written"
    configure(root, bench, cell, ports, decks=[(bench, deck)])
    _run([sys.executable, "-m", *layout, "-o", root / f"build/gds/{cell}.gds"], ROOT)
    _run([HDL21_PYTHON, "-m", *schematic, "-o", root / f"build/netlists/{cell}.spice"], ROOT)
    return root


def schematic(module, path, *options):
    """Text of a schematic written by an Hdl21 netlist module in .venv-hdl21."""
    assert HDL21_PYTHON.is_file(), f"{HDL21_PYTHON} is missing, so the schematic cannot be written"
    _run([HDL21_PYTHON, "-m", module, *options, "-o", path], ROOT)
    return Path(path).read_text()


def sim(root, bench, corner, names):
    """The named figures of one bench at one corner, and its run folder."""
    _run(["signoff", "sim", f"signoff/{bench}.toml", bench, "--corner", corner], root)
    folder = root / f"build/signoff/{bench}.sim.{bench}/spec/{bench}/{corner}"
    return read_values((folder / "run.log").read_text(), names), folder
