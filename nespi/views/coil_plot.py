"""L and Q of one coil against frequency, differential and single-ended, as a PNG file."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ..spiral import sweep  # noqa: E402

SOURCE = "nespi spiral sweep"


def broken(frequencies, l_values, *others):
    """The curves with a NaN put between neighbours whose L has opposite signs, so
    that no line is drawn through a resonance."""
    frequencies = np.asarray(frequencies, dtype=float)
    curves = [np.asarray(values, dtype=float) for values in (l_values, *others)]
    if any(len(values) != len(frequencies) for values in curves):
        raise ValueError("every curve must hold one value for each frequency")
    flips = np.flatnonzero(np.sign(curves[0][:-1]) * np.sign(curves[0][1:]) < 0) + 1
    return (np.insert(frequencies, flips, np.nan),
            *(np.insert(values, flips, np.nan) for values in curves))


def plot(title, frequencies, found, resonant, path, mark=None):
    """found holds Z against frequencies for each port, resonant each port's self-resonance."""
    path = Path(path)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0))
    l_peak = q_peak = 0.0
    for port, label in sweep.PORTS.items():
        values = sweep.figures(found[port], frequencies)
        x, l_values, q_values = broken(frequencies, values["l"], values["q"])
        line, = top.plot(x / 1e9, l_values * 1e9, label=label)
        bottom.plot(x / 1e9, q_values, color=line.get_color(), label=label)
        inductive = values["l"] > 0
        if inductive.any():
            l_peak = max(l_peak, float(np.max(values["l"][inductive])))
            q_peak = max(q_peak, float(np.max(values["q"][inductive])))
        frequency = resonant.get(port)
        if frequency is not None and frequencies[0] <= frequency <= frequencies[-1]:
            for axes in (top, bottom):
                axes.axvline(frequency / 1e9, color=line.get_color(), lw=0.8, ls="--")

    # Past a resonance L and Q run off to large values, so the axes keep to the
    # inductive part and show the capacitive side at the same scale.
    if l_peak:
        top.set_ylim(-1.2 * l_peak * 1e9, 1.2 * l_peak * 1e9)
        bottom.set_ylim(-1.2 * q_peak, 1.2 * q_peak)
    top.set_ylabel("L = Im(Z)/ω (nH)")
    bottom.set_ylabel("Q = Im(Z)/Re(Z)")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        if mark is not None and frequencies[0] <= mark <= frequencies[-1]:
            axes.axvline(mark / 1e9, color="grey", lw=0.8, ls=":")
        axes.axhline(0, color="black", lw=0.5)
        axes.grid(True, lw=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(title)
    figure.text(0.99, 0.005, f"made by {SOURCE}; dotted: model frequency, dashed: self-resonance",
                ha="right", va="bottom", fontsize=7, color="grey")

    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=110, metadata={"Software": SOURCE})
    except OSError as error:
        raise ValueError(f"{path}: cannot write the plot ({error.strerror})") from None
    finally:
        plt.close(figure)
    return path
