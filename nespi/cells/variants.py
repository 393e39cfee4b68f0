"""Primitive variants from a cases file: GDS in .venv, or netlists in .venv-hdl21."""

import argparse
import dataclasses
import importlib
import sys
import tomllib
from pathlib import Path

from .. import configs
from . import mim_array_params, pnp_array_params, xres_params
from .mim_array_params import MimParams
from .params import MirrorParams, PairParams, check_mirror, check_pair, mirror_legs, pair_sides
from .pnp_array_params import Params as PnpParams
from .xres_params import Params as XresParams

PARAMS = {"mirror": MirrorParams, "ccpair": PairParams, "mim_array": MimParams, "xres_array": XresParams,
          "pnp_array": PnpParams}
# Hdl21 module and function of each generator
NETLISTS = {"mirror": ("mos", "mirror"), "ccpair": ("mos", "ccpair"), "mim_array": ("mim_array", "mim_array"),
            "xres_array": ("xres_array", "xres_array"), "pnp_array": ("pnp_array", "pnp_array")}
CHECKS = {"mirror": check_mirror, "ccpair": check_pair, "mim_array": mim_array_params.check,
          "xres_array": xres_params.check, "pnp_array": pnp_array_params.check}

# Devices each generator draws, dummies and ring included
DEVICES = {
    "mirror": lambda p: sum(mirror_legs(p).values()) + 2 * p.dummies,
    "ccpair": lambda p: 2 * p.units + 2 * p.dummies * len(pair_sides(p)),
    "mim_array": lambda p: (p.rows + 2 * p.ring) * (p.columns + 2 * p.ring),
    "xres_array": lambda p: p.units + 2 * p.dummies,
    "pnp_array": lambda p: p.rows * p.columns,
}

# The whole block is held to 0.2 mm2, so no primitive of it comes near 1 mm on
# a side. The device bound stops a runaway count before anything is drawn, and
# 2000 devices still draw in about a second.
MAX_SIDE = 1000.0       # um, drawn width, height and any length parameter
MAX_DEVICES = 2000


def read(path):
    try:
        cases = tomllib.loads(Path(path).read_text())["variant"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"{path}: cannot read the variants ({error!r})")
    variants = {}
    for number, case in enumerate(cases, 1):
        try:
            name, generator, values = case["name"], case["generator"], dict(case["params"])
            if "ratio" in values:
                values["ratio"] = tuple(values["ratio"])
            params = PARAMS[generator](**values)
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"{path}: variant {number} is not complete ({error!r})")
        if name in variants:
            raise SystemExit(f"{path}: variant {name} is listed twice")
        try:
            bound(generator, params)
        except ValueError as error:
            raise SystemExit(f"{path}: variant {name}: {error}")
        variants[name] = (generator, params)
    return variants


def bound(generator, params):
    """Refuse what the generator refuses, then anything past the variants' own size bounds."""
    CHECKS[generator](params)
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if field.type is float and value > MAX_SIDE:
            raise ValueError(f"{field.name} = {value!r} um is over the variants' bound of {MAX_SIDE:g} um")
    devices = DEVICES[generator](params)
    if devices > MAX_DEVICES:
        raise ValueError(f"{generator} would draw {devices} devices, over the variants' bound of {MAX_DEVICES}")


def check_drawn(name, layout, cell):
    width, height = cell.bbox().width() * layout.dbu, cell.bbox().height() * layout.dbu
    if max(width, height) > MAX_SIDE:
        raise ValueError(f"variant {name}: the drawn cell is {width:.2f} x {height:.2f} um, over the variants' "
                         f"bound of {MAX_SIDE:g} um on a side")


def write_gds(variants, folder):
    for name, (generator, params) in variants.items():
        layout, cell, _ = importlib.import_module(f"nespi.cells.{generator}").draw(params)
        check_drawn(name, layout, cell)
        cell.name = name
        layout.write(str(folder / f"{name}.gds"))


def write_netlists(variants, folder):
    import hdl21 as h

    for name, (generator, params) in variants.items():
        module_name, function = NETLISTS[generator]
        module = getattr(importlib.import_module(f"nespi.netlists.{module_name}"), function)(params)
        module.name = name
        with (folder / f"{name}.spice").open("w") as out:
            out.write(f"* {name}: written by nespi.cells.variants from {generator} parameters\n")
            h.netlist(module, out, fmt="spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.cells.variants")
    parser.add_argument("cases")
    parser.add_argument("--gds", help="folder for the GDS files")
    parser.add_argument("--netlists", help="folder for the schematic netlists (run in .venv-hdl21)")
    parser.add_argument("--list", action="store_true", help="print the variant names")
    args = parser.parse_args(argv)
    variants = read(args.cases)
    if args.list:
        print(" ".join(variants))
    for folder, write in ((args.gds, write_gds), (args.netlists, write_netlists)):
        if not folder:
            continue
        try:
            write(variants, configs.prepare(folder, folder=True))
        except ValueError as error:
            raise SystemExit(f"nespi.cells.variants: {error}")
        except OSError as error:
            raise SystemExit(f"nespi.cells.variants: {configs.describe(error)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
