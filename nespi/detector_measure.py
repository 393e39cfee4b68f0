"""signoff bench of nespi_detector that needs its netlist: currents, margins and offset at the operating point."""

import argparse
import math
import sys
from pathlib import Path

from .bias_measure import MeasureError, devices, environment, margins, thermal_voltage
from .spiral.ngspice import SimulationError, read_values, run

CELL = "nespi_detector"
IBIAS_NA = 100.0
STEP_MV = 1.0           # at DET, either way, for the DC gain
DET_OHMS = 10e6         # DET to VB, standing in for the coil's DC path
GATES = {"mn0": "IBIAS", "mn1": "DET", "mn2": "VB"}
KEYS = ("vds", "vdsat", "id", "gm", "gds")

# 100 nA into IBIAS and DET at VB through 10 Mohm. The DC gain steps the
# source in series with that resistor, so no current reaches VB.
BENCH = f"""Vdd vdd 0 {{vdd}}
XDUT vdd 0 det vb ibias outp outn {CELL}
Vbias vdd ibias_src 0
Ibias ibias_src ibias {IBIAS_NA:g}n
Vstep step vb dc 0
Rdet step det {DET_OHMS:g}
"""


def groups(found):
    """Working units of MN0, MN1 and MN2, told apart by their gates."""
    units = {name: [device for device in found if not device.dummy() and device.gate == gate]
             for name, gate in GATES.items()}
    for name, members in units.items():
        if not members:
            raise MeasureError(f"no {name.upper()} unit (gate {GATES[name]}) in {CELL}")
    drains = {name: {device.drain for device in members} for name, members in units.items()}
    for name in ("mn1", "mn2"):
        if len(drains[name]) != 1 or drains[name] & {"VDD", "VSS"}:
            raise MeasureError(f"{name.upper()} units drain into {', '.join(sorted(drains[name]))}, expected one inner net")
    if drains["mn1"] == drains["mn2"]:
        raise MeasureError("MN1 and MN2 share their drain net")
    return units, drains["mn1"].pop(), drains["mn2"].pop()


def op_deck(header, netlist, found, drain_p, drain_n):
    step = STEP_MV * 1e-3
    lines = [f"* {CELL} operating point, DC gain and offset", f".include {header}", f".include {netlist}", BENCH,
             ".control", "set num_threads=1", "op"]
    for device in found:
        if device.dummy():
            continue
        for key in KEYS:
            lines.append(f"let {key}_{device.name.lower()} = {device.probe()}[{key}]")
            lines.append(f"print {key}_{device.name.lower()}")
    lines += ["let idd = -i(vdd) - i(vbias)", "let ibias = i(vbias)",
              f"let v_dp = v(xdut.{drain_p.lower()})", f"let v_dn = v(xdut.{drain_n.lower()})",
              "let v_vb = v(vb)", "let v_vdd = v(vdd)", "let v_out = v(outp) - v(outn)",
              "print idd ibias v_dp v_dn v_vb v_vdd v_out"]
    for label, sign in (("up", 1), ("down", -1)):
        lines += [f"alter vstep dc = {sign * step:g}", "op",
                  f"let out_{label} = v(outp) - v(outn)", f"let in_{label} = v(det) - v(vb)",
                  f"print out_{label} in_{label}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(found, values, temp):
    """The operating-point figures from the probed values, in the units they are printed in."""
    units, _, _ = groups(found)
    current = {}
    for name, members in units.items():
        total = 0.0
        for device in members:
            value = values.get(f"id_{device.name.lower()}")
            if value is None or not math.isfinite(value):
                raise MeasureError(f"no drain current for {device.name}")
            total += abs(value)
        current[name] = total
    if current["mn0"] <= 0:
        raise MeasureError("MN0 carries no current")
    gm = gds = 0.0
    for device in units["mn1"]:
        for key in ("gm", "gds"):
            value = values.get(f"{key}_{device.name.lower()}")
            if value is None or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"no {key} for {device.name}")
        gm += values[f"gm_{device.name.lower()}"]
        gds += values[f"gds_{device.name.lower()}"]
    load = (values["v_vdd"] - values["v_dp"]) / current["mn1"]
    swing = values["in_up"] - values["in_down"]
    if not swing > 0:
        raise MeasureError(f"the DC step moved DET by {swing:g} V")
    gain = -(values["out_up"] - values["out_down"]) / swing
    if gain <= 0:
        raise MeasureError(f"OUTP - OUTN rises with DET (gain {gain:g}); MN1 must pull OUTP down")
    smallest, device = margins(found, values, temp)[0]
    return {
        "i_mn0_na": current["mn0"] / 1e-9,
        "i_mn1_na": current["mn1"] / 1e-9,
        "i_mn2_na": current["mn2"] / 1e-9,
        "ratio_mn1": current["mn1"] / current["mn0"],
        "ratio_mn2": current["mn2"] / current["mn0"],
        "ir_l_p_mv": (values["v_vdd"] - values["v_dp"]) / 1e-3,
        "ir_l_n_mv": (values["v_vdd"] - values["v_dn"]) / 1e-3,
        "v_dp": values["v_dp"],
        "v_dn": values["v_dn"],
        "v_vb": values["v_vb"],
        "margin_mv": smallest / 1e-3,
        "idd_ua": values["idd"] / 1e-6,
        "ibias_na": values["ibias"] / 1e-9,
        "gm_mn1_us": gm / 1e-6,
        "gds_mn1_ns": gds / 1e-9,
        "r_l_mohm": load / 1e6,
        "gm_r_l": gm * load,
        "n_mn1": current["mn1"] / (gm * thermal_voltage(temp)),
        "gain_dc": gain,
        "vos_mv": values["v_out"] / 1e-3,
        "vos_in_mv": values["v_out"] / gain / 1e-3,
    }, device


def measure_op(folder, header, netlist_path, temp):
    found = devices(Path(netlist_path).read_text(), CELL)
    _, drain_p, drain_n = groups(found)
    output = run(op_deck(header, netlist_path, found, drain_p, drain_n), folder)
    names = [f"{key}_{device.name.lower()}" for device in found if not device.dummy()
             for key in KEYS]
    names += ["idd", "ibias", "v_dp", "v_dn", "v_vb", "v_vdd", "v_out", "out_up", "in_up", "out_down", "in_down"]
    values, device = figures(found, read_values(output, names), temp)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"margin_device: {device.name} (drain {device.drain}, gate {device.gate}), "
          f"vds {read_values(output, ['vds_' + device.name.lower()])['vds_' + device.name.lower()]:.4g} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nespi.detector_measure")
    parser.add_argument("bench", choices=("op",))
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR", args.bench)) / args.bench
        measure_op(folder, environment("SIGNOFF_HEADER", args.bench), environment("SIGNOFF_NETLIST", args.bench),
                   float(environment("SIGNOFF_TEMP", args.bench)))
    except (MeasureError, SimulationError, OSError, ValueError) as error:
        print(f"detector_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
