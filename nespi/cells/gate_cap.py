"""Hand calculation of nespi_ccpair side A gate capacitance at tt from the kit's nfet_01v8 model."""

import argparse
import ast
import math
import re
import sys
from pathlib import Path

from ..stack import StackError, kit_dir
from .params import PairParams

EPSILON_0 = 8.854187817e-12     # F/m
EPSILON_SI = 11.7 * EPSILON_0
Q = 1.602176634e-19             # C
K_BOLTZMANN = 1.380649e-23      # J/K
NI = 1.45e16                    # m^-3, silicon at 300 K
FREQUENCY = 0.85e9

# the nominal run, as signoff's tt deck sets it
SWITCHES = {"MC_MM_SWITCH": 0.0, "MC_PR_SWITCH": 0.0, "corner_factor": 1.0,
            "process_mc_factor": 1.0, "mismatch_factor": 1.0}
FUNCTIONS = {"agauss": lambda *a: 0.0, "gauss": lambda *a: 0.0, "exp": math.exp,
             "sqrt": math.sqrt, "log": math.log, "abs": abs, "min": min, "max": max}

# binning and geometry terms the sum leaves out; each must be zero in the bin
ZERO_TERMS = ("ll", "lw", "lwl", "wl", "ww", "wwl", "llc", "lwc", "lwlc", "wlc", "wwc", "wwlc", "dwg", "dwb")


class GateCapError(RuntimeError):
    pass


def model_files(pdk_root=None, pdk=None):
    """The continuous models and tt parameters that signoff's tt deck includes."""
    try:
        base = kit_dir(pdk_root, pdk) / "libs.tech/combined/continuous"
    except StackError as error:
        raise GateCapError(str(error)) from None
    return {"models": base / "models_fet.spice", "global": base / "models_global.spice",
            "corner": base / "parameters_fet_tt.spice"}


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GateCapError(f"{path}: cannot read the model file ({error.strerror})") from None


# parameters and expressions

def read_params(*paths):
    """Every '.param name = value' and '+ name = value' line of the files, one a line."""
    found = {}
    for path in paths:
        inside = False
        for line in _read(path).splitlines():
            line = line.split(";")[0].strip()
            if line.startswith("*"):
                continue
            if line.lower().startswith(".param"):
                inside = True
                line = "+" + line[len(".param"):]
            elif not line.startswith("+"):
                inside = False
            if inside and "=" in line:
                name, _, value = line[1:].partition("=")
                found[name.strip()] = (value.strip(), path)
    return found


class Evaluator:
    def __init__(self, params):
        self.params = params
        self.values = dict(SWITCHES)
        self.open = set()

    def name(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.params:
            raise GateCapError(f"parameter {name} is not defined in any model file read")
        if name in self.open:
            raise GateCapError(f"parameter {name} is defined in terms of itself")
        self.open.add(name)
        text, path = self.params[name]
        self.values[name] = self.expression(text, f"{path}: {name}")
        self.open.discard(name)
        return self.values[name]

    def expression(self, text, where):
        source = text.replace("{", "(").replace("}", ")").replace("'", "")
        try:
            tree = ast.parse(source, mode="eval")
            value = self._node(tree.body)
        except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError) as error:
            raise GateCapError(f"{where} = {text!r} cannot be read ({error})") from None
        if not math.isfinite(value):
            raise GateCapError(f"{where} = {text!r} is not finite")
        return value

    def _node(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.name(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = self._node(node.left), self._node(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return float(operations[type(node.op)]())
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return float(FUNCTIONS[node.func.id.lower()](*[self._node(item) for item in node.args]))
        raise ValueError(f"unexpected {ast.dump(node)[:40]}")


# the bin

def read_bin(path, w, l, subckt="sky130_fd_pr__nfet_01v8"):
    """(bin name, {parameter: text}) of the model bin that holds W and L (metres)."""
    text = _read(path)
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise GateCapError(f"{path}: no subcircuit {subckt}")
    bins = {}
    for block in re.split(r"^(?=\.model\s)", body.group(0), flags=re.M)[1:]:
        name = block.split()[1]
        bins[name] = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", "\n".join(
            line[1:] for line in block.splitlines() if line.startswith("+"))))
    if not bins:
        raise GateCapError(f"{path}: {subckt} holds no .model bins")
    holding = []
    for name, values in bins.items():
        try:
            limits = [float(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise GateCapError(f"{path}: bin {name} has no readable lmin, lmax, wmin and wmax") from None
        if limits[0] <= l < limits[1] and limits[2] <= w < limits[3]:
            holding.append(name)
    if len(holding) != 1:
        raise GateCapError(f"{path}: {len(holding)} bins of {subckt} hold W {w * 1e6:g} um, L {l * 1e6:g} um")
    return holding[0], bins[holding[0]]


class Bin:
    def __init__(self, path, name, texts, evaluator):
        self.path, self.name, self.texts, self.evaluator = path, name, texts, evaluator

    def __getitem__(self, key):
        if key not in self.texts:
            raise GateCapError(f"{self.path}: bin {self.name} has no {key}")
        return self.evaluator.expression(self.texts[key], f"{self.path}: bin {self.name} {key}")

    def get(self, key, default=0.0):
        return self[key] if key in self.texts else default

    def binned(self, key, leff, weff):
        """P0 + PL/Leff + PW/Weff + PP/(Leff Weff), in the bin's own unit."""
        scale = 1e6 if self.get("binunit", 1.0) == 1.0 else 1.0
        leff, weff = leff * scale, weff * scale
        return (self[key] + self.get("l" + key) / leff + self.get("w" + key) / weff
                + self.get("p" + key) / (leff * weff))


# the hand calculation

def terms(vgs, p=PairParams(), temp=27.0, files=None):
    """The sum's terms in farads for all units of one side, and the working numbers."""
    if not math.isfinite(vgs):
        raise GateCapError(f"vgs = {vgs!r} is not a bias in volts")
    files = files or model_files()
    w, l = p.w * 1e-6, p.l * 1e-6
    name, texts = read_bin(files["models"], w, l)
    model = Bin(files["models"], name, texts, Evaluator(read_params(files["global"], files["corner"])))
    for key in ZERO_TERMS:
        if model.get(key) != 0.0:
            raise GateCapError(f"{files['models']}: bin {name} sets {key} = {model[key]:g}, which the sum leaves out")

    # oxide and areas
    cox = model["epsrox"] * EPSILON_0 / model["toxe"]
    wcv = w + model.get("xw") - 2 * model["dwc"]
    lcv = l + model.get("xl") - 2 * model["dlc"]
    leff, weff = l - 2 * model["lint"], w - 2 * model["wint"]
    c_channel_area = cox * wcv * lcv

    # threshold at Vbs = 0 and the slope factors
    tnom = model["tnom"] + 273.15
    kelvin = temp + 273.15
    ut_nom, ut = K_BOLTZMANN * tnom / Q, K_BOLTZMANN * kelvin / Q
    phi = 0.4 + ut_nom * math.log(model["ndep"] * 1e6 / NI) + model.get("phin")
    k1 = model.binned("k1", leff, weff)
    vth = (model.binned("vth0", leff, weff)
           + k1 * math.sqrt(phi) * (math.sqrt(1 + model["lpe0"] / leff) - 1)
           + model["k3"] * model["toxe"] * phi / (weff + model["w0"])
           + model.binned("kt1", leff, weff) * (kelvin / tnom - 1))
    xdep = math.sqrt(2 * EPSILON_SI * phi / (Q * model["ndep"] * 1e6))
    n = 1 + model.binned("nfactor", leff, weff) * EPSILON_SI / xdep / cox
    m = 1 + k1 / (2 * math.sqrt(phi))

    # The CV model's channel charge turns on around vth + voffcv (0.17 V below the I-V
    # threshold) over n * noff * U_T, so weak inversion already carries most of it.
    share = 1 / (1 + math.exp(-(vgs - vth - model["voffcv"]) / (n * model["noff"] * ut)))

    # channel in saturation, two thirds of the area; body from k1 in weak inversion
    units = p.units
    result = {
        "channel": units * c_channel_area * share * 2 / 3,
        "body": units * c_channel_area * (1 - share) * (m - 1) / m,
        "overlap": units * (model["cgso"] + model["cgdo"]) * wcv,
        "fringe": units * 2 * model["cf"] * wcv,
    }
    working = {"bin": name, "file": str(files["models"]), "cox": cox, "wcv": wcv, "lcv": lcv,
               "c_area": c_channel_area, "vth": vth, "phi": phi, "n": n, "m": m, "share": share,
               "units": units, "vgs": vgs, "temp": temp}
    return result, working


def report(result, working):
    cox, wcv, lcv = working["cox"], working["wcv"], working["lcv"]
    print(f"model bin {working['bin']} of {working['file']}")
    print(f"cox = {cox * 1e3:.4g} fF/um2, Wcv = {wcv * 1e6:.5g} um, Lcv = {lcv * 1e6:.5g} um, "
          f"Cox Wcv Lcv = {working['c_area'] * 1e15:.4g} fF a unit, {working['units']} units")
    print(f"vgs = {working['vgs']:.4g} V, vth = {working['vth']:.4g} V, phi = {working['phi']:.4g} V, "
          f"n = {working['n']:.4g}, m = {working['m']:.4g}, channel share = {working['share']:.4g}")
    for name, value in result.items():
        print(f"{name}_ff = {value * 1e15:.4g}")
    print(f"c_gate_hand_ff = {sum(result.values()) * 1e15:.4g}")


def within(simulated, hand, limit_pct=20.0):
    """Percent error of the simulated figure against the hand figure, refused past the limit."""
    for label, value in (("simulated", simulated), ("hand", hand)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} gate capacitance is {value!r}, not a positive number")
    error = 100 * (simulated / hand - 1)
    if abs(error) > limit_pct:
        raise GateCapError(f"simulated {simulated:.4g} fF is {error:+.3g} % off the hand {hand:.4g} fF, "
                           f"past {limit_pct:g} %")
    return error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.cells.gate_cap")
    parser.add_argument("--vgs", type=float, required=True, help="gate-source bias in V (VB of the bench)")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    try:
        report(*terms(args.vgs, temp=args.temp))
    except GateCapError as error:
        print(f"gate_cap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
