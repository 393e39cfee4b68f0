"""L, Q and R of a coil over a band, its self-resonance, and its two-port as a Touchstone file."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import outputs
from .model import F_MAX, TNOM, check_frequency

PORTS = {"diff": "differential", "se": "single-ended"}
MAX_POINTS = 10001
# The resonance search starts here and steps up in RESONANCE_STEPS log steps to F_MAX.
RESONANCE_FLOOR = 10e6
RESONANCE_STEPS = 400


def band(start, stop, points):
    """Frequencies from start to stop, both included, evenly spaced."""
    start, stop = check_frequency(start, "start"), check_frequency(stop, "stop")
    if not start < stop:
        raise ValueError(f"start = {start:g} Hz must lie below stop = {stop:g} Hz")
    if isinstance(points, bool) or not isinstance(points, int) or not 2 <= points <= MAX_POINTS:
        raise ValueError(f"points = {points!r} must be a whole number from 2 to {MAX_POINTS}")
    return np.linspace(start, stop, points)


def impedance(model, frequency, port, temp=TNOM):
    """Z across P1 and P2 (diff), or into P1 with P2 and VSS on ground (se)."""
    y = model.y_matrix(frequency, temp)
    if port == "se":
        return 1 / y[0, 0]
    if port != "diff":
        raise ValueError(f"port {port!r} is neither diff nor se")
    z = np.linalg.inv(y)
    return z[0, 0] + z[1, 1] - z[0, 1] - z[1, 0]


def impedances(model, frequencies, temp=TNOM):
    return {port: np.array([impedance(model, f, port, temp) for f in frequencies]) for port in PORTS}


def figures(z, frequencies):
    """L (H), Q and R (ohm) from Z."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    return {"l": z.imag / omega, "q": z.imag / z.real, "r": z.real}


def resonance(model, port, temp=TNOM):
    """Lowest frequency up to F_MAX where Im(Z) falls through zero, or None."""
    grid = np.geomspace(RESONANCE_FLOOR, F_MAX, RESONANCE_STEPS)
    reactance = np.array([impedance(model, f, port, temp).imag for f in grid])
    if not np.all(np.isfinite(reactance)):
        raise ValueError(f"the {PORTS[port]} impedance is not finite on the resonance grid")
    if reactance[0] <= 0:
        raise ValueError(f"the {PORTS[port]} impedance is not inductive at {RESONANCE_FLOOR / 1e6:g} MHz")
    falls = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    if not falls.size:
        return None
    low, high = grid[falls[0]], grid[falls[0] + 1]
    return brentq(lambda f: impedance(model, f, port, temp).imag, low, high, xtol=1.0, rtol=1e-9)


def resonances(model, temp=TNOM):
    return {port: resonance(model, port, temp) for port in PORTS}


def lowest(found):
    """The port with the lowest self-resonance and its frequency, or None when
    neither resonates up to F_MAX."""
    if not found:
        raise ValueError("no self-resonance to take the lowest of")
    for port, frequency in found.items():
        if frequency is not None and (isinstance(frequency, bool) or not isinstance(frequency, (int, float))
                                      or not math.isfinite(frequency) or frequency <= 0):
            raise ValueError(f"the {port} self-resonance is {frequency!r}, not a positive frequency")
    known = {port: frequency for port, frequency in found.items() if frequency is not None}
    if not known:
        return None
    port = min(known, key=known.get)
    return port, known[port]


def _resonance_text(frequency):
    return f"{frequency / 1e9:.3f} GHz" if frequency is not None else f"none up to {F_MAX / 1e9:g} GHz"


def report(name, frequencies, found, resonant):
    """Table of L, Q and R over the band, then the self-resonances."""
    lines = [f"  {'f GHz':>8s} | {'L diff nH':>10s} {'Q diff':>8s} {'R diff ohm':>11s} | "
             f"{'L se nH':>10s} {'Q se':>8s} {'R se ohm':>11s}"]
    diff, se = figures(found["diff"], frequencies), figures(found["se"], frequencies)
    for index, f in enumerate(frequencies):
        lines.append(f"  {f / 1e9:8.4f} | {diff['l'][index] * 1e9:10.3f} {diff['q'][index]:8.3f} "
                     f"{diff['r'][index]:11.3f} | {se['l'][index] * 1e9:10.3f} {se['q'][index]:8.3f} "
                     f"{se['r'][index]:11.3f}")
    lines.append(f"self-resonance of {name}")
    for port, label in PORTS.items():
        lines.append(f"  {label:14s} {_resonance_text(resonant[port])}")
    least = lowest(resonant)
    if least:
        lines.append(f"  lowest         {_resonance_text(least[1])} ({PORTS[least[0]]})")
    return lines


def touchstone(model, frequencies, path, temp=TNOM, comments=()):
    """Write the two-port, P1 and P2 referred to VSS, as S parameters in 50 ohm."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: a two-port Touchstone file must end in .s2p")
    network = model.network(frequencies, temp)
    network.comments = "\n".join(f" {line}" for line in comments)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        network.write_touchstone(str(path), skrf_comment=True)
    except OSError as error:
        raise ValueError(f"{path}: cannot write the Touchstone file ({error.strerror})") from None
    return path


def run(model, source, frequencies, temp=TNOM, corner="nom", name=None, touchstone_path=None, plot_path=None):
    """Print the sweep and write the Touchstone file and the plot that are asked for."""
    from . import netlist

    name = netlist.check_name(name or netlist.coil_name(model.geometry))
    found = impedances(model, frequencies, temp)
    resonant = resonances(model, temp)
    described = f"{name} ({netlist._geometry_line(model)}) at {temp:g} C, metal corner {corner}"
    print(f"{described}, from {source}")
    for line in report(name, frequencies, found, resonant):
        print(line)

    # both files or neither
    wanted = [path for path in (touchstone_path, plot_path) if path]
    with outputs.together(wanted) as staged:
        staged = dict(zip(wanted, staged))
        if touchstone_path:
            touchstone(model, frequencies, staged[touchstone_path], temp, [
                described,
                f"from {source}; P1 and P2 referred to VSS; Rs taken at each frequency",
            ])
        if plot_path:
            from ..views import coil_plot

            coil_plot.plot(f"{name}, {temp:g} C, metal {corner}", frequencies, found, resonant,
                           staged[plot_path], mark=model.frequency)
    for path in wanted:
        print(f"wrote {path}")
    return found, resonant


def ac_deck(name, include, frequencies, library, corner="tt", temp=TNOM):
    """ngspice deck printing the Z matrix of a coil subcircuit at each frequency,
    one port driven with 1 A and the other left open."""
    lines = [
        f"* Z matrix of {name}",
        f".lib {library} {corner}",
        f".include {include}",
        f".temp {temp:g}",
        f"x1 a1 b1 0 {name}",
        "i1 0 a1 dc 0 ac 1",
        "r1 a1 0 1e12",
        f"x2 a2 b2 0 {name}",
        "i2 0 b2 dc 0 ac 1",
        "r2 b2 0 1e12",
        ".control",
        "set num_threads=1",
    ]
    for index, f in enumerate(frequencies):
        lines.append(f"ac lin 1 {f:.10g} {f:.10g}")
        for entry, node in (("11", "a1"), ("21", "b1"), ("12", "a2"), ("22", "b2")):
            lines.append(f"let re{entry}_{index} = real(v({node}))")
            lines.append(f"let im{entry}_{index} = imag(v({node}))")
            lines.append(f"print re{entry}_{index} im{entry}_{index}")
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def read_z(text, count):
    """The Z matrices that ac_deck prints, one 2 x 2 matrix a frequency."""
    from .ngspice import read_values

    z = np.zeros((count, 2, 2), dtype=complex)
    for index in range(count):
        for row in (1, 2):
            for column in (1, 2):
                entry = f"{row}{column}_{index}"
                values = read_values(text, [f"re{entry}", f"im{entry}"])
                z[index, row - 1, column - 1] = complex(values[f"re{entry}"], values[f"im{entry}"])
    return z


def spice_z(model_file, name, frequencies, folder, corner="tt", temp=TNOM):
    """Z matrices of a written coil subcircuit from an ngspice .ac in its own folder."""
    from . import ngspice

    model_file = Path(model_file).resolve()
    if not model_file.is_file():
        raise ValueError(f"{model_file}: no model file")
    deck = ac_deck(name, model_file, frequencies, ngspice.kit_library(), corner, temp)
    return read_z(ngspice.run(deck, folder), len(frequencies))


def z_errors(reference, simulated, frequencies):
    """Relative error of every Z entry, percent of the entry's magnitude."""
    reference, simulated = np.asarray(reference), np.asarray(simulated)
    if reference.shape != simulated.shape or reference.shape != (len(frequencies), 2, 2):
        raise ValueError(f"Z matrices of shapes {reference.shape} and {simulated.shape} do not fit "
                         f"{len(frequencies)} frequencies")
    found = {}
    for index, f in enumerate(frequencies):
        for row in range(2):
            for column in range(2):
                expected = reference[index, row, column]
                found[f"z{row + 1}{column + 1} at {f / 1e9:g} GHz"] = \
                    float(100 * abs(simulated[index, row, column] - expected) / abs(expected))
    return found
