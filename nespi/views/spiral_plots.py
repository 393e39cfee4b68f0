"""L and Q of the default spiral against frequency, and its match over the search's points, as PNG files."""

import argparse
import dataclasses
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

from ..spiral import layout, match, sizer  # noqa: E402
from ..stack import read_stack  # noqa: E402

SCRIPT = "nespi/views/spiral_plots.py"
FREQUENCIES = np.linspace(0.1e9, 3.0e9, 146)
BAND = np.linspace(0.6e9, 1.1e9, 101)


def _footer(figure, title):
    figure.suptitle(title)
    figure.text(0.99, 0.005, f"made by {SCRIPT}", ha="right", va="bottom", fontsize=7, color="grey")


def _save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, metadata={"Software": SCRIPT})
    plt.close(figure)
    print(f"wrote {path}")


def inductance_plot(params, stack, path):
    model = sizer.model_of(params, stack, 0.85e9, exact=True)
    found = {port: np.array([sizer.impedance(model, f, port) for f in FREQUENCIES]) for port in ("diff", "se")}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0))
    for port, label in (("diff", "differential"), ("se", "single-ended, P2 on ground")):
        z = found[port]
        top.plot(FREQUENCIES / 1e9, z.imag / (2 * np.pi * FREQUENCIES) * 1e9, label=label)
        bottom.plot(FREQUENCIES / 1e9, z.imag / z.real, label=label)
    top.set_ylabel("L = Im(Z)/ω (nH)")
    top.set_ylim(0, 3 * model.ls * 1e9)
    bottom.set_ylabel("Q = Im(Z)/Re(Z)")
    bottom.set_ylim(-2, None)
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.axvline(0.85, color="grey", lw=0.8, ls=":")
        axes.grid(True, lw=0.3)
        axes.legend(fontsize=8)
    _footer(figure, f"nespi_spiral n {params.n}, w {params.w:g} um, s {params.s:g} um, r {params.r:g} um, 27 C")
    _save(figure, path)


def match_band(pick, kit, circuit, band=BAND):
    """|S11| and gain in dB of a match at every point of the search, a row for each frequency."""
    s11, gain = [], []
    for f in band:
        at = dataclasses.replace(circuit, frequency=f)
        y_coil = match.coil_admittances(pick.params, kit, at, exact=True)
        found = match.response(y_coil, pick.c_trim, pick.c_series, kit, at)
        s11.append(found[0])
        gain.append(found[1])
    return np.array(s11), np.array(gain)


def match_plot(params, kit, circuit, gain_floor, s11_limit, path):
    pick = match.centre(params, kit, circuit, gain_floor, match.coil_admittances(params, kit, circuit, exact=True))
    if pick is None:
        raise SystemExit(f"{SCRIPT}: the default coil has no match")
    s11, gain = match_band(pick, kit, circuit)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.6))
    colours = {"low": "tab:blue", "nom": "tab:green", "high": "tab:red"}
    styles = {-40.0: ":", 27.0: "-", 85.0: "--"}
    for index, point in enumerate(match.POINTS):
        for axes, values in ((top, s11), (bottom, gain)):
            axes.plot(BAND / 1e9, values[:, index], color=colours[point.mim], ls=styles[point.temp], lw=0.8)
    top.axhline(s11_limit, color="black", lw=1.0)
    bottom.axhline(gain_floor, color="black", lw=1.0)
    top.set_ylabel("|S11| (dB)")
    bottom.set_ylabel("gain |V(DET)|/(EMF/2) (dB)")
    bottom.set_xlabel("frequency (GHz)")
    handles = [Line2D([], [], color=colour, label=f"MiM {corner}") for corner, colour in colours.items()]
    handles += [Line2D([], [], color="grey", ls=style, label=f"{temp:g} C") for temp, style in styles.items()]
    handles.append(Line2D([], [], color="black", label="limit, gain floor"))
    for axes in (top, bottom):
        axes.axvline(circuit.frequency / 1e9, color="grey", lw=0.8, ls=":")
        axes.grid(True, lw=0.3)
    top.legend(handles=handles, fontsize=7, ncol=2, loc="lower left")
    _footer(figure, f"L-match, gate {circuit.c_gate * 1e15:g} fF, trim {pick.c_trim * 1e15:.1f} fF, "
                    f"series {pick.c_series * 1e15:.1f} fF\n"
                    f"{len(match.POINTS)} points, |S11| limit {s11_limit:g} dB, gain floor {gain_floor:g} dB")
    _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spiral_plots")
    parser.add_argument("--folder", default="doc", help="where the PNG files go")
    parser.add_argument("--limits", default=str(match.LIMITS), help="specification with s11 and match_gain")
    parser.add_argument("--gain-margin", type=float, default=match.GAIN_MARGIN, help="dB over the gain limit")
    args = parser.parse_args(argv)
    s11_limit, gain_limit = match.read_limits(args.limits)
    folder = Path(args.folder)
    params = layout.Params()
    kit = match.Kit()
    inductance_plot(params, read_stack(), folder / "spiral_lq.png")
    match_plot(params, kit, match.Circuit(), gain_limit + args.gain_margin, s11_limit, folder / "match_corners.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
