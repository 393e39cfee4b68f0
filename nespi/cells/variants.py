"""Primitive variants from a cases file: GDS in .venv, or netlists in .venv-hdl21."""

import argparse
import importlib
import sys
import tomllib
from pathlib import Path

from .mim_array_params import MimParams
from .params import MirrorParams, PairParams
from .pnp_array_params import Params as PnpParams
from .xres_params import Params as XresParams

PARAMS = {"mirror": MirrorParams, "ccpair": PairParams, "mim_array": MimParams, "xres_array": XresParams,
          "pnp_array": PnpParams}
# Hdl21 module and function of each generator
NETLISTS = {"mirror": ("mos", "mirror"), "ccpair": ("mos", "ccpair"), "mim_array": ("mim_array", "mim_array"),
            "xres_array": ("xres_array", "xres_array"), "pnp_array": ("pnp_array", "pnp_array")}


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
        variants[name] = (generator, params)
    return variants


def write_gds(variants, folder):
    for name, (generator, params) in variants.items():
        layout, cell, _ = importlib.import_module(f"nespi.cells.{generator}").draw(params)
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
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            write(variants, Path(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
