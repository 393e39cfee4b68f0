"""signoff bench: the extracted spiral in ngspice against its full pi model, at the run's corner."""

import json
import math
import os
import sys
from pathlib import Path

from ..stack import read_stack
from . import ngspice
from .model import F_MODEL, Geometry, PiModel

MEASURED = "build/spiral/nespi_spiral.measured.json"


def errors(z_diff, z_se, figures, frequency=F_MODEL):
    """Relative errors of L and Q, differential and single-ended, in percent."""
    w = 2 * math.pi * frequency
    simulated = {
        "l_diff": z_diff.imag / w, "q_diff": z_diff.imag / z_diff.real,
        "l_se": z_se.imag / w, "q_se": z_se.imag / z_se.real,
    }
    return {name: 100 * abs(simulated[name] / figures[name] - 1) for name in simulated}


def worst(found):
    if not found:
        raise ValueError("no error to take the worst of")
    name = max(found, key=found.get)
    return name, found[name]


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"compare: {name} is not set; signoff runs this bench")
    return value


def main(argv=None):
    folder = Path(_environment("SIGNOFF_DIR"))
    header, cells = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    temp = float(_environment("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_RES", "")
    corner = corner if corner in ("high", "low") else "nom"

    try:
        measured = json.loads(Path(MEASURED).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"compare: {MEASURED}: cannot read the measured geometry ({error})")
    model = PiModel(Geometry.from_measurement(measured), read_stack(corner=corner))

    z_diff, z_se = ngspice.ac([f".include {header}", f".include {cells}"], folder / "compare")

    found = errors(z_diff, z_se, model.figures(F_MODEL, temp))
    for name, value in found.items():
        print(f"{name}_error_pct = {value:.6g}")
    print(f"z_error_pct = {worst(found)[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
