"""signoff benches on a copy of the extraction whose res_xhigh_po bodies carry the kit's temperature coefficient."""

import argparse
import re
import sys
from pathlib import Path

from .bias_measure import MeasureError, environment
from .cells import xres_model
from .cells.xres_params import DEFAULT, Params, widths
from .spiral.ngspice import NUMBER, SimulationError, read_values, run
from .stack import StackError
from .xres_temperature import ScaleError, resistor_corner, scale_file, temperature

ROOT = Path(__file__).resolve().parents[1]

# deck and the figures it must print
BENCHES = {
    "det_ac": ("benches/tb_det_ac.sp", ["bw_khz", "gain_db"]),
    "bias_op": ("benches/tb_bias_op.sp", ["core_na", "idd_ua", "ratio", "core_over_ptat", "r_kohm"]),
}

# A single bar of the PTAT array, on its own 10 mV, read in the same run. It
# fails the bench when the scaling did not reach the kit's model.
PROBE_LIMIT_PCT = 0.5
PROBE = ["* res_xhigh_po probe", "Xxres_probe xres_probe 0 0 {device} l={length:g}", "Vxres_probe xres_probe 0 10m"]
PROBE_READ = ["let xres_probe_ohm = 10m / -i(Vxres_probe)", "print xres_probe_ohm"]


def deck_body(path):
    """The deck's lines less its title and .end, with the probe bar added."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the deck ({error.strerror})") from None
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{path}: no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} .control lines, expected one")
    start = starts[0]
    first_op = next((index for index in range(start, len(body)) if body[index].strip().lower() == "op"), None)
    if first_op is None:
        raise MeasureError(f"{path}: no op in the control section, so the probe cannot be read")
    probe = [line.format(device=widths()[DEFAULT.w], length=DEFAULT.l) for line in PROBE]
    return body[:start] + probe + body[start:first_op + 1] + PROBE_READ + body[first_op + 1:]


def printed(text):
    """Every 'name = number' line that ngspice printed, in order; a name printed twice fails."""
    found = {}
    for name, value in re.findall(rf"^\s*(\w+)\s*=\s*{NUMBER}\s*$", text, re.M):
        if name in found:
            raise SimulationError(f"ngspice printed {name} twice")
        found[name] = float(value)
    return found


def probe_error_pct(measured, temp, process, res):
    """The probe bar against the kit's sum with the card's coefficients, in percent."""
    files = xres_model.model_files(process, res)
    unit = Params(w=DEFAULT.w, l=DEFAULT.l, units=1)
    expected = xres_model.resistance(unit, temp, files)
    return (measured / expected - 1) * 100


def check_probe(error_pct):
    if not abs(error_pct) <= PROBE_LIMIT_PCT:
        raise MeasureError(f"the probe bar reads {error_pct:+.3f} % off the kit's card with its coefficient, over "
                           f"{PROBE_LIMIT_PCT} %, so the bodies were not scaled as written")


def measure(bench, folder, header, netlist, temp, process, res):
    deck_path, required = BENCHES[bench]
    folder = Path(folder)
    scaled = folder / "scaled.spice"
    count, factor = scale_file(netlist, scaled, temp, res)
    deck = "\n".join([f"* {bench} with the res_xhigh_po temperature coefficient", f".include {header}",
                      f".include {scaled}", *deck_body(ROOT / deck_path), ".end"]) + "\n"
    output = run(deck, folder)
    values = printed(output)
    read_values(output, required + ["xres_probe_ohm"])
    error = probe_error_pct(values.pop("xres_probe_ohm"), temp, process, resistor_corner(res))
    check_probe(error)
    for name, value in values.items():
        print(f"{name} = {value:.10g}")
    print(f"body_factor = {factor:.6g}")
    print(f"bodies = {count}")
    print(f"probe_error_pct = {error:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.temperature_benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR", args.bench)) / args.bench
        header = environment("SIGNOFF_HEADER", args.bench)
        netlist = environment("SIGNOFF_NETLIST", args.bench)
        temp = temperature(environment("SIGNOFF_TEMP", args.bench))
        process = environment("SIGNOFF_PROCESS", args.bench)
        res = environment("SIGNOFF_RES", args.bench)
        measure(args.bench, folder, header, netlist, temp, process, res)
    except (MeasureError, ScaleError, SimulationError, xres_model.ModelError, StackError, OSError,
            ValueError) as error:
        print(f"temperature_benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
