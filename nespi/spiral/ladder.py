"""Distributed RLC ladder of the spiral, a yardstick for the lumped pi model."""

import math
import numbers
import sys

import numpy as np
from scipy.optimize import brentq

from ..stack import TNOM
from . import netlist, ngspice
from . import model as pi_model
from .model import F_MODEL

SECTIONS = 64
# The ladder's node matrix is dense, so time and memory grow with the square
# of the sections and faster. The figures settle to five digits by 256
# sections, and 1024 take about 35 s on one thread in 0.2 GB.
MAX_SECTIONS = 1024
SCAN_LOW, SCAN_HIGH = 10e6, 100e9     # Hz
SCAN_POINTS = 401                     # 100 per decade
FIGURES = ("l_diff", "q_diff", "l_se", "q_se")
RESONANCES = ("srf_diff", "srf_se")


# input checks

def check_sections(sections):
    if isinstance(sections, bool) or not isinstance(sections, numbers.Integral) or sections < 1:
        raise ValueError(f"sections = {sections!r} must be a whole number of at least 1")
    if sections > MAX_SECTIONS:
        raise ValueError(f"sections = {sections} is over the ladder's bound of {MAX_SECTIONS}")
    return int(sections)


def check_frequency(f, name="f"):
    if isinstance(f, bool) or not isinstance(f, numbers.Real) or not math.isfinite(f) or f <= 0:
        raise ValueError(f"{name} = {f!r} Hz must be a positive, finite frequency")
    return float(f)


def check_temperature(temp):
    if isinstance(temp, bool) or not isinstance(temp, numbers.Real) or not math.isfinite(temp):
        raise ValueError(f"temp = {temp!r} C must be a finite temperature")
    return float(temp)


# two-port figures

def figures_from_y(y, f):
    """L (H) and Q, differential and single-ended, of a two-port referred to VSS."""
    w = 2 * math.pi * f
    z = np.linalg.inv(y)
    z_diff = z[0, 0] + z[1, 1] - z[0, 1] - z[1, 0]
    z_se = 1 / y[0, 0]
    return {
        "l_diff": z_diff.imag / w, "q_diff": z_diff.imag / z_diff.real,
        "l_se": z_se.imag / w, "q_se": z_se.imag / z_se.real,
        "z_diff": z_diff, "z_se": z_se,
    }


def kron(y, ports):
    """Node admittance matrix reduced to the given nodes (Schur complement)."""
    ports = list(ports)
    inner = [node for node in range(len(y)) if node not in ports]
    y_ports = y[np.ix_(ports, ports)]
    if not inner:
        return y_ports
    return y_ports - y[np.ix_(ports, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, ports)])


# ladder

def shares(sections):
    """Each node's share of the shunt totals, trapezoidal, summing to one."""
    share = np.full(sections + 1, 1.0 / sections)
    share[[0, -1]] /= 2
    return share


def shunt_elements(model, sections):
    """Cox (F), Rsub (ohm) and Csub (F) of every node, P1 first."""
    share = shares(sections)
    conductance = 1 / model.rsub1 + 1 / model.rsub2
    return share * (model.cox1 + model.cox2), 1 / (share * conductance), share * (model.csub1 + model.csub2)


def ladder_y(model, f, temp=TNOM, sections=SECTIONS, rs=None):
    """Two-port admittance of the ladder, both ports referred to VSS.

    Ls and Rs are cut into equal sections, and the pi model's shunt totals
    are spread over the section nodes with half a share at each end. Cp
    stays lumped across the ports as in the pi model.
    """
    sections = check_sections(sections)
    f = check_frequency(f)
    temp = check_temperature(temp)
    w = 2 * math.pi * f
    rs = model.rs(f, temp) if rs is None else rs

    # series sections
    series = sections / (rs + 1j * w * model.ls)
    nodes = np.zeros((sections + 1, sections + 1), dtype=complex)
    left, right = np.arange(sections), np.arange(1, sections + 1)
    nodes[left, left] += series
    nodes[right, right] += series
    nodes[left, right] -= series
    nodes[right, left] -= series

    # shunt branch at every node
    cox, rsub, csub = shunt_elements(model, sections)
    nodes[np.diag_indices(sections + 1)] += 1 / (1 / (1j * w * cox) + rsub / (1 + 1j * w * rsub * csub))

    # leads and bare coil into the substrate, at the ports as in the pi model
    nodes[0, 0] += model.bare_shunt(1, f)
    nodes[-1, -1] += model.bare_shunt(2, f)

    # Cp across the ports
    cp = 1j * w * model.cp
    nodes[0, 0] += cp
    nodes[-1, -1] += cp
    nodes[0, -1] -= cp
    nodes[-1, 0] -= cp

    return kron(nodes, [0, sections])


# self-resonance

def self_resonance(y_of_f):
    """Lowest frequencies (Hz) where Im(Z) turns from positive to negative,
    differential and single-ended, for a two-port given as Y(f)."""
    frequencies = np.geomspace(SCAN_LOW, SCAN_HIGH, SCAN_POINTS)
    scanned = [figures_from_y(y_of_f(f), f) for f in frequencies]
    found = {}
    for name, impedance in (("srf_diff", "z_diff"), ("srf_se", "z_se")):
        def reactance(f):
            return figures_from_y(y_of_f(f), f)[impedance].imag

        values = [figures[impedance].imag for figures in scanned]

        # A coil that is not inductive at the bottom of the scan resonates
        # below it, so refuse rather than report a later crossing.
        if values[0] <= 0:
            raise ValueError(f"{name}: Im(Z) is not positive at {SCAN_LOW:g} Hz, "
                             f"the self-resonance lies below the scan")
        for low, high, x_low, x_high in zip(frequencies, frequencies[1:], values, values[1:]):
            if x_low > 0 >= x_high:
                found[name] = float(high) if x_high == 0 else brentq(reactance, low, high, xtol=1.0, rtol=1e-10)
                break
        else:
            raise ValueError(f"{name}: Im(Z) does not cross zero between {SCAN_LOW:g} and {SCAN_HIGH:g} Hz")
    return found


def pi_resonance(model, temp=TNOM):
    temp = check_temperature(temp)
    return self_resonance(lambda f: model.y_matrix(f, temp))


def ladder_resonance(model, temp=TNOM, sections=SECTIONS):
    temp = check_temperature(temp)
    sections = check_sections(sections)
    return self_resonance(lambda f: ladder_y(model, f, temp, sections))


# comparison

def compare(model, sections=SECTIONS, f=F_MODEL, temp=TNOM):
    """Figures of the pi model and of the ladder, and the pi model's error in percent."""
    sections = check_sections(sections)
    f = pi_model.check_frequency(f, "f")
    temp = pi_model.check_temperature(temp)

    pi = figures_from_y(model.y_matrix(f, temp), f)
    pi.update(pi_resonance(model, temp))
    ladder = figures_from_y(ladder_y(model, f, temp, sections), f)
    ladder.update(ladder_resonance(model, temp, sections))

    keep = FIGURES + RESONANCES
    return {
        "sections": sections, "f": f, "temp": temp,
        "pi": {name: float(pi[name]) for name in keep},
        "ladder": {name: float(ladder[name]) for name in keep},
        "error_pct": {name: 100 * float(pi[name] / ladder[name] - 1) for name in keep},
    }


def report(model, sections=SECTIONS, f=F_MODEL, temp=TNOM):
    """compare() as 'name = number' lines, L in nH and SRF in GHz."""
    found = compare(model, sections, f, temp)
    units = {"l_diff": ("nh", 1e9), "l_se": ("nh", 1e9), "srf_diff": ("ghz", 1e-9), "srf_se": ("ghz", 1e-9)}
    lines = [f"sections = {found['sections']}", f"f_ghz = {found['f'] * 1e-9:.6g}", f"temp_c = {found['temp']:.6g}"]
    for label in ("pi", "ladder"):
        for name, value in found[label].items():
            unit, scale = units.get(name, (None, 1.0))
            lines.append(f"{label}_{name}{'_' + unit if unit else ''} = {value * scale:.6g}")
    for name, value in found["error_pct"].items():
        lines.append(f"{name}_error_pct = {value:.6g}")
    return lines


# SPICE view

def spice(model, sections=SECTIONS, f=F_MODEL, temp=TNOM, cell="nespi_spiral", source="the pi model"):
    """The ladder as a subcircuit of ideal R, L and C on P1 P2 VSS, with Rs held at f.

    The cell is called nespi_spiral by default, so netlist.ac_deck can drive it
    in place of the extracted spiral.
    """
    sections = check_sections(sections)
    f = check_frequency(f)
    temp = check_temperature(temp)
    rs = model.rs(f, temp)
    cox, rsub, csub = shunt_elements(model, sections)

    def node(k):
        return "P1" if k == 0 else "P2" if k == sections else f"n{k}"

    lines = [
        f"* {cell}: {sections}-section ladder ({netlist._geometry_line(model)})",
        f"* generated by nespi.spiral.ladder from {source}",
        f"* Rs at {f / 1e9:g} GHz and {temp:g} C, held fixed",
        f".subckt {cell} P1 P2 VSS",
    ]
    for k in range(sections):
        lines.append(f"R{k} {node(k)} m{k} {rs / sections:.12g}")
        lines.append(f"L{k} m{k} {node(k + 1)} {model.ls / sections:.12g}")
    for k in range(sections + 1):
        lines.append(f"Cox{k} {node(k)} s{k} {cox[k]:.12g}")
        lines.append(f"Rsub{k} s{k} VSS {rsub[k]:.12g}")
        lines.append(f"Csub{k} s{k} VSS {csub[k]:.12g}")
    for port, name in ((1, "P1"), (2, "P2")):
        if getattr(model, f"coxb{port}"):
            lines.append(f"Coxb{port} {name} b{port} {getattr(model, f'coxb{port}'):.12g}")
            lines.append(f"Rbare{port} b{port} VSS {getattr(model, f'rbare{port}'):.12g}")
            lines.append(f"Cbare{port} b{port} VSS {getattr(model, f'cbare{port}'):.12g}")
    lines.append(f"Cp P1 P2 {model.cp:.12g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# signoff bench: the extracted spiral against the ladder at the run's corner

def main(argv=None):
    from . import compare

    folder, includes, temp, model = compare.corner_run("ladder")
    z_diff, z_se = ngspice.ac(includes, folder / "ladder")
    compare.report(compare.errors(z_diff, z_se, figures_from_y(ladder_y(model, F_MODEL, temp), F_MODEL)),
                   "lq_error_pct")
    return 0


if __name__ == "__main__":
    sys.exit(main())
