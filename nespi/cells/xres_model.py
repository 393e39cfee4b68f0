"""Hand value of nespi_xres_array from the kit's res_xhigh_po model: sheet resistance times squares plus two heads."""

import argparse
import re
import sys
from pathlib import Path

from ..stack import StackError, kit_dir
from .gate_cap import Evaluator, GateCapError, read_params
from .xres_params import CONFIGS, DEFAULT, DEVICE, check


class ModelError(RuntimeError):
    pass


def model_files(process="tt", res="nom", pdk_root=None, pdk=None):
    """The files that signoff's deck of this process and resistor corner includes for res_xhigh_po."""
    try:
        base = kit_dir(pdk_root, pdk) / "libs.tech/combined/continuous"
    except StackError as error:
        raise ModelError(str(error)) from None
    return {"models": base / "models_resistors.spice", "global": base / "models_global.spice",
            "res": base / f"parameters_res_{res}.spice", "fet": base / f"parameters_fet_{process}.spice"}


def read_subckt(path):
    """The subcircuit's .param values and its .model cards, as text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the model file ({error.strerror})") from None
    body = re.search(rf"^\.subckt\s+{DEVICE}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ModelError(f"{path}: no subcircuit {DEVICE}")
    params, inside = {}, False
    for line in body.group(0).splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("*"):
            continue
        if line.lower().startswith(".param"):
            inside, line = True, "+" + line[len(".param"):]
        elif not line.startswith("+"):
            inside = False
        if inside:
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[1:]):
                params[name] = (value, path)
    models = {name: dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", rest))
              for name, rest in re.findall(r"^\.model\s+(\w+)\s+r\s+(.*)$", body.group(0), re.M | re.I)}
    return params, models


def terms(p=DEFAULT, files=None):
    """Sheet resistance, effective length and width, head resistance and the temperature coefficients."""
    check(p)
    files = files or model_files()
    params, models = read_subckt(files["models"])
    try:
        params.update(read_params(files["global"], files["res"], files["fet"]))
        evaluator = Evaluator(params)
        evaluator.values.update(w=p.w, l=p.l, mult=1.0)

        # rbody0 = {RS*leff/(WIDTH)}: the sheet's parameter and the width the squares are counted on
        found = re.fullmatch(r"\{\s*(\w+)\s*\*\s*leff\s*/\s*\((.*)\)\s*\}", params.get("rbody0", ("",))[0])
        if not found:
            raise ModelError(f"{files['models']}: rbody0 of {DEVICE} is not RS*leff/(width)")
        values = {"rs": evaluator.name(found.group(1)), "leff": evaluator.name("leff"),
                  "width": evaluator.expression(found.group(2), f"{files['models']}: width of rbody0"),
                  "rbody": evaluator.name("rbody"), "rhead": evaluator.name("rhead")}
        for name, key in (("resbody", "body"), ("reshead", "head")):
            if name not in models:
                raise ModelError(f"{files['models']}: no .model {name} in {DEVICE}")
            for coefficient in ("tc1", "tc2", "tnom"):
                if coefficient not in models[name]:
                    raise ModelError(f"{files['models']}: .model {name} has no {coefficient}")
                values[f"{coefficient}_{key}"] = evaluator.expression(models[name][coefficient],
                                                                      f"{files['models']}: {name} {coefficient}")
    except GateCapError as error:
        raise ModelError(str(error)) from None
    return values


def scale(values, key, temp):
    dt = temp - values[f"tnom_{key}"]
    return 1 + values[f"tc1_{key}"] * dt + values[f"tc2_{key}"] * dt * dt


def resistance(p=DEFAULT, temp=27.0, files=None):
    """P to N in ohm at a small voltage: each unit is Rs * leff / width plus a head at each end."""
    values = terms(p, files)
    unit = (values["rs"] * values["leff"] / values["width"] * scale(values, "body", temp)
            + 2 * values["rhead"] * scale(values, "head", temp))
    return unit * p.units if p.connection == "series" else unit / p.units


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.cells.xres_model")
    parser.add_argument("--config", choices=sorted(CONFIGS), default="ptat")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--res", default="nom", choices=("nom", "high", "low"))
    args = parser.parse_args(argv)
    p = CONFIGS[args.config]
    try:
        files = model_files(args.process, args.res)
        for name, value in terms(p, files).items():
            print(f"{name} = {value:.6g}")
        at = {temp: resistance(p, temp, files) for temp in (-40.0, 27.0, 85.0)}
    except ModelError as error:
        print(f"xres_model: {error}", file=sys.stderr)
        return 1
    print(f"r_hand_kohm = {at[27.0] / 1e3:.6g}")
    print(f"cold_rise_hand_pct = {(at[-40.0] / at[27.0] - 1) * 100:.4g}")
    print(f"hot_fall_hand_pct = {(1 - at[85.0] / at[27.0]) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
