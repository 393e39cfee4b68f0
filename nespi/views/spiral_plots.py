"""L and Q of the default spiral against frequency, and the match over the MiM corners, as PNG files."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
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


def match_plot(params, kit, circuit, gain_floor, path):
    pick = match.centre(params, kit, circuit, gain_floor, match.coil_admittances(params, kit, circuit, exact=True))
    if pick is None:
        raise SystemExit(f"{SCRIPT}: the default coil has no match")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0))
    for corner in ("low", "nom", "high"):
        points = [match.Point(corner, 27.0, "nom")]
        s11, gain = [], []
        for f in BAND:
            at = match.Circuit(circuit.c_gate, circuit.c_bypass, circuit.c_pad, f)
            y_coil = match.coil_admittances(params, kit, at, points, exact=True)
            found = match.response(y_coil, pick.c_trim, pick.c_series, kit, at, points)
            s11.append(found[0][0])
            gain.append(found[1][0])
        top.plot(BAND / 1e9, s11, label=f"MiM {corner}")
        bottom.plot(BAND / 1e9, gain, label=f"MiM {corner}")
    top.axhline(-10, color="red", lw=0.8, ls="--")
    bottom.axhline(6, color="red", lw=0.8, ls="--")
    top.set_ylabel("|S11| (dB)")
    bottom.set_ylabel("gain |V(DET)|/(EMF/2) (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.axvline(0.85, color="grey", lw=0.8, ls=":")
        axes.grid(True, lw=0.3)
        axes.legend(fontsize=8)
    _footer(figure, f"L-match, gate {circuit.c_gate * 1e15:g} fF, trim {pick.c_trim * 1e15:.1f} fF, "
                    f"series {pick.c_series * 1e15:.1f} fF, metal nom, 27 C")
    _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spiral_plots")
    parser.add_argument("--folder", default="doc", help="where the PNG files go")
    parser.add_argument("--gain-floor", type=float, default=7.0, help="worst gain the match keeps, dB")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    params = layout.Params()
    kit = match.Kit()
    inductance_plot(params, read_stack(), folder / "spiral_lq.png")
    match_plot(params, kit, match.Circuit(), args.gain_floor, folder / "match_corners.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
