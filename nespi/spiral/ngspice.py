"""Run ngspice on the written spiral views and read back Z or DC resistance."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..stack import kit_dir
from . import netlist
from .model import F_MODEL

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class SimulationError(RuntimeError):
    pass


def kit_library(pdk_root=None, pdk=None):
    path = kit_dir(pdk_root, pdk) / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: no combined sky130 model library")
    return path


def read_values(text, names):
    """Values printed as 'name = number'; every name must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", text, re.M)
        if len(found) != 1:
            raise SimulationError(f"ngspice printed {len(found)} lines for {name}, expected one")
        values[name] = float(found[0])
    return values


def run(deck, folder, timeout=120):
    """Run one deck in its own folder on one thread; the log stays beside it."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {timeout} s in {folder}") from None
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise SimulationError(f"ngspice failed in {folder}; see deck.log")
    return done.stdout


def _views(model, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inductor.spice").write_text(netlist.model_subckt(model, "nespi.spiral.ngspice"))
    (folder / "nespi_spiral.spice").write_text(netlist.extracted(model, "nespi.spiral.ngspice"))
    return folder / "inductor.spice", folder / "nespi_spiral.spice"


def ac(includes, folder, frequency=F_MODEL):
    """Differential and single-ended Z of nespi_spiral, defined by the include lines."""
    values = read_values(run(netlist.ac_deck(includes, frequency), folder),
                         ["real(zd)", "imag(zd)", "real(zs)", "imag(zs)"])
    return (complex(values["real(zd)"], values["imag(zd)"]), complex(values["real(zs)"], values["imag(zs)"]))


def impedance(model, temp=27.0, corner="tt", frequency=F_MODEL, folder=None):
    """Z of the extracted spiral written from this model, at one corner and temperature."""
    with tempfile.TemporaryDirectory(prefix="nespi-ac-") as scratch:
        where = Path(folder or scratch)
        model_path, extracted_path = _views(model, where)
        return ac([f".lib {kit_library()} {corner}", f".include {model_path.name}",
                   f".include {extracted_path.name}", f".temp {temp}"], where, frequency)


def series_resistance(model, temp=27.0, corner="tt", folder=None):
    """DC resistance from P1 to P2 of the inductor subcircuit."""
    with tempfile.TemporaryDirectory(prefix="nespi-dc-") as scratch:
        where = Path(folder or scratch)
        model_path, _ = _views(model, where)
        deck = f"""* nespi_spiral series resistance at {temp:g} C
.lib {kit_library()} {corner}
.include {model_path.name}
.temp {temp}
xl p1 0 0 s1 s2 inductor
idc 0 p1 dc 1
.control
set num_threads=1
op
print v(p1)
.endc
.end
"""
        return read_values(run(deck, where), ["v(p1)"])["v(p1)"]
